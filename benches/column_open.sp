* PERIPHERY OF THE DEFECT COLUMNS
* These columns stay schematic, since the opens are bench resistors inside a cell, so they carry
* the wiring that the extraction of the drawn slice gives: about 17 fF on each bitline and 21 fF
* on each MIM load's plate. The plate's share is put on the bitline, because the screen runs with
* the load's switch closed.
.param cwire_bl = 38f

.subckt column_periph BL BLB RWL RWWL PCH_B TLOAD WEN WEN_B D SAE ISO_B SAT SAC VDD VSS
xref BL BLB RWL RWWL VDD VSS refcell
xpre BL BLB PCH_B TLOAD VDD VSS precharge
xwd BL BLB D WEN WEN_B VDD VSS write_driver
xsa BL BLB SAE ISO_B PCH_B SAT SAC VDD VSS sense_amp
cbl BL VSS {cwire_bl}
cblb BLB VSS {cwire_bl}
.ends

* DEFECT COLUMNS
* The column with word 0 replaced by a cell whose Q-side or QB-side pull-up is fed through ropen.

.subckt column_open_q BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B TLOAD WEN WEN_B D SAE ISO_B SAT SAC VDD VSS ropen=500k
xperiph BL BLB RWL RWWL PCH_B TLOAD WEN WEN_B D SAE ISO_B SAT SAC VDD VSS column_periph
xcell0 BL BLB WL0 VDD VSS bitcell_open_q ropen={ropen}
xcell1 BL BLB WL1 VDD VSS bitcell
xcell2 BL BLB WL2 VDD VSS bitcell
xcell3 BL BLB WL3 VDD VSS bitcell
xcell4 BL BLB WL4 VDD VSS bitcell
xcell5 BL BLB WL5 VDD VSS bitcell
xcell6 BL BLB WL6 VDD VSS bitcell
xcell7 BL BLB WL7 VDD VSS bitcell
xcell8 BL BLB WL8 VDD VSS bitcell
xcell9 BL BLB WL9 VDD VSS bitcell
xcell10 BL BLB WL10 VDD VSS bitcell
xcell11 BL BLB WL11 VDD VSS bitcell
xcell12 BL BLB WL12 VDD VSS bitcell
xcell13 BL BLB WL13 VDD VSS bitcell
xcell14 BL BLB WL14 VDD VSS bitcell
xcell15 BL BLB WL15 VDD VSS bitcell
.ends

.subckt column_open_qb BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B TLOAD WEN WEN_B D SAE ISO_B SAT SAC VDD VSS ropen=500k
xperiph BL BLB RWL RWWL PCH_B TLOAD WEN WEN_B D SAE ISO_B SAT SAC VDD VSS column_periph
xcell0 BL BLB WL0 VDD VSS bitcell_open_qb ropen={ropen}
xcell1 BL BLB WL1 VDD VSS bitcell
xcell2 BL BLB WL2 VDD VSS bitcell
xcell3 BL BLB WL3 VDD VSS bitcell
xcell4 BL BLB WL4 VDD VSS bitcell
xcell5 BL BLB WL5 VDD VSS bitcell
xcell6 BL BLB WL6 VDD VSS bitcell
xcell7 BL BLB WL7 VDD VSS bitcell
xcell8 BL BLB WL8 VDD VSS bitcell
xcell9 BL BLB WL9 VDD VSS bitcell
xcell10 BL BLB WL10 VDD VSS bitcell
xcell11 BL BLB WL11 VDD VSS bitcell
xcell12 BL BLB WL12 VDD VSS bitcell
xcell13 BL BLB WL13 VDD VSS bitcell
xcell14 BL BLB WL14 VDD VSS bitcell
xcell15 BL BLB WL15 VDD VSS bitcell
.ends
