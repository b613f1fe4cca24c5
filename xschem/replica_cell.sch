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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPQ L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MPQ_d lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l_MPQ_g lab=QB}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPQ_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MPQ_b lab=VDD}
T {as the bitcell; off, since QB is held at VDD} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPQB L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l_MPQB_d lab=QB}
C {lab_pin.sym} 300 0 0 0 {name=l_MPQB_g lab=VSS}
C {lab_pin.sym} 340 -30 0 1 {name=l_MPQB_s lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l_MPQB_b lab=VDD}
T {gate at VSS holds QB at VDD, so the cell reads a fixed 0} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNQ L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MNQ_d lab=Q}
C {lab_pin.sym} 620 0 0 0 {name=l_MNQ_g lab=QB}
C {lab_pin.sym} 660 30 0 1 {name=l_MNQ_s lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l_MNQ_b lab=VSS}
T {the bitcell pull-down, in the read path with MAQ} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNQB L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MNQB_d lab=QB}
C {lab_pin.sym} 940 0 0 0 {name=l_MNQB_g lab=VSS}
C {lab_pin.sym} 980 30 0 1 {name=l_MNQB_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MNQB_b lab=VSS}
T {gate at VSS; kept for the bitcell footprint} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MAQ L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MAQ_d lab=BL}
C {lab_pin.sym} -20 200 0 0 {name=l_MAQ_g lab=WL}
C {lab_pin.sym} 20 230 0 1 {name=l_MAQ_s lab=Q}
C {lab_pin.sym} 20 200 0 1 {name=l_MAQ_b lab=VSS}
T {the bitcell access device, so the read current tracks a real cell} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MAQB L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MAQB_d lab=BLB}
C {lab_pin.sym} 300 200 0 0 {name=l_MAQB_g lab=WL}
C {lab_pin.sym} 340 230 0 1 {name=l_MAQB_s lab=QB}
C {lab_pin.sym} 340 200 0 1 {name=l_MAQB_b lab=VSS}
T {as the bitcell; loads WL like a real cell and draws nothing, as QB is at VDD} 370 240 0 0 0.2 0.2 {}
