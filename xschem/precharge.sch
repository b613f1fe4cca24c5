v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -250 -200 0 0 {name=p_BL lab=BL}
C {iopin.sym} -250 -180 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -400 -160 0 0 {name=p_PCH_B lab=PCH_B}
C {ipin.sym} -400 -140 0 0 {name=p_TLOAD lab=TLOAD}
C {iopin.sym} -250 -120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -100 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPBL L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MPBL_d lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l_MPBL_g lab=PCH_B}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPBL_s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MPBL_b lab=VDD}
T {lifts 375 fF from 0.3 VDD in one idle cycle; L 0.25 on a floating bitline} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPBLB L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l_MPBLB_d lab=BLB}
C {lab_pin.sym} 300 0 0 0 {name=l_MPBLB_g lab=PCH_B}
C {lab_pin.sym} 340 -30 0 1 {name=l_MPBLB_s lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l_MPBLB_b lab=VDD}
T {lifts 375 fF from 0.3 VDD in one idle cycle; L 0.25 on a floating bitline} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MEQ L=0.25 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l_MEQ_d lab=BL}
C {lab_pin.sym} 620 0 0 0 {name=l_MEQ_g lab=PCH_B}
C {lab_pin.sym} 660 -30 0 1 {name=l_MEQ_s lab=BLB}
C {lab_pin.sym} 660 0 0 1 {name=l_MEQ_b lab=VDD}
T {equaliser} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=MTN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MTN_d lab=BL}
C {lab_pin.sym} 940 0 0 0 {name=l_MTN_g lab=TLOAD}
C {lab_pin.sym} 980 30 0 1 {name=l_MTN_s lab=CTL}
C {lab_pin.sym} 980 0 0 1 {name=l_MTN_b lab=VSS}
T {load switch, low side; lvt and W 2, since at ss and -40 C a standard pair is open (4 Mohm) near 0.9 V} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MTP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_MTP_d lab=BL}
C {lab_pin.sym} -20 200 0 0 {name=l_MTP_g lab=TLOAD_B}
C {lab_pin.sym} 20 170 0 1 {name=l_MTP_s lab=CTL}
C {lab_pin.sym} 20 200 0 1 {name=l_MTP_b lab=VDD}
T {load switch, high side; lvt at L 0.35 closes the mid-rail gap, and it leaks only while BL is away from CT} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 0 {name=MTNB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MTNB_d lab=BLB}
C {lab_pin.sym} 300 200 0 0 {name=l_MTNB_g lab=TLOAD}
C {lab_pin.sym} 340 230 0 1 {name=l_MTNB_s lab=CTLB}
C {lab_pin.sym} 340 200 0 1 {name=l_MTNB_b lab=VSS}
T {load switch, low side; lvt and W 2, since at ss and -40 C a standard pair is open (4 Mohm) near 0.9 V} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 200 0 0 {name=MTPB L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_MTPB_d lab=BLB}
C {lab_pin.sym} 620 200 0 0 {name=l_MTPB_g lab=TLOAD_B}
C {lab_pin.sym} 660 170 0 1 {name=l_MTPB_s lab=CTLB}
C {lab_pin.sym} 660 200 0 1 {name=l_MTPB_b lab=VDD}
T {load switch, high side; lvt at L 0.35 closes the mid-rail gap, and it leaks only while BL is away from CT} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MHL L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l_MHL_d lab=CTL}
C {lab_pin.sym} 940 200 0 0 {name=l_MHL_g lab=TLOAD}
C {lab_pin.sym} 980 170 0 1 {name=l_MHL_s lab=VDD}
C {lab_pin.sym} 980 200 0 1 {name=l_MHL_b lab=VDD}
T {holds CT at VDD while the switch is open} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MHLB L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l_MHLB_d lab=CTLB}
C {lab_pin.sym} -20 400 0 0 {name=l_MHLB_g lab=TLOAD}
C {lab_pin.sym} 20 370 0 1 {name=l_MHLB_s lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l_MHLB_b lab=VDD}
T {holds CT at VDD while the switch is open} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=MIP L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l_MIP_d lab=TLOAD_B}
C {lab_pin.sym} 300 400 0 0 {name=l_MIP_g lab=TLOAD}
C {lab_pin.sym} 340 370 0 1 {name=l_MIP_s lab=VDD}
C {lab_pin.sym} 340 400 0 1 {name=l_MIP_b lab=VDD}
T {local inverter; off in test mode only} 370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l_MIN_d lab=TLOAD_B}
C {lab_pin.sym} 620 400 0 0 {name=l_MIN_g lab=TLOAD}
C {lab_pin.sym} 660 430 0 1 {name=l_MIN_s lab=VSS}
C {lab_pin.sym} 660 400 0 1 {name=l_MIN_b lab=VSS}
T {local inverter} 690 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=CTL model=cap_mim_m3_1 W=7.16 L=24.335 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 1 {name=l_CTL_a lab=CTL}
C {lab_pin.sym} 960 430 0 1 {name=l_CTL_b lab=VSS}
T {CT 350 fF, 174.24 um2; W 7.16 leaves capm.2a (0.84) to the next slice's load, L gives the area} 990 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CTLB model=cap_mim_m3_1 W=7.16 L=24.335 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l_CTLB_a lab=CTLB}
C {lab_pin.sym} 0 630 0 1 {name=l_CTLB_b lab=VSS}
T {CT 350 fF, 174.24 um2; W 7.16 leaves capm.2a (0.84) to the next slice's load, L gives the area} 30 640 0 0 0.2 0.2 {}
