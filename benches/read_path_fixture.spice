* Fenmark read path with one extracted column, shared by the short macro decks (powerup, recover)

* The read path of the macro with one extracted column: control, row decoder, replica column,
* reference-row driver and pulse timer, and the column with its output latch. The other 15
* columns are loads on the lines they share. The deck that includes this file gives the supply
* vdd, the stimulus and the analysis.
.include spice/control.spice
.include spice/stress.spice
.include spice/replica.spice
.include build/netlist/refcell_row_load.spice

* CONTROL
xctl CLK CE WE REF TM A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 PR RWL_IN RWWL_IN DONE_B
+ PCH_B SAR_B TLOAD WEN WEN_B READ_B
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 vdd 0 control

* ROW DECODER
xwl0 PA0 PB0 ROW_EN WL0 vdd 0 wl_driver
xwl1 PA1 PB0 ROW_EN WL1 vdd 0 wl_driver
xwl2 PA2 PB0 ROW_EN WL2 vdd 0 wl_driver
xwl3 PA3 PB0 ROW_EN WL3 vdd 0 wl_driver
xwl4 PA0 PB1 ROW_EN WL4 vdd 0 wl_driver
xwl5 PA1 PB1 ROW_EN WL5 vdd 0 wl_driver
xwl6 PA2 PB1 ROW_EN WL6 vdd 0 wl_driver
xwl7 PA3 PB1 ROW_EN WL7 vdd 0 wl_driver
xwl8 PA0 PB2 ROW_EN WL8 vdd 0 wl_driver
xwl9 PA1 PB2 ROW_EN WL9 vdd 0 wl_driver
xwl10 PA2 PB2 ROW_EN WL10 vdd 0 wl_driver
xwl11 PA3 PB2 ROW_EN WL11 vdd 0 wl_driver
xwl12 PA0 PB3 ROW_EN WL12 vdd 0 wl_driver
xwl13 PA1 PB3 ROW_EN WL13 vdd 0 wl_driver
xwl14 PA2 PB3 ROW_EN WL14 vdd 0 wl_driver
xwl15 PA3 PB3 ROW_EN WL15 vdd 0 wl_driver

* REFERENCE ROW
* As in the macro: 60 ohm and 10 fF of RWL wire, the array on its middle, the timer at its end.
xrwl RWL_IN RWWL_IN RWL RWWL vdd 0 rwl_driver
rrwl1 RWL RWL_MID 30
rrwl2 RWL_MID RWL_FAR 30
crwl1 RWL_MID 0 5f
crwl2 RWL_FAR 0 5f
xtimer RWL_FAR DONE_B vdd 0 pulse_timer

* SENSE TIMING
xrep PR READ_B PCH_B SAE ISO_B ROW_EN vdd vdd 0 replica_column

* COLUMN AND OUTPUT
xcol BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL_MID RWWL PCH_B SAR_B TLOAD WEN WEN_B D0 SAE ISO_B SAT SAC vdd 0 column
xdout SAT SAC DOUT0 vdd 0 dout
cdout DOUT0 0 20f

* LOADS OF THE OTHER 15 COLUMNS
* As in the sense bench: gate area of 15 more columns and the wiring of these lines in 15 more
* slices, from the slice's extraction (SAE 1.8, ISO_B 2.1, PCH_B 2.2, SAR_B 2.1, WEN 2.3, WEN_B
* 2.3 and a word line 2.4 fF), and 3 fF of row wire from the drivers to the first slice. TLOAD is
* estimated: the gates of the MIM switches and their keepers, about 11 fF a column, and 2 fF of
* wire.
csae_l SAE 0 87f
ciso_l ISO_B 0 103f
cpch_l PCH_B 0 135f
csar_l SAR_B 0 70f
cwen_l WEN 0 85f
cwenb_l WEN_B 0 55f
ctload_l TLOAD 0 195f
cwl0_l WL0 0 63f
cwl1_l WL1 0 63f
cwl2_l WL2 0 63f
cwl3_l WL3 0 63f
cwl4_l WL4 0 63f
cwl5_l WL5 0 63f
cwl6_l WL6 0 63f
cwl7_l WL7 0 63f
cwl8_l WL8 0 63f
cwl9_l WL9 0 63f
cwl10_l WL10 0 63f
cwl11_l WL11 0 63f
cwl12_l WL12 0 63f
cwl13_l WL13 0 63f
cwl14_l WL14 0 63f
cwl15_l WL15 0 63f
* The other columns' reference cells load RWL and RWWL; their bitlines sit at VDD.
xload vdd vdd RWL_MID RWWL vdd 0 refcell_row_load copies=15
