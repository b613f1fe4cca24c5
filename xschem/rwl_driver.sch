v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_RWL_IN lab=RWL_IN}
C {ipin.sym} -400 -180 0 0 {name=p_RWWL_IN lab=RWWL_IN}
C {opin.sym} -250 -160 0 0 {name=p_RWL lab=RWL}
C {opin.sym} -250 -140 0 0 {name=p_RWWL lab=RWWL}
C {iopin.sym} -250 -120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -100 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MP1_d lab=R1}
C {lab_pin.sym} -20 0 0 0 {name=l_MP1_g lab=RWL_IN}
C {lab_pin.sym} 20 -30 0 1 {name=l_MP1_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MP1_b lab=VDD}
T {taper stage 1} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MN1_d lab=R1}
C {lab_pin.sym} 300 0 0 0 {name=l_MN1_g lab=RWL_IN}
C {lab_pin.sym} 340 30 0 1 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l_MN1_b lab=VSS}
T {taper stage 1} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 0 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l_MP2_d lab=R2}
C {lab_pin.sym} 620 0 0 0 {name=l_MP2_g lab=R1}
C {lab_pin.sym} 660 -30 0 1 {name=l_MP2_s lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l_MP2_b lab=VDD}
T {taper stage 2, ratio about 4} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN2 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MN2_d lab=R2}
C {lab_pin.sym} 940 0 0 0 {name=l_MN2_g lab=R1}
C {lab_pin.sym} 980 30 0 1 {name=l_MN2_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MN2_b lab=VSS}
T {taper stage 2} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MP3 L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_MP3_d lab=R3}
C {lab_pin.sym} -20 200 0 0 {name=l_MP3_g lab=R2}
C {lab_pin.sym} 20 170 0 1 {name=l_MP3_s lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_MP3_b lab=VDD}
T {taper stage 3, sized for the W 28 pull-down} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MN3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MN3_d lab=R3}
C {lab_pin.sym} 300 200 0 0 {name=l_MN3_g lab=R2}
C {lab_pin.sym} 340 230 0 1 {name=l_MN3_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MN3_b lab=VSS}
T {taper stage 3} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 200 0 0 {name=MP4 L=0.15 W=36 nf=4 mult=1 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_MP4_d lab=RWL}
C {lab_pin.sym} 620 200 0 0 {name=l_MP4_g lab=R3}
C {lab_pin.sym} 660 170 0 1 {name=l_MP4_s lab=VDD}
C {lab_pin.sym} 660 200 0 1 {name=l_MP4_b lab=VDD}
T {0.5 pF in under 0.3 ns at ss; hvt, off in standby} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MN4 L=0.15 W=28 nf=4 mult=1 ad=4.06 as=6.09 pd=29.16 ps=43.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MN4_d lab=RWL}
C {lab_pin.sym} 940 200 0 0 {name=l_MN4_g lab=R3}
C {lab_pin.sym} 980 230 0 1 {name=l_MN4_s lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l_MN4_b lab=VSS}
T {64 long read gates and the wire, about 1 pF, fall under 0.3 ns at ss} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l_MP5_d lab=W1}
C {lab_pin.sym} -20 400 0 0 {name=l_MP5_g lab=RWWL_IN}
C {lab_pin.sym} 20 370 0 1 {name=l_MP5_s lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l_MP5_b lab=VDD}
T {row-sized driver} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l_MN5_d lab=W1}
C {lab_pin.sym} 300 400 0 0 {name=l_MN5_g lab=RWWL_IN}
C {lab_pin.sym} 340 430 0 1 {name=l_MN5_s lab=VSS}
C {lab_pin.sym} 340 400 0 1 {name=l_MN5_b lab=VSS}
T {row-sized driver} 370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 400 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 430 0 1 {name=l_MP6_d lab=RWWL}
C {lab_pin.sym} 620 400 0 0 {name=l_MP6_g lab=W1}
C {lab_pin.sym} 660 370 0 1 {name=l_MP6_s lab=VDD}
C {lab_pin.sym} 660 400 0 1 {name=l_MP6_b lab=VDD}
T {as a word-line driver; hvt, off in standby} 690 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l_MN6_d lab=RWWL}
C {lab_pin.sym} 940 400 0 0 {name=l_MN6_g lab=W1}
C {lab_pin.sym} 980 430 0 1 {name=l_MN6_s lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l_MN6_b lab=VSS}
T {as a word-line driver} 1010 440 0 0 0.2 0.2 {}
