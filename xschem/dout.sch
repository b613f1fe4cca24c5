v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_SAT lab=SAT}
C {ipin.sym} -400 -180 0 0 {name=p_SAC lab=SAC}
C {opin.sym} -250 -160 0 0 {name=p_DOUT lab=DOUT}
C {iopin.sym} -250 -140 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -120 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPIT L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPIT_s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l_MPIT_g lab=SAT}
C {lab_pin.sym} 20 30 0 1 {name=l_MPIT_d lab=SATB}
C {lab_pin.sym} 20 0 0 1 {name=l_MPIT_b lab=VDD}
T {input inverter; SAT and SAC see the same gates} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNIT L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MNIT_d lab=SATB}
C {lab_pin.sym} 300 0 0 0 {name=l_MNIT_g lab=SAT}
C {lab_pin.sym} 340 30 0 1 {name=l_MNIT_s lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l_MNIT_b lab=VSS}
T {input inverter} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 0 0 0 {name=MPIC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MPIC_s lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l_MPIC_g lab=SAC}
C {lab_pin.sym} 660 30 0 1 {name=l_MPIC_d lab=SACB}
C {lab_pin.sym} 660 0 0 1 {name=l_MPIC_b lab=VDD}
T {input inverter; SAT and SAC see the same gates} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNIC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MNIC_d lab=SACB}
C {lab_pin.sym} 940 0 0 0 {name=l_MNIC_g lab=SAC}
C {lab_pin.sym} 980 30 0 1 {name=l_MNIC_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MNIC_b lab=VSS}
T {input inverter} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MSQB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MSQB_s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l_MSQB_g lab=SAT}
C {lab_pin.sym} 20 230 0 1 {name=l_MSQB_d lab=QB}
C {lab_pin.sym} 20 200 0 1 {name=l_MSQB_b lab=VDD}
T {sets QB straight from SAT; one hvt device, off in standby} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MRQ L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MRQ_d lab=Q}
C {lab_pin.sym} 300 200 0 0 {name=l_MRQ_g lab=SATB}
C {lab_pin.sym} 340 230 0 1 {name=l_MRQ_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MRQ_b lab=VSS}
T {clears Q when SAT falls} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 200 0 0 {name=MSQ L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l_MSQ_s lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l_MSQ_g lab=SAC}
C {lab_pin.sym} 660 230 0 1 {name=l_MSQ_d lab=Q}
C {lab_pin.sym} 660 200 0 1 {name=l_MSQ_b lab=VDD}
T {sets Q straight from SAC; one hvt device, off in standby} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MRQB L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MRQB_d lab=QB}
C {lab_pin.sym} 940 200 0 0 {name=l_MRQB_g lab=SACB}
C {lab_pin.sym} 980 230 0 1 {name=l_MRQB_s lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l_MRQB_b lab=VSS}
T {clears QB when SAC falls} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MKPQ L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_MKPQ_s lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l_MKPQ_g lab=QB}
C {lab_pin.sym} 20 430 0 1 {name=l_MKPQ_d lab=Q}
C {lab_pin.sym} 20 400 0 1 {name=l_MKPQ_b lab=VDD}
T {keeper, weak against the set and clear devices; L 0.25 for standby} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MKNQ L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l_MKNQ_d lab=Q}
C {lab_pin.sym} 300 400 0 0 {name=l_MKNQ_g lab=QB}
C {lab_pin.sym} 340 430 0 1 {name=l_MKNQ_s lab=VSS}
C {lab_pin.sym} 340 400 0 1 {name=l_MKNQ_b lab=VSS}
T {keeper} 370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=MKPQB L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l_MKPQB_s lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l_MKPQB_g lab=Q}
C {lab_pin.sym} 660 430 0 1 {name=l_MKPQB_d lab=QB}
C {lab_pin.sym} 660 400 0 1 {name=l_MKPQB_b lab=VDD}
T {keeper, weak against the set and clear devices; L 0.25 for standby} 690 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MKNQB L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l_MKNQB_d lab=QB}
C {lab_pin.sym} 940 400 0 0 {name=l_MKNQB_g lab=Q}
C {lab_pin.sym} 980 430 0 1 {name=l_MKNQB_s lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l_MKNQB_b lab=VSS}
T {keeper} 1010 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MPO L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_MPO_s lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l_MPO_g lab=QB}
C {lab_pin.sym} 20 630 0 1 {name=l_MPO_d lab=DOUT}
C {lab_pin.sym} 20 600 0 1 {name=l_MPO_b lab=VDD}
T {drives 20 fF; hvt for standby} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MNO L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l_MNO_d lab=DOUT}
C {lab_pin.sym} 300 600 0 0 {name=l_MNO_g lab=QB}
C {lab_pin.sym} 340 630 0 1 {name=l_MNO_s lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l_MNO_b lab=VSS}
T {drives 20 fF} 370 640 0 0 0.2 0.2 {}
