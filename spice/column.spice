* Fenmark column slice: 16 bitcells, the reference cell and the periphery of one data bit
* The drawn slice (layout/column.tcl) is extracted in its place, so no wire loads are added here.

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D SAE ISO_B SAT SAC VDD VSS
xref BL BLB RWL RWWL VDD VSS refcell
xpre BL BLB PCH_B TLOAD VDD VSS precharge
xwd BL BLB D WEN WEN_B VDD VSS write_driver
xsa BL BLB SAE ISO_B SAR_B SAT SAC VDD VSS sense_amp
xcell0 BL BLB WL0 VDD VSS bitcell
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
