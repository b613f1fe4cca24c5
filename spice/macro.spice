* Fenmark macro: control, row decoder, reference-row drivers, pulse timer and array

.include spice/control.spice
.include spice/stress.spice
.include spice/array.spice
.include spice/replica.spice

* The three supply ports exist so that testbenches can split the supply current by block.
.subckt macro_split CLK CE WE REF TM A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD_ARRAY VDD_PERIPH VDD_CTRL VSS
xctl CLK CE WE REF TM A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 PR RWL_IN RWWL_IN DONE_B
+ PCH_B SAR_B TLOAD WEN WEN_B READ_B
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD_CTRL VSS control

* ROW DECODER
xwl0 PA0 PB0 ROW_EN WL0 VDD_PERIPH VSS wl_driver
xwl1 PA1 PB0 ROW_EN WL1 VDD_PERIPH VSS wl_driver
xwl2 PA2 PB0 ROW_EN WL2 VDD_PERIPH VSS wl_driver
xwl3 PA3 PB0 ROW_EN WL3 VDD_PERIPH VSS wl_driver
xwl4 PA0 PB1 ROW_EN WL4 VDD_PERIPH VSS wl_driver
xwl5 PA1 PB1 ROW_EN WL5 VDD_PERIPH VSS wl_driver
xwl6 PA2 PB1 ROW_EN WL6 VDD_PERIPH VSS wl_driver
xwl7 PA3 PB1 ROW_EN WL7 VDD_PERIPH VSS wl_driver
xwl8 PA0 PB2 ROW_EN WL8 VDD_PERIPH VSS wl_driver
xwl9 PA1 PB2 ROW_EN WL9 VDD_PERIPH VSS wl_driver
xwl10 PA2 PB2 ROW_EN WL10 VDD_PERIPH VSS wl_driver
xwl11 PA3 PB2 ROW_EN WL11 VDD_PERIPH VSS wl_driver
xwl12 PA0 PB3 ROW_EN WL12 VDD_PERIPH VSS wl_driver
xwl13 PA1 PB3 ROW_EN WL13 VDD_PERIPH VSS wl_driver
xwl14 PA2 PB3 ROW_EN WL14 VDD_PERIPH VSS wl_driver
xwl15 PA3 PB3 ROW_EN WL15 VDD_PERIPH VSS wl_driver

* REFERENCE ROW
* RWL runs across the 16 columns, about 70 um of metal 1 at 0.9 ohm/um and 0.15 fF/um. The
* array hangs on its middle and the pulse timer on its far end, so the timer sees the slowest
* edge and its pull-down acts at the far end.
xrwl RWL_IN RWWL_IN RWL RWWL VDD_PERIPH VSS rwl_driver
rrwl1 RWL RWL_MID 30
rrwl2 RWL_MID RWL_FAR 30
crwl1 RWL_MID VSS 5f
crwl2 RWL_FAR VSS 5f
xtimer RWL_FAR DONE_B VDD_PERIPH VSS pulse_timer

* SENSE TIMING
* The replica column stands beside the array and drives SAE and ISO_B of all 16 columns, and
* ROW_EN, which closes the read row at SAE, of the 16 row drivers beside it.
xrep PR READ_B PCH_B SAE ISO_B ROW_EN VDD_ARRAY VDD_PERIPH VSS replica_column

xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL_MID RWWL PCH_B SAR_B TLOAD WEN WEN_B SAE ISO_B
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD_ARRAY VDD_PERIPH VSS array
.ends

.subckt macro CLK CE WE REF TM A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS
xcore CLK CE WE REF TM A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VDD VDD VSS macro_split
.ends
