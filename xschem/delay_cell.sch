v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_IN lab=IN}
C {opin.sym} -250 -180 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -250 -160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.5 W=0.45 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MP1_d lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l_MP1_g lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l_MP1_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MP1_b lab=VDD}
T {long channel for delay; W 0.45, since the kit's ss model of W 0.42 at L 0.45 to 0.5 leaks 0.66 to 5.7 uA off at 125 C} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MN1_d lab=N1}
C {lab_pin.sym} 300 0 0 0 {name=l_MN1_g lab=IN}
C {lab_pin.sym} 340 30 0 1 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l_MN1_b lab=VSS}
T {long channel for delay} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 0 0 0 {name=MP2 L=0.5 W=0.45 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l_MP2_d lab=N2}
C {lab_pin.sym} 620 0 0 0 {name=l_MP2_g lab=N1}
C {lab_pin.sym} 660 -30 0 1 {name=l_MP2_s lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l_MP2_b lab=VDD}
T {as MP1} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MN2_d lab=N2}
C {lab_pin.sym} 940 0 0 0 {name=l_MN2_g lab=N1}
C {lab_pin.sym} 980 30 0 1 {name=l_MN2_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MN2_b lab=VSS}
T {long channel for delay} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MP3 L=0.5 W=0.45 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_MP3_d lab=N3}
C {lab_pin.sym} -20 200 0 0 {name=l_MP3_g lab=N2}
C {lab_pin.sym} 20 170 0 1 {name=l_MP3_s lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_MP3_b lab=VDD}
T {as MP1} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MN3_d lab=N3}
C {lab_pin.sym} 300 200 0 0 {name=l_MN3_g lab=N2}
C {lab_pin.sym} 340 230 0 1 {name=l_MN3_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MN3_b lab=VSS}
T {long channel for delay} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 200 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_MP4_d lab=OUT}
C {lab_pin.sym} 620 200 0 0 {name=l_MP4_g lab=N3}
C {lab_pin.sym} 660 170 0 1 {name=l_MP4_s lab=VDD}
C {lab_pin.sym} 660 200 0 1 {name=l_MP4_b lab=VDD}
T {output stage} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MN4_d lab=OUT}
C {lab_pin.sym} 940 200 0 0 {name=l_MN4_g lab=N3}
C {lab_pin.sym} 980 230 0 1 {name=l_MN4_s lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l_MN4_b lab=VSS}
T {output stage} 1010 240 0 0 0.2 0.2 {}
