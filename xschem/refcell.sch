v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -250 -200 0 0 {name=p_BL lab=BL}
C {iopin.sym} -250 -180 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -400 -160 0 0 {name=p_RWL lab=RWL}
C {ipin.sym} -400 -140 0 0 {name=p_RWWL lab=RWWL}
C {iopin.sym} -250 -120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -100 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPQ L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MPQ_d lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l_MPQ_g lab=QB}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPQ_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MPQ_b lab=VDD}
T {as the bitcell} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPQB L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l_MPQB_d lab=QB}
C {lab_pin.sym} 300 0 0 0 {name=l_MPQB_g lab=Q}
C {lab_pin.sym} 340 -30 0 1 {name=l_MPQB_s lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l_MPQB_b lab=VDD}
T {as the bitcell} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNQ L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MNQ_d lab=Q}
C {lab_pin.sym} 620 0 0 0 {name=l_MNQ_g lab=QB}
C {lab_pin.sym} 660 30 0 1 {name=l_MNQ_s lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l_MNQ_b lab=VSS}
T {as the bitcell; sinks Iref} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNQB L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MNQB_d lab=QB}
C {lab_pin.sym} 940 0 0 0 {name=l_MNQB_g lab=Q}
C {lab_pin.sym} 980 30 0 1 {name=l_MNQB_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MNQB_b lab=VSS}
T {as the bitcell; sinks Iref} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MWQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MWQ_d lab=BL}
C {lab_pin.sym} -20 200 0 0 {name=l_MWQ_g lab=RWWL}
C {lab_pin.sym} 20 230 0 1 {name=l_MWQ_s lab=Q}
C {lab_pin.sym} 20 200 0 1 {name=l_MWQ_b lab=VSS}
T {minimum access for the reference-row write} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MWQB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MWQB_d lab=BLB}
C {lab_pin.sym} 300 200 0 0 {name=l_MWQB_g lab=RWWL}
C {lab_pin.sym} 340 230 0 1 {name=l_MWQB_s lab=QB}
C {lab_pin.sym} 340 200 0 1 {name=l_MWQB_b lab=VSS}
T {minimum access for the reference-row write} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MRQ L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l_MRQ_d lab=BL}
C {lab_pin.sym} 620 200 0 0 {name=l_MRQ_g lab=RWL}
C {lab_pin.sym} 660 230 0 1 {name=l_MRQ_s lab=RQ}
C {lab_pin.sym} 660 200 0 1 {name=l_MRQ_b lab=VSS}
T {upper unit of the read stack} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MRQB L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MRQB_d lab=BLB}
C {lab_pin.sym} 940 200 0 0 {name=l_MRQB_g lab=RWL}
C {lab_pin.sym} 980 230 0 1 {name=l_MRQB_s lab=RQB}
C {lab_pin.sym} 980 200 0 1 {name=l_MRQB_b lab=VSS}
T {upper unit of the read stack} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MRQ2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_MRQ2_d lab=RQ}
C {lab_pin.sym} -20 400 0 0 {name=l_MRQ2_g lab=RWL}
C {lab_pin.sym} 20 430 0 1 {name=l_MRQ2_s lab=Q}
C {lab_pin.sym} 20 400 0 1 {name=l_MRQ2_b lab=VSS}
T {two units of W 0.42 L 4 in series halve Iref to about 7 uA at tt, so a pulse of several ns still gives a step under 6.5 % of VDD} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MRQB2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l_MRQB2_d lab=RQB}
C {lab_pin.sym} 300 400 0 0 {name=l_MRQB2_g lab=RWL}
C {lab_pin.sym} 340 430 0 1 {name=l_MRQB2_s lab=QB}
C {lab_pin.sym} 340 400 0 1 {name=l_MRQB2_b lab=VSS}
T {lower unit of the read stack} 370 440 0 0 0.2 0.2 {}
