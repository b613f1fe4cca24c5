v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -250 -200 0 0 {name=p_BL lab=BL}
C {iopin.sym} -250 -180 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -400 -160 0 0 {name=p_SAE lab=SAE}
C {ipin.sym} -400 -140 0 0 {name=p_ISO_B lab=ISO_B}
C {ipin.sym} -400 -120 0 0 {name=p_PCH_B lab=PCH_B}
C {opin.sym} -250 -100 0 0 {name=p_SAT lab=SAT}
C {opin.sym} -250 -80 0 0 {name=p_SAC lab=SAC}
C {iopin.sym} -250 -60 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -40 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MIT L=0.15 W=2 nf=1 mult=1 ad=0.29 as=0.58 pd=0.58 ps=1.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MIT_d lab=SAT}
C {lab_pin.sym} -20 0 0 0 {name=l_MIT_g lab=ISO_B}
C {lab_pin.sym} 20 -30 0 1 {name=l_MIT_s lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l_MIT_b lab=VDD}
T {isolation, two fingers with SAT or SAC between them; W 2 so that most of the split reaches the latch by SAE; hvt on a floating bitline} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 0 0 0 {name=MIC L=0.15 W=2 nf=1 mult=1 ad=0.29 as=0.58 pd=0.58 ps=1.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l_MIC_d lab=SAC}
C {lab_pin.sym} 300 0 0 0 {name=l_MIC_g lab=ISO_B}
C {lab_pin.sym} 340 -30 0 1 {name=l_MIC_s lab=BLB}
C {lab_pin.sym} 340 0 0 1 {name=l_MIC_b lab=VDD}
T {isolation, two fingers with SAT or SAC between them; W 2 so that most of the split reaches the latch by SAE; hvt on a floating bitline} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNT L=0.2 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MNT_d lab=SAT}
C {lab_pin.sym} 620 0 0 0 {name=l_MNT_g lab=SAC}
C {lab_pin.sym} 660 30 0 1 {name=l_MNT_s lab=TAIL}
C {lab_pin.sym} 660 0 0 1 {name=l_MNT_b lab=VSS}
T {latch pair, sized for offset} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNC L=0.2 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MNC_d lab=SAC}
C {lab_pin.sym} 940 0 0 0 {name=l_MNC_g lab=SAT}
C {lab_pin.sym} 980 30 0 1 {name=l_MNC_s lab=TAIL}
C {lab_pin.sym} 980 0 0 1 {name=l_MNC_b lab=VSS}
T {latch pair, sized for offset} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPT L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_MPT_d lab=SAT}
C {lab_pin.sym} -20 200 0 0 {name=l_MPT_g lab=SAC}
C {lab_pin.sym} 20 170 0 1 {name=l_MPT_s lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_MPT_b lab=VDD}
T {latch load} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=MPC L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l_MPC_d lab=SAC}
C {lab_pin.sym} 300 200 0 0 {name=l_MPC_g lab=SAT}
C {lab_pin.sym} 340 170 0 1 {name=l_MPC_s lab=VDD}
C {lab_pin.sym} 340 200 0 1 {name=l_MPC_b lab=VDD}
T {latch load} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MNE L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l_MNE_d lab=TAIL}
C {lab_pin.sym} 620 200 0 0 {name=l_MNE_g lab=SAE}
C {lab_pin.sym} 660 230 0 1 {name=l_MNE_s lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l_MNE_b lab=VSS}
T {tail; resolves in about 0.2 ns} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MRT L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l_MRT_d lab=SAT}
C {lab_pin.sym} 940 200 0 0 {name=l_MRT_g lab=PCH_B}
C {lab_pin.sym} 980 170 0 1 {name=l_MRT_s lab=VDD}
C {lab_pin.sym} 980 200 0 1 {name=l_MRT_b lab=VDD}
T {sense node precharge} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MRC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l_MRC_d lab=SAC}
C {lab_pin.sym} -20 400 0 0 {name=l_MRC_g lab=PCH_B}
C {lab_pin.sym} 20 370 0 1 {name=l_MRC_s lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l_MRC_b lab=VDD}
T {sense node precharge} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=MRE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l_MRE_d lab=SAT}
C {lab_pin.sym} 300 400 0 0 {name=l_MRE_g lab=PCH_B}
C {lab_pin.sym} 340 370 0 1 {name=l_MRE_s lab=SAC}
C {lab_pin.sym} 340 400 0 1 {name=l_MRE_b lab=VDD}
T {sense node equaliser} 370 440 0 0 0.2 0.2 {}
