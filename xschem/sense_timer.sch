v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_RBL lab=RBL}
C {ipin.sym} -400 -180 0 0 {name=p_READ_B lab=READ_B}
C {opin.sym} -250 -160 0 0 {name=p_SAE lab=SAE}
C {opin.sym} -250 -140 0 0 {name=p_ISO_B lab=ISO_B}
C {opin.sym} -250 -120 0 0 {name=p_ROW_EN lab=ROW_EN}
C {iopin.sym} -250 -100 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -80 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPD L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MPD_d lab=FIRED}
C {lab_pin.sym} -20 0 0 0 {name=l_MPD_g lab=RBL}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPD_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MPD_b lab=VDD}
T {hvt, off on the precharged bitline in standby; W 3 against MND puts the trip high} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MND L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MND_d lab=FIRED}
C {lab_pin.sym} 300 0 0 0 {name=l_MND_g lab=RBL}
C {lab_pin.sym} 340 30 0 1 {name=l_MND_s lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l_MND_b lab=VSS}
T {long and weak to raise the trip; its edge comes at precharge and is not timed} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 0 0 0 {name=MPW L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l_MPW_d lab=WIN}
C {lab_pin.sym} 620 0 0 0 {name=l_MPW_g lab=READ_B}
C {lab_pin.sym} 660 -30 0 1 {name=l_MPW_s lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l_MPW_b lab=VDD}
T {read window} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNW L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MNW_d lab=WIN}
C {lab_pin.sym} 940 0 0 0 {name=l_MNW_g lab=READ_B}
C {lab_pin.sym} 980 30 0 1 {name=l_MNW_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MNW_b lab=VSS}
T {read window} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MPF L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_MPF_d lab=FIRED_B}
C {lab_pin.sym} -20 200 0 0 {name=l_MPF_g lab=FIRED}
C {lab_pin.sym} 20 170 0 1 {name=l_MPF_s lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_MPF_b lab=VDD}
T {rises only at precharge} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MNF L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MNF_d lab=FIRED_B}
C {lab_pin.sym} 300 200 0 0 {name=l_MNF_g lab=FIRED}
C {lab_pin.sym} 340 230 0 1 {name=l_MNF_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MNF_b lab=VSS}
T {fast fall closes the isolation ahead of SAE} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 200 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_MPS1_d lab=SAE_B}
C {lab_pin.sym} 620 200 0 0 {name=l_MPS1_g lab=FIRED}
C {lab_pin.sym} 660 170 0 1 {name=l_MPS1_s lab=VDD}
C {lab_pin.sym} 660 200 0 1 {name=l_MPS1_b lab=VDD}
T {SAE_B rises only at the end of a read} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 200 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l_MPS2_d lab=SAE_B}
C {lab_pin.sym} 940 200 0 0 {name=l_MPS2_g lab=WIN}
C {lab_pin.sym} 980 170 0 1 {name=l_MPS2_s lab=VDD}
C {lab_pin.sym} 980 200 0 1 {name=l_MPS2_b lab=VDD}
T {SAE_B rises only at the end of a read} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNS1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_MNS1_d lab=SAE_B}
C {lab_pin.sym} -20 400 0 0 {name=l_MNS1_g lab=FIRED}
C {lab_pin.sym} 20 430 0 1 {name=l_MNS1_s lab=NS}
C {lab_pin.sym} 20 400 0 1 {name=l_MNS1_b lab=VSS}
T {wide series pair for the edge that fires SAE} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MNS2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l_MNS2_d lab=NS}
C {lab_pin.sym} 300 400 0 0 {name=l_MNS2_g lab=WIN}
C {lab_pin.sym} 340 430 0 1 {name=l_MNS2_s lab=VSS}
C {lab_pin.sym} 340 400 0 1 {name=l_MNS2_b lab=VSS}
T {wide series pair for the edge that fires SAE} 370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 400 0 0 {name=MPE L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 430 0 1 {name=l_MPE_d lab=SAE}
C {lab_pin.sym} 620 400 0 0 {name=l_MPE_g lab=SAE_B}
C {lab_pin.sym} 660 370 0 1 {name=l_MPE_s lab=VDD}
C {lab_pin.sym} 660 400 0 1 {name=l_MPE_b lab=VDD}
T {SAE of 17 sense amplifiers and the row wire, about 85 fF; hvt for standby} 690 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MNE L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l_MNE_d lab=SAE}
C {lab_pin.sym} 940 400 0 0 {name=l_MNE_g lab=SAE_B}
C {lab_pin.sym} 980 430 0 1 {name=l_MNE_s lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l_MNE_b lab=VSS}
T {SAE falls when the read window closes, not timed} 1010 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MPI1 L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l_MPI1_d lab=ISO_B}
C {lab_pin.sym} -20 600 0 0 {name=l_MPI1_g lab=FIRED_B}
C {lab_pin.sym} 20 570 0 1 {name=l_MPI1_s lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l_MPI1_b lab=VDD}
T {closes isolation on 17 columns, about 90 fF, ahead of SAE} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 600 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l_MPI2_d lab=ISO_B}
C {lab_pin.sym} 300 600 0 0 {name=l_MPI2_g lab=WIN}
C {lab_pin.sym} 340 570 0 1 {name=l_MPI2_s lab=VDD}
C {lab_pin.sym} 340 600 0 1 {name=l_MPI2_b lab=VDD}
T {holds isolation closed outside reads} 370 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MNI1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l_MNI1_d lab=ISO_B}
C {lab_pin.sym} 620 600 0 0 {name=l_MNI1_g lab=FIRED_B}
C {lab_pin.sym} 660 630 0 1 {name=l_MNI1_s lab=NI}
C {lab_pin.sym} 660 600 0 1 {name=l_MNI1_b lab=VSS}
T {opens isolation as the read window opens} 690 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MNI2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l_MNI2_d lab=NI}
C {lab_pin.sym} 940 600 0 0 {name=l_MNI2_g lab=WIN}
C {lab_pin.sym} 980 630 0 1 {name=l_MNI2_s lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l_MNI2_b lab=VSS}
T {opens isolation as the read window opens} 1010 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MPR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l_MPR1_d lab=ROW_EN}
C {lab_pin.sym} -20 800 0 0 {name=l_MPR1_g lab=FIRED}
C {lab_pin.sym} 20 770 0 1 {name=l_MPR1_s lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l_MPR1_b lab=VDD}
T {ROW_EN rises only at the end of a read, not timed} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 800 0 0 {name=MPR2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 830 0 1 {name=l_MPR2_d lab=ROW_EN}
C {lab_pin.sym} 300 800 0 0 {name=l_MPR2_g lab=WIN}
C {lab_pin.sym} 340 770 0 1 {name=l_MPR2_s lab=VDD}
C {lab_pin.sym} 340 800 0 1 {name=l_MPR2_b lab=VDD}
T {raises ROW_EN, about 210 fF, within 0.5 ns at ss once READ_B rises, ready for a write next} 370 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=MNR1 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l_MNR1_d lab=ROW_EN}
C {lab_pin.sym} 620 800 0 0 {name=l_MNR1_g lab=FIRED}
C {lab_pin.sym} 660 830 0 1 {name=l_MNR1_s lab=NR}
C {lab_pin.sym} 660 800 0 1 {name=l_MNR1_b lab=VSS}
T {copy of the SAE_B gate, so ROW_EN falls as SAE rises and SAE_B keeps its load} 690 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=MNR2 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l_MNR2_d lab=NR}
C {lab_pin.sym} 940 800 0 0 {name=l_MNR2_g lab=WIN}
C {lab_pin.sym} 980 830 0 1 {name=l_MNR2_s lab=VSS}
C {lab_pin.sym} 980 800 0 1 {name=l_MNR2_b lab=VSS}
T {EN of 20 row drivers and the wire, about 210 fF} 1010 840 0 0 0.2 0.2 {}
