v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_GO lab=GO}
C {opin.sym} -250 -180 0 0 {name=p_DONE_B lab=DONE_B}
C {iopin.sym} -250 -160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MPS_d lab=CS}
C {lab_pin.sym} -20 0 0 0 {name=l_MPS_g lab=GO}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPS_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MPS_b lab=VDD}
T {recharges CS between stress cycles} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNS L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MNS_d lab=CS}
C {lab_pin.sym} 300 0 0 0 {name=l_MNS_g lab=GO}
C {lab_pin.sym} 340 30 0 1 {name=l_MNS_s lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l_MNS_b lab=VSS}
T {long channel, about 13 uA at tt; with CS sets the stress width} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CS model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l_CS_a lab=CS}
C {lab_pin.sym} 640 30 0 1 {name=l_CS_b lab=VSS}
T {about 110 fF: word line open about 9 ns at tt, 6 to 15 ns over the corners at 25 C} 670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_MP1_d lab=TRIP}
C {lab_pin.sym} -20 200 0 0 {name=l_MP1_g lab=CS}
C {lab_pin.sym} 20 170 0 1 {name=l_MP1_s lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_MP1_b lab=VDD}
T {hvt, off in standby} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MN1_d lab=TRIP}
C {lab_pin.sym} 300 200 0 0 {name=l_MN1_g lab=CS}
C {lab_pin.sym} 340 230 0 1 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MN1_b lab=VSS}
T {trip near VDD/2} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 200 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_MP2_d lab=DONE_B}
C {lab_pin.sym} 620 200 0 0 {name=l_MP2_g lab=TRIP}
C {lab_pin.sym} 660 170 0 1 {name=l_MP2_s lab=VDD}
C {lab_pin.sym} 660 200 0 1 {name=l_MP2_b lab=VDD}
T {sharpens the edge; hvt, off in standby} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MN2_d lab=DONE_B}
C {lab_pin.sym} 940 200 0 0 {name=l_MN2_g lab=TRIP}
C {lab_pin.sym} 980 230 0 1 {name=l_MN2_s lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l_MN2_b lab=VSS}
T {into RESET_B of the stress flop} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_MNF_d lab=CS}
C {lab_pin.sym} -20 400 0 0 {name=l_MNF_g lab=TRIP}
C {lab_pin.sym} 20 430 0 1 {name=l_MNF_s lab=NF}
C {lab_pin.sym} 20 400 0 1 {name=l_MNF_b lab=VSS}
T {snaps CS down once TRIP starts to rise, so the end of the ramp is a sharp edge that the solver cannot step over} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MNG L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l_MNG_d lab=NF}
C {lab_pin.sym} 300 400 0 0 {name=l_MNG_g lab=GO}
C {lab_pin.sym} 340 430 0 1 {name=l_MNG_s lab=VSS}
C {lab_pin.sym} 340 400 0 1 {name=l_MNG_b lab=VSS}
T {cuts the snap path once GO falls, or it would hold CS low against MPS} 370 440 0 0 0.2 0.2 {}
