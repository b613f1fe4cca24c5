v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -250 -200 0 0 {name=p_BL lab=BL}
C {iopin.sym} -250 -180 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -400 -160 0 0 {name=p_D lab=D}
C {ipin.sym} -400 -140 0 0 {name=p_WEN lab=WEN}
C {ipin.sym} -400 -120 0 0 {name=p_WEN_B lab=WEN_B}
C {iopin.sym} -250 -100 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -80 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MPI_d lab=DB}
C {lab_pin.sym} -20 0 0 0 {name=l_MPI_g lab=D}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPI_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MPI_b lab=VDD}
T {data inverter; L 0.25 for standby} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MNI_d lab=DB}
C {lab_pin.sym} 300 0 0 0 {name=l_MNI_g lab=D}
C {lab_pin.sym} 340 30 0 1 {name=l_MNI_s lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l_MNI_b lab=VSS}
T {data inverter} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MENL L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MENL_d lab=BL}
C {lab_pin.sym} 620 0 0 0 {name=l_MENL_g lab=WEN}
C {lab_pin.sym} 660 30 0 1 {name=l_MENL_s lab=NL}
C {lab_pin.sym} 660 0 0 1 {name=l_MENL_b lab=VSS}
T {enable; frees BL outside WEN} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MDL L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MDL_d lab=NL}
C {lab_pin.sym} 940 0 0 0 {name=l_MDL_g lab=DB}
C {lab_pin.sym} 980 30 0 1 {name=l_MDL_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MDL_b lab=VSS}
T {pulls BL low for D = 0} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MENR L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MENR_d lab=BLB}
C {lab_pin.sym} -20 200 0 0 {name=l_MENR_g lab=WEN}
C {lab_pin.sym} 20 230 0 1 {name=l_MENR_s lab=NR}
C {lab_pin.sym} 20 200 0 1 {name=l_MENR_b lab=VSS}
T {enable; frees BLB outside WEN} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MDR L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MDR_d lab=NR}
C {lab_pin.sym} 300 200 0 0 {name=l_MDR_g lab=D}
C {lab_pin.sym} 340 230 0 1 {name=l_MDR_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MDR_b lab=VSS}
T {pulls BLB low for D = 1} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MXL L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_MXL_d lab=PL}
C {lab_pin.sym} 620 200 0 0 {name=l_MXL_g lab=BLB}
C {lab_pin.sym} 660 170 0 1 {name=l_MXL_s lab=VDD}
C {lab_pin.sym} 660 200 0 1 {name=l_MXL_b lab=VDD}
T {cross-coupled hold of the high side; L 0.25 on a floating bitline} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MEPL L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l_MEPL_d lab=BL}
C {lab_pin.sym} 940 200 0 0 {name=l_MEPL_g lab=WEN_B}
C {lab_pin.sym} 980 170 0 1 {name=l_MEPL_s lab=PL}
C {lab_pin.sym} 980 200 0 1 {name=l_MEPL_b lab=VDD}
T {enable; frees BL outside WEN} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MXR L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l_MXR_d lab=PR}
C {lab_pin.sym} -20 400 0 0 {name=l_MXR_g lab=BL}
C {lab_pin.sym} 20 370 0 1 {name=l_MXR_s lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l_MXR_b lab=VDD}
T {cross-coupled hold of the high side; L 0.25 on a floating bitline} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=MEPR L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l_MEPR_d lab=BLB}
C {lab_pin.sym} 300 400 0 0 {name=l_MEPR_g lab=WEN_B}
C {lab_pin.sym} 340 370 0 1 {name=l_MEPR_s lab=PR}
C {lab_pin.sym} 340 400 0 1 {name=l_MEPR_b lab=VDD}
T {enable; frees BLB outside WEN} 370 440 0 0 0.2 0.2 {}
