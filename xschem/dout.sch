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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPIT L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MPIT_d lab=RST}
C {lab_pin.sym} -20 0 0 0 {name=l_MPIT_g lab=SAT}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPIT_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MPIT_b lab=VDD}
T {input inverter, same load on SAT and SAC; hvt for standby} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNIT L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MNIT_d lab=RST}
C {lab_pin.sym} 300 0 0 0 {name=l_MNIT_g lab=SAT}
C {lab_pin.sym} 340 30 0 1 {name=l_MNIT_s lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l_MNIT_b lab=VSS}
T {input inverter} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 0 0 0 {name=MPIC L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l_MPIC_d lab=SET}
C {lab_pin.sym} 620 0 0 0 {name=l_MPIC_g lab=SAC}
C {lab_pin.sym} 660 -30 0 1 {name=l_MPIC_s lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l_MPIC_b lab=VDD}
T {input inverter, same load on SAT and SAC; hvt for standby} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNIC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MNIC_d lab=SET}
C {lab_pin.sym} 940 0 0 0 {name=l_MNIC_g lab=SAC}
C {lab_pin.sym} 980 30 0 1 {name=l_MNIC_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MNIC_b lab=VSS}
T {input inverter} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_MP1_d lab=P1}
C {lab_pin.sym} -20 200 0 0 {name=l_MP1_g lab=RST}
C {lab_pin.sym} 20 170 0 1 {name=l_MP1_s lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_MP1_b lab=VDD}
T {NOR stack; hvt for standby} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 200 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l_MP2_d lab=Q}
C {lab_pin.sym} 300 200 0 0 {name=l_MP2_g lab=QB}
C {lab_pin.sym} 340 170 0 1 {name=l_MP2_s lab=P1}
C {lab_pin.sym} 340 200 0 1 {name=l_MP2_b lab=VDD}
T {NOR stack; hvt for standby} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l_MN1_d lab=Q}
C {lab_pin.sym} 620 200 0 0 {name=l_MN1_g lab=RST}
C {lab_pin.sym} 660 230 0 1 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l_MN1_b lab=VSS}
T {reset when SAT falls} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MN2_d lab=Q}
C {lab_pin.sym} 940 200 0 0 {name=l_MN2_g lab=QB}
C {lab_pin.sym} 980 230 0 1 {name=l_MN2_s lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l_MN2_b lab=VSS}
T {NOR} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l_MP3_d lab=P2}
C {lab_pin.sym} -20 400 0 0 {name=l_MP3_g lab=SET}
C {lab_pin.sym} 20 370 0 1 {name=l_MP3_s lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l_MP3_b lab=VDD}
T {NOR stack; hvt for standby} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 400 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l_MP4_d lab=QB}
C {lab_pin.sym} 300 400 0 0 {name=l_MP4_g lab=Q}
C {lab_pin.sym} 340 370 0 1 {name=l_MP4_s lab=P2}
C {lab_pin.sym} 340 400 0 1 {name=l_MP4_b lab=VDD}
T {NOR stack; hvt for standby} 370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l_MN3_d lab=QB}
C {lab_pin.sym} 620 400 0 0 {name=l_MN3_g lab=SET}
C {lab_pin.sym} 660 430 0 1 {name=l_MN3_s lab=VSS}
C {lab_pin.sym} 660 400 0 1 {name=l_MN3_b lab=VSS}
T {set when SAC falls} 690 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l_MN4_d lab=QB}
C {lab_pin.sym} 940 400 0 0 {name=l_MN4_g lab=Q}
C {lab_pin.sym} 980 430 0 1 {name=l_MN4_s lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l_MN4_b lab=VSS}
T {NOR} 1010 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l_MP5_d lab=DB}
C {lab_pin.sym} -20 600 0 0 {name=l_MP5_g lab=Q}
C {lab_pin.sym} 20 570 0 1 {name=l_MP5_s lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l_MP5_b lab=VDD}
T {buffer; hvt for standby} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l_MN5_d lab=DB}
C {lab_pin.sym} 300 600 0 0 {name=l_MN5_g lab=Q}
C {lab_pin.sym} 340 630 0 1 {name=l_MN5_s lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l_MN5_b lab=VSS}
T {buffer} 370 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 600 0 0 {name=MP6 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l_MP6_d lab=DOUT}
C {lab_pin.sym} 620 600 0 0 {name=l_MP6_g lab=DB}
C {lab_pin.sym} 660 570 0 1 {name=l_MP6_s lab=VDD}
C {lab_pin.sym} 660 600 0 1 {name=l_MP6_b lab=VDD}
T {drives 20 fF; hvt for standby} 690 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MN6 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l_MN6_d lab=DOUT}
C {lab_pin.sym} 940 600 0 0 {name=l_MN6_g lab=DB}
C {lab_pin.sym} 980 630 0 1 {name=l_MN6_s lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l_MN6_b lab=VSS}
T {drives 20 fF} 1010 640 0 0 0.2 0.2 {}
