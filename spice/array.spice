* Fenmark array: 16 columns and their output latches

* WIRE LOADS
* Each slice's stretch of the row and control lines is in its extraction. What is left is the
* run from the drivers to the first slice, about 20 um of metal 1 at 0.15 fF/um.
.param cwire_row = 3f

.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B SAE ISO_B
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD_ARRAY VDD_PERIPH VSS
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D0 SAE ISO_B SAT0 SAC0 VDD_ARRAY VSS column
xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D1 SAE ISO_B SAT1 SAC1 VDD_ARRAY VSS column
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D2 SAE ISO_B SAT2 SAC2 VDD_ARRAY VSS column
xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D3 SAE ISO_B SAT3 SAC3 VDD_ARRAY VSS column
xcol4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D4 SAE ISO_B SAT4 SAC4 VDD_ARRAY VSS column
xcol5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D5 SAE ISO_B SAT5 SAC5 VDD_ARRAY VSS column
xcol6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D6 SAE ISO_B SAT6 SAC6 VDD_ARRAY VSS column
xcol7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D7 SAE ISO_B SAT7 SAC7 VDD_ARRAY VSS column
xcol8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D8 SAE ISO_B SAT8 SAC8 VDD_ARRAY VSS column
xcol9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D9 SAE ISO_B SAT9 SAC9 VDD_ARRAY VSS column
xcol10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D10 SAE ISO_B SAT10 SAC10 VDD_ARRAY VSS column
xcol11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D11 SAE ISO_B SAT11 SAC11 VDD_ARRAY VSS column
xcol12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D12 SAE ISO_B SAT12 SAC12 VDD_ARRAY VSS column
xcol13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D13 SAE ISO_B SAT13 SAC13 VDD_ARRAY VSS column
xcol14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D14 SAE ISO_B SAT14 SAC14 VDD_ARRAY VSS column
xcol15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWWL PCH_B SAR_B TLOAD WEN WEN_B D15 SAE ISO_B SAT15 SAC15 VDD_ARRAY VSS column

xdout0 SAT0 SAC0 DOUT0 VDD_PERIPH VSS dout
xdout1 SAT1 SAC1 DOUT1 VDD_PERIPH VSS dout
xdout2 SAT2 SAC2 DOUT2 VDD_PERIPH VSS dout
xdout3 SAT3 SAC3 DOUT3 VDD_PERIPH VSS dout
xdout4 SAT4 SAC4 DOUT4 VDD_PERIPH VSS dout
xdout5 SAT5 SAC5 DOUT5 VDD_PERIPH VSS dout
xdout6 SAT6 SAC6 DOUT6 VDD_PERIPH VSS dout
xdout7 SAT7 SAC7 DOUT7 VDD_PERIPH VSS dout
xdout8 SAT8 SAC8 DOUT8 VDD_PERIPH VSS dout
xdout9 SAT9 SAC9 DOUT9 VDD_PERIPH VSS dout
xdout10 SAT10 SAC10 DOUT10 VDD_PERIPH VSS dout
xdout11 SAT11 SAC11 DOUT11 VDD_PERIPH VSS dout
xdout12 SAT12 SAC12 DOUT12 VDD_PERIPH VSS dout
xdout13 SAT13 SAC13 DOUT13 VDD_PERIPH VSS dout
xdout14 SAT14 SAC14 DOUT14 VDD_PERIPH VSS dout
xdout15 SAT15 SAC15 DOUT15 VDD_PERIPH VSS dout

cw_wl0 WL0 VSS {cwire_row}
cw_wl1 WL1 VSS {cwire_row}
cw_wl2 WL2 VSS {cwire_row}
cw_wl3 WL3 VSS {cwire_row}
cw_wl4 WL4 VSS {cwire_row}
cw_wl5 WL5 VSS {cwire_row}
cw_wl6 WL6 VSS {cwire_row}
cw_wl7 WL7 VSS {cwire_row}
cw_wl8 WL8 VSS {cwire_row}
cw_wl9 WL9 VSS {cwire_row}
cw_wl10 WL10 VSS {cwire_row}
cw_wl11 WL11 VSS {cwire_row}
cw_wl12 WL12 VSS {cwire_row}
cw_wl13 WL13 VSS {cwire_row}
cw_wl14 WL14 VSS {cwire_row}
cw_wl15 WL15 VSS {cwire_row}
cw_rwl RWL VSS {cwire_row}
cw_rwwl RWWL VSS {cwire_row}
cw_pch_b PCH_B VSS {cwire_row}
cw_sar_b SAR_B VSS {cwire_row}
cw_tload TLOAD VSS {cwire_row}
cw_wen WEN VSS {cwire_row}
cw_wen_b WEN_B VSS {cwire_row}
cw_sae SAE VSS {cwire_row}
cw_iso_b ISO_B VSS {cwire_row}
.ends
