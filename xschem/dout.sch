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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPIT L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPIT_s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l_MPIT_g lab=SAT}
C {lab_pin.sym} 20 30 0 1 {name=l_MPIT_d lab=RST}
C {lab_pin.sym} 20 0 0 1 {name=l_MPIT_b lab=VDD}
T {same on SAT and SAC, 1.26 for a fast RST rise; hvt for standby} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNIT L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MNIT_d lab=RST}
C {lab_pin.sym} 300 0 0 0 {name=l_MNIT_g lab=SAT}
C {lab_pin.sym} 340 30 0 1 {name=l_MNIT_s lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l_MNIT_b lab=VSS}
T {minimum, RST falls only at precharge} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 0 0 0 {name=MPIC L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MPIC_s lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l_MPIC_g lab=SAC}
C {lab_pin.sym} 660 30 0 1 {name=l_MPIC_d lab=SET}
C {lab_pin.sym} 660 0 0 1 {name=l_MPIC_b lab=VDD}
T {same on SAT and SAC, 1.26 for a fast SET rise; hvt for standby} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNIC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MNIC_d lab=SET}
C {lab_pin.sym} 940 0 0 0 {name=l_MNIC_g lab=SAC}
C {lab_pin.sym} 980 30 0 1 {name=l_MNIC_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MNIC_b lab=VSS}
T {minimum, SET falls only at precharge} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MPS_s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l_MPS_g lab=RST}
C {lab_pin.sym} 20 230 0 1 {name=l_MPS_d lab=RSTB}
C {lab_pin.sym} 20 200 0 1 {name=l_MPS_b lab=VDD}
T {minimum, RSTB rises only at precharge; on in standby} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MNS L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MNS_d lab=RSTB}
C {lab_pin.sym} 300 200 0 0 {name=l_MNS_g lab=RST}
C {lab_pin.sym} 340 230 0 1 {name=l_MNS_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MNS_b lab=VSS}
T {1.5 to pull the gate of MPD down fast} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 200 0 0 {name=MPD L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l_MPD_s lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l_MPD_g lab=RSTB}
C {lab_pin.sym} 660 230 0 1 {name=l_MPD_d lab=DOUT_B}
C {lab_pin.sym} 660 200 0 1 {name=l_MPD_b lab=VDD}
T {sets DOUT_B in a read of 0 in one step; hvt for standby} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MND L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MND_d lab=DOUT_B}
C {lab_pin.sym} 940 200 0 0 {name=l_MND_g lab=SET}
C {lab_pin.sym} 980 230 0 1 {name=l_MND_s lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l_MND_b lab=VSS}
T {clears DOUT_B in a read of 1} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MPK L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_MPK_s lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l_MPK_g lab=DOUT_B}
C {lab_pin.sym} 20 430 0 1 {name=l_MPK_d lab=DK}
C {lab_pin.sym} 20 400 0 1 {name=l_MPK_b lab=VDD}
T {keeper sense, minimum; hvt for standby} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MNK L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l_MNK_d lab=DK}
C {lab_pin.sym} 300 400 0 0 {name=l_MNK_g lab=DOUT_B}
C {lab_pin.sym} 340 430 0 1 {name=l_MNK_s lab=VSS}
C {lab_pin.sym} 340 400 0 1 {name=l_MNK_b lab=VSS}
T {keeper sense, minimum} 370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 400 0 0 {name=MPF L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l_MPF_s lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l_MPF_g lab=DK}
C {lab_pin.sym} 660 430 0 1 {name=l_MPF_d lab=DOUT_B}
C {lab_pin.sym} 660 400 0 1 {name=l_MPF_b lab=VDD}
T {weak keeper, L 1 so that MND wins at once; hvt for standby} 690 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MNF L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l_MNF_d lab=DOUT_B}
C {lab_pin.sym} 940 400 0 0 {name=l_MNF_g lab=DK}
C {lab_pin.sym} 980 430 0 1 {name=l_MNF_s lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l_MNF_b lab=VSS}
T {weak keeper, L 1 so that MPD wins at once} 1010 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MPO L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_MPO_s lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l_MPO_g lab=DOUT_B}
C {lab_pin.sym} 20 630 0 1 {name=l_MPO_d lab=DOUT}
C {lab_pin.sym} 20 600 0 1 {name=l_MPO_b lab=VDD}
T {drives the pin and its 20 fF at all times; hvt for standby} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MNO L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l_MNO_d lab=DOUT}
C {lab_pin.sym} 300 600 0 0 {name=l_MNO_g lab=DOUT_B}
C {lab_pin.sym} 340 630 0 1 {name=l_MNO_s lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l_MNO_b lab=VSS}
T {drives the pin and its 20 fF at all times} 370 640 0 0 0.2 0.2 {}
