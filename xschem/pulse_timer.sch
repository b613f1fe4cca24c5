v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_RWL_FAR lab=RWL_FAR}
C {opin.sym} -250 -180 0 0 {name=p_DONE_B lab=DONE_B}
C {iopin.sym} -250 -160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPC L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MPC_d lab=CR}
C {lab_pin.sym} -20 0 0 0 {name=l_MPC_g lab=RWL_FAR}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPC_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MPC_b lab=VDD}
T {precharges CR while RWL is low; narrow, so RWL couples little onto CR} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MR L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MR_d lab=CR}
C {lab_pin.sym} 300 0 0 0 {name=l_MR_g lab=RWL_FAR}
C {lab_pin.sym} 340 30 0 1 {name=l_MR_s lab=NR}
C {lab_pin.sym} 340 0 0 1 {name=l_MR_b lab=VSS}
T {replica of the reference read device} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MD L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MD_d lab=NR}
C {lab_pin.sym} 620 0 0 0 {name=l_MD_g lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l_MD_s lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l_MD_b lab=VSS}
T {replica of the cell pull-down, gate at VDD} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CR model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l_CR_a lab=CR}
C {lab_pin.sym} 960 30 0 1 {name=l_CR_b lab=VSS}
T {about 12 fF, 18 fF with the inverter and drains; sets tpw about 2 ns at tt} 990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_MP1_d lab=TRIP}
C {lab_pin.sym} -20 200 0 0 {name=l_MP1_g lab=CR}
C {lab_pin.sym} 20 170 0 1 {name=l_MP1_s lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_MP1_b lab=VDD}
T {W 2 puts the trip at 0.84 V; hvt, off in standby} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MN1_d lab=TRIP}
C {lab_pin.sym} 300 200 0 0 {name=l_MN1_g lab=CR}
C {lab_pin.sym} 340 230 0 1 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MN1_b lab=VSS}
T {trip near VDD/2} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_MP2_d lab=DONE_B}
C {lab_pin.sym} 620 200 0 0 {name=l_MP2_g lab=TRIP}
C {lab_pin.sym} 660 170 0 1 {name=l_MP2_s lab=VDD}
C {lab_pin.sym} 660 200 0 1 {name=l_MP2_b lab=VDD}
T {sharpens the edge} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MN2_d lab=DONE_B}
C {lab_pin.sym} 940 200 0 0 {name=l_MN2_g lab=TRIP}
C {lab_pin.sym} 980 230 0 1 {name=l_MN2_s lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l_MN2_b lab=VSS}
T {fast fall into RESET_B, part of the loop delay} 1010 240 0 0 0.2 0.2 {}
