v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_PA lab=PA}
C {ipin.sym} -400 -180 0 0 {name=p_PB lab=PB}
C {ipin.sym} -400 -160 0 0 {name=p_EN lab=EN}
C {opin.sym} -250 -140 0 0 {name=p_WL lab=WL}
C {iopin.sym} -250 -120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -100 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MPA_d lab=WLB}
C {lab_pin.sym} -20 0 0 0 {name=l_MPA_g lab=PA}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPA_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MPA_b lab=VDD}
T {NAND of the predecoded lines} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 0 0 0 {name=MPB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l_MPB_d lab=WLB}
C {lab_pin.sym} 300 0 0 0 {name=l_MPB_g lab=PB}
C {lab_pin.sym} 340 -30 0 1 {name=l_MPB_s lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l_MPB_b lab=VDD}
T {NAND of the predecoded lines} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MNA_d lab=WLB}
C {lab_pin.sym} 620 0 0 0 {name=l_MNA_g lab=PA}
C {lab_pin.sym} 660 30 0 1 {name=l_MNA_s lab=N1}
C {lab_pin.sym} 660 0 0 1 {name=l_MNA_b lab=VSS}
T {NAND stack; PA stays at its old load} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MNB_d lab=N1}
C {lab_pin.sym} 940 0 0 0 {name=l_MNB_g lab=PB}
C {lab_pin.sym} 980 30 0 1 {name=l_MNB_s lab=N2}
C {lab_pin.sym} 980 0 0 1 {name=l_MNB_b lab=VSS}
T {twice MNA, so the three-high stack pulls WLB down as the old pair did} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNE L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l_MNE_d lab=N2}
C {lab_pin.sym} 1260 0 0 0 {name=l_MNE_g lab=EN}
C {lab_pin.sym} 1300 30 0 1 {name=l_MNE_s lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l_MNE_b lab=VSS}
T {EN at the foot; high before the address arrives, so it adds no edge to the rise} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=MPE L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l_MPE_d lab=WLB}
C {lab_pin.sym} 1580 0 0 0 {name=l_MPE_g lab=EN}
C {lab_pin.sym} 1620 -30 0 1 {name=l_MPE_s lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l_MPE_b lab=VDD}
T {closes the read row at SAE: lifts WLB (about 20 fF) alone; hvt, off in standby} 1650 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MPW L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_MPW_d lab=WL}
C {lab_pin.sym} -20 200 0 0 {name=l_MPW_g lab=WLB}
C {lab_pin.sym} 20 170 0 1 {name=l_MPW_s lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_MPW_b lab=VDD}
T {about 70 fF of row (32 access gates, 16 slices of wire); hvt, off in standby} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MNW L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MNW_d lab=WL}
C {lab_pin.sym} 300 200 0 0 {name=l_MNW_g lab=WLB}
C {lab_pin.sym} 340 230 0 1 {name=l_MNW_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MNW_b lab=VSS}
T {pulls about 80 fF of row down as WLB rises at SAE} 370 240 0 0 0.2 0.2 {}
