v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -250 -200 0 0 {name=p_BL lab=BL}
C {iopin.sym} -250 -180 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -400 -160 0 0 {name=p_WL lab=WL}
C {iopin.sym} -250 -140 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -120 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPQ L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MPQ_d lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l_MPQ_g lab=QB}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPQ_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MPQ_b lab=VDD}
T {W 0.84 holds a healthy cell above the screen level at sf; L 0.25 for standby leakage} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPQB L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l_MPQB_d lab=QB}
C {lab_pin.sym} 300 0 0 0 {name=l_MPQB_g lab=Q}
C {lab_pin.sym} 340 -30 0 1 {name=l_MPQB_s lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l_MPQB_b lab=VDD}
T {W 0.84 holds a healthy cell above the screen level at sf; L 0.25 for standby leakage} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNQ L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MNQ_d lab=Q}
C {lab_pin.sym} 620 0 0 0 {name=l_MNQ_g lab=QB}
C {lab_pin.sym} 660 30 0 1 {name=l_MNQ_s lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l_MNQ_b lab=VSS}
T {cell ratio 2 for read SNM} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNQB L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MNQB_d lab=QB}
C {lab_pin.sym} 940 0 0 0 {name=l_MNQB_g lab=Q}
C {lab_pin.sym} 980 30 0 1 {name=l_MNQB_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MNQB_b lab=VSS}
T {cell ratio 2 for read SNM} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MAQ L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MAQ_d lab=BL}
C {lab_pin.sym} -20 200 0 0 {name=l_MAQ_g lab=WL}
C {lab_pin.sym} 20 230 0 1 {name=l_MAQ_s lab=Q}
C {lab_pin.sym} 20 200 0 1 {name=l_MAQ_b lab=VSS}
T {L 0.18 weakens the access against the pull-up, which widens the screen window} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MAQB L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MAQB_d lab=BLB}
C {lab_pin.sym} 300 200 0 0 {name=l_MAQB_g lab=WL}
C {lab_pin.sym} 340 230 0 1 {name=l_MAQB_s lab=QB}
C {lab_pin.sym} 340 200 0 1 {name=l_MAQB_b lab=VSS}
T {L 0.18 weakens the access against the pull-up, which widens the screen window} 370 240 0 0 0.2 0.2 {}
