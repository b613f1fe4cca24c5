v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_RWL_FAR lab=RWL_FAR}
C {opin.sym} -250 -180 0 0 {name=p_DONE_B lab=DONE_B}
C {iopin.sym} -250 -160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -250 -140 0 0 {name=p_VSS lab=VSS}
T {REPLICA CELL
MAQ, MAQB, MNQ, MNQB and MPQB are the bitcell devices at its exact sizes, four parallel copies of each
with all Q and all QB joined. Parallel copies keep every ratio of the cell, so the flip level is that of one cell
with its Q-side pull-up open, while the mismatch of that level is about half of one cell's. One timer serves all
16 columns, so its offset moves every column at once. Each copy is its own instance so that it draws its own mismatch.
MRSQ holds Q at VDD while RWL is low. MRSQB clears QB only after the reset delay, so the cell stays flipped
until the pulse latch has cleared and the RWL driver is off.} -400 -700 0 0 0.3 0.3 {}
T {READ PATH AND CR
Six parallel copies of the reference cell read path (two W 0.42 L 4 units in series, then the pull-down
at VDD), so IR = 6 Iref at equal bias. The step is a x (VDD - Vflip) with a = ((CR + CQ) / (CBL + CT)) x (Iref / IR).
CQ is the Q node of the four cells (about 20 fF). Q must discharge into CR before the cell can flip, so CR is
kept about seven times CQ. With a new cell: copy its sizes into the five unit devices, keep CR + CQ at
about 8 x CQ by scaling the MIM and the number of read paths together, and scale both by the change
in 1 / (VDD - Vflip) to hold the first step. MRSQB must still overpower the four pull-ups at ff.} -400 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPC L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPC_s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l_MPC_g lab=RWL_FAR}
C {lab_pin.sym} 20 30 0 1 {name=l_MPC_d lab=CR}
C {lab_pin.sym} 20 0 0 1 {name=l_MPC_b lab=VDD}
T {precharges CR while RWL is low} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MR1A L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MR1A_d lab=CR}
C {lab_pin.sym} 300 0 0 0 {name=l_MR1A_g lab=RWL_FAR}
C {lab_pin.sym} 340 30 0 1 {name=l_MR1A_s lab=NR1}
C {lab_pin.sym} 340 0 0 1 {name=l_MR1A_b lab=VSS}
T {upper unit of a read stack, as the reference cell} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MR1B L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MR1B_d lab=NR1}
C {lab_pin.sym} 620 0 0 0 {name=l_MR1B_g lab=RWL_FAR}
C {lab_pin.sym} 660 30 0 1 {name=l_MR1B_s lab=NS1}
C {lab_pin.sym} 660 0 0 1 {name=l_MR1B_b lab=VSS}
T {lower unit of a read stack, as the reference cell} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MD1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MD1_d lab=NS1}
C {lab_pin.sym} 940 0 0 0 {name=l_MD1_g lab=VDD}
C {lab_pin.sym} 980 30 0 1 {name=l_MD1_s lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MD1_b lab=VSS}
T {the reference cell pull-down that sinks Iref, gate at VDD} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MR2A L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MR2A_d lab=CR}
C {lab_pin.sym} -20 200 0 0 {name=l_MR2A_g lab=RWL_FAR}
C {lab_pin.sym} 20 230 0 1 {name=l_MR2A_s lab=NR2}
C {lab_pin.sym} 20 200 0 1 {name=l_MR2A_b lab=VSS}
T {upper unit of a read stack, as the reference cell} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MR2B L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MR2B_d lab=NR2}
C {lab_pin.sym} 300 200 0 0 {name=l_MR2B_g lab=RWL_FAR}
C {lab_pin.sym} 340 230 0 1 {name=l_MR2B_s lab=NS2}
C {lab_pin.sym} 340 200 0 1 {name=l_MR2B_b lab=VSS}
T {lower unit of a read stack, as the reference cell} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MD2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l_MD2_d lab=NS2}
C {lab_pin.sym} 620 200 0 0 {name=l_MD2_g lab=VDD}
C {lab_pin.sym} 660 230 0 1 {name=l_MD2_s lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l_MD2_b lab=VSS}
T {the reference cell pull-down that sinks Iref, gate at VDD} 690 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MR3A L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MR3A_d lab=CR}
C {lab_pin.sym} 940 200 0 0 {name=l_MR3A_g lab=RWL_FAR}
C {lab_pin.sym} 980 230 0 1 {name=l_MR3A_s lab=NR3}
C {lab_pin.sym} 980 200 0 1 {name=l_MR3A_b lab=VSS}
T {upper unit of a read stack, as the reference cell} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MR3B L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_MR3B_d lab=NR3}
C {lab_pin.sym} -20 400 0 0 {name=l_MR3B_g lab=RWL_FAR}
C {lab_pin.sym} 20 430 0 1 {name=l_MR3B_s lab=NS3}
C {lab_pin.sym} 20 400 0 1 {name=l_MR3B_b lab=VSS}
T {lower unit of a read stack, as the reference cell} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MD3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l_MD3_d lab=NS3}
C {lab_pin.sym} 300 400 0 0 {name=l_MD3_g lab=VDD}
C {lab_pin.sym} 340 430 0 1 {name=l_MD3_s lab=VSS}
C {lab_pin.sym} 340 400 0 1 {name=l_MD3_b lab=VSS}
T {the reference cell pull-down that sinks Iref, gate at VDD} 370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MR4A L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l_MR4A_d lab=CR}
C {lab_pin.sym} 620 400 0 0 {name=l_MR4A_g lab=RWL_FAR}
C {lab_pin.sym} 660 430 0 1 {name=l_MR4A_s lab=NR4}
C {lab_pin.sym} 660 400 0 1 {name=l_MR4A_b lab=VSS}
T {upper unit of a read stack, as the reference cell} 690 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MR4B L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l_MR4B_d lab=NR4}
C {lab_pin.sym} 940 400 0 0 {name=l_MR4B_g lab=RWL_FAR}
C {lab_pin.sym} 980 430 0 1 {name=l_MR4B_s lab=NS4}
C {lab_pin.sym} 980 400 0 1 {name=l_MR4B_b lab=VSS}
T {lower unit of a read stack, as the reference cell} 1010 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MD4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_MD4_d lab=NS4}
C {lab_pin.sym} -20 600 0 0 {name=l_MD4_g lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l_MD4_s lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l_MD4_b lab=VSS}
T {the reference cell pull-down that sinks Iref, gate at VDD} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MR5A L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l_MR5A_d lab=CR}
C {lab_pin.sym} 300 600 0 0 {name=l_MR5A_g lab=RWL_FAR}
C {lab_pin.sym} 340 630 0 1 {name=l_MR5A_s lab=NR5}
C {lab_pin.sym} 340 600 0 1 {name=l_MR5A_b lab=VSS}
T {upper unit of a read stack, as the reference cell} 370 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MR5B L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l_MR5B_d lab=NR5}
C {lab_pin.sym} 620 600 0 0 {name=l_MR5B_g lab=RWL_FAR}
C {lab_pin.sym} 660 630 0 1 {name=l_MR5B_s lab=NS5}
C {lab_pin.sym} 660 600 0 1 {name=l_MR5B_b lab=VSS}
T {lower unit of a read stack, as the reference cell} 690 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MD5 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l_MD5_d lab=NS5}
C {lab_pin.sym} 940 600 0 0 {name=l_MD5_g lab=VDD}
C {lab_pin.sym} 980 630 0 1 {name=l_MD5_s lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l_MD5_b lab=VSS}
T {the reference cell pull-down that sinks Iref, gate at VDD} 1010 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MR6A L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l_MR6A_d lab=CR}
C {lab_pin.sym} -20 800 0 0 {name=l_MR6A_g lab=RWL_FAR}
C {lab_pin.sym} 20 830 0 1 {name=l_MR6A_s lab=NR6}
C {lab_pin.sym} 20 800 0 1 {name=l_MR6A_b lab=VSS}
T {upper unit of a read stack, as the reference cell} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 800 0 0 {name=MR6B L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l_MR6B_d lab=NR6}
C {lab_pin.sym} 300 800 0 0 {name=l_MR6B_g lab=RWL_FAR}
C {lab_pin.sym} 340 830 0 1 {name=l_MR6B_s lab=NS6}
C {lab_pin.sym} 340 800 0 1 {name=l_MR6B_b lab=VSS}
T {lower unit of a read stack, as the reference cell} 370 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=MD6 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l_MD6_d lab=NS6}
C {lab_pin.sym} 620 800 0 0 {name=l_MD6_g lab=VDD}
C {lab_pin.sym} 660 830 0 1 {name=l_MD6_s lab=VSS}
C {lab_pin.sym} 660 800 0 1 {name=l_MD6_b lab=VSS}
T {the reference cell pull-down that sinks Iref, gate at VDD} 690 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 800 0 0 {name=CR model=cap_mim_m3_1 W=8.45 L=8.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 770 0 1 {name=l_CR_a lab=CR}
C {lab_pin.sym} 960 830 0 1 {name=l_CR_b lab=VSS}
T {CR sets tpw: see the note on scaling} 990 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MAQ1 L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l_MAQ1_d lab=CR}
C {lab_pin.sym} -20 1000 0 0 {name=l_MAQ1_g lab=RWL_FAR}
C {lab_pin.sym} 20 1030 0 1 {name=l_MAQ1_s lab=Q}
C {lab_pin.sym} 20 1000 0 1 {name=l_MAQ1_b lab=VSS}
T {bitcell access, CR side} 50 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1000 0 0 {name=MAQB1 L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 970 0 1 {name=l_MAQB1_d lab=VDD}
C {lab_pin.sym} 300 1000 0 0 {name=l_MAQB1_g lab=RWL_FAR}
C {lab_pin.sym} 340 1030 0 1 {name=l_MAQB1_s lab=QB}
C {lab_pin.sym} 340 1000 0 1 {name=l_MAQB1_b lab=VSS}
T {bitcell access, the other bitline at VDD} 370 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=MNQ1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 970 0 1 {name=l_MNQ1_d lab=Q}
C {lab_pin.sym} 620 1000 0 0 {name=l_MNQ1_g lab=QB}
C {lab_pin.sym} 660 1030 0 1 {name=l_MNQ1_s lab=VSS}
C {lab_pin.sym} 660 1000 0 1 {name=l_MNQ1_b lab=VSS}
T {bitcell pull-down} 690 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=MNQB1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l_MNQB1_d lab=QB}
C {lab_pin.sym} 940 1000 0 0 {name=l_MNQB1_g lab=Q}
C {lab_pin.sym} 980 1030 0 1 {name=l_MNQB1_s lab=VSS}
C {lab_pin.sym} 980 1000 0 1 {name=l_MNQB1_b lab=VSS}
T {bitcell pull-down} 1010 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPQB1 L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l_MPQB1_s lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l_MPQB1_g lab=Q}
C {lab_pin.sym} 20 1230 0 1 {name=l_MPQB1_d lab=QB}
C {lab_pin.sym} 20 1200 0 1 {name=l_MPQB1_b lab=VDD}
T {bitcell pull-up; the Q-side pull-up is left out} 50 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=MAQ2 L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l_MAQ2_d lab=CR}
C {lab_pin.sym} 300 1200 0 0 {name=l_MAQ2_g lab=RWL_FAR}
C {lab_pin.sym} 340 1230 0 1 {name=l_MAQ2_s lab=Q}
C {lab_pin.sym} 340 1200 0 1 {name=l_MAQ2_b lab=VSS}
T {bitcell access, CR side} 370 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MAQB2 L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l_MAQB2_d lab=VDD}
C {lab_pin.sym} 620 1200 0 0 {name=l_MAQB2_g lab=RWL_FAR}
C {lab_pin.sym} 660 1230 0 1 {name=l_MAQB2_s lab=QB}
C {lab_pin.sym} 660 1200 0 1 {name=l_MAQB2_b lab=VSS}
T {bitcell access, the other bitline at VDD} 690 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=MNQ2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l_MNQ2_d lab=Q}
C {lab_pin.sym} 940 1200 0 0 {name=l_MNQ2_g lab=QB}
C {lab_pin.sym} 980 1230 0 1 {name=l_MNQ2_s lab=VSS}
C {lab_pin.sym} 980 1200 0 1 {name=l_MNQ2_b lab=VSS}
T {bitcell pull-down} 1010 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNQB2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l_MNQB2_d lab=QB}
C {lab_pin.sym} -20 1400 0 0 {name=l_MNQB2_g lab=Q}
C {lab_pin.sym} 20 1430 0 1 {name=l_MNQB2_s lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l_MNQB2_b lab=VSS}
T {bitcell pull-down} 50 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1400 0 0 {name=MPQB2 L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1370 0 1 {name=l_MPQB2_s lab=VDD}
C {lab_pin.sym} 300 1400 0 0 {name=l_MPQB2_g lab=Q}
C {lab_pin.sym} 340 1430 0 1 {name=l_MPQB2_d lab=QB}
C {lab_pin.sym} 340 1400 0 1 {name=l_MPQB2_b lab=VDD}
T {bitcell pull-up; the Q-side pull-up is left out} 370 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1400 0 0 {name=MAQ3 L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l_MAQ3_d lab=CR}
C {lab_pin.sym} 620 1400 0 0 {name=l_MAQ3_g lab=RWL_FAR}
C {lab_pin.sym} 660 1430 0 1 {name=l_MAQ3_s lab=Q}
C {lab_pin.sym} 660 1400 0 1 {name=l_MAQ3_b lab=VSS}
T {bitcell access, CR side} 690 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1400 0 0 {name=MAQB3 L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1370 0 1 {name=l_MAQB3_d lab=VDD}
C {lab_pin.sym} 940 1400 0 0 {name=l_MAQB3_g lab=RWL_FAR}
C {lab_pin.sym} 980 1430 0 1 {name=l_MAQB3_s lab=QB}
C {lab_pin.sym} 980 1400 0 1 {name=l_MAQB3_b lab=VSS}
T {bitcell access, the other bitline at VDD} 1010 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNQ3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l_MNQ3_d lab=Q}
C {lab_pin.sym} -20 1600 0 0 {name=l_MNQ3_g lab=QB}
C {lab_pin.sym} 20 1630 0 1 {name=l_MNQ3_s lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l_MNQ3_b lab=VSS}
T {bitcell pull-down} 50 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1600 0 0 {name=MNQB3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l_MNQB3_d lab=QB}
C {lab_pin.sym} 300 1600 0 0 {name=l_MNQB3_g lab=Q}
C {lab_pin.sym} 340 1630 0 1 {name=l_MNQB3_s lab=VSS}
C {lab_pin.sym} 340 1600 0 1 {name=l_MNQB3_b lab=VSS}
T {bitcell pull-down} 370 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1600 0 0 {name=MPQB3 L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l_MPQB3_s lab=VDD}
C {lab_pin.sym} 620 1600 0 0 {name=l_MPQB3_g lab=Q}
C {lab_pin.sym} 660 1630 0 1 {name=l_MPQB3_d lab=QB}
C {lab_pin.sym} 660 1600 0 1 {name=l_MPQB3_b lab=VDD}
T {bitcell pull-up; the Q-side pull-up is left out} 690 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=MAQ4 L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l_MAQ4_d lab=CR}
C {lab_pin.sym} 940 1600 0 0 {name=l_MAQ4_g lab=RWL_FAR}
C {lab_pin.sym} 980 1630 0 1 {name=l_MAQ4_s lab=Q}
C {lab_pin.sym} 980 1600 0 1 {name=l_MAQ4_b lab=VSS}
T {bitcell access, CR side} 1010 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MAQB4 L=0.18 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l_MAQB4_d lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l_MAQB4_g lab=RWL_FAR}
C {lab_pin.sym} 20 1830 0 1 {name=l_MAQB4_s lab=QB}
C {lab_pin.sym} 20 1800 0 1 {name=l_MAQB4_b lab=VSS}
T {bitcell access, the other bitline at VDD} 50 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1800 0 0 {name=MNQ4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1770 0 1 {name=l_MNQ4_d lab=Q}
C {lab_pin.sym} 300 1800 0 0 {name=l_MNQ4_g lab=QB}
C {lab_pin.sym} 340 1830 0 1 {name=l_MNQ4_s lab=VSS}
C {lab_pin.sym} 340 1800 0 1 {name=l_MNQ4_b lab=VSS}
T {bitcell pull-down} 370 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1800 0 0 {name=MNQB4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1770 0 1 {name=l_MNQB4_d lab=QB}
C {lab_pin.sym} 620 1800 0 0 {name=l_MNQB4_g lab=Q}
C {lab_pin.sym} 660 1830 0 1 {name=l_MNQB4_s lab=VSS}
C {lab_pin.sym} 660 1800 0 1 {name=l_MNQB4_b lab=VSS}
T {bitcell pull-down} 690 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1800 0 0 {name=MPQB4 L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l_MPQB4_s lab=VDD}
C {lab_pin.sym} 940 1800 0 0 {name=l_MPQB4_g lab=Q}
C {lab_pin.sym} 980 1830 0 1 {name=l_MPQB4_d lab=QB}
C {lab_pin.sym} 980 1800 0 1 {name=l_MPQB4_b lab=VDD}
T {bitcell pull-up; the Q-side pull-up is left out} 1010 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MRSQ L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l_MRSQ_s lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l_MRSQ_g lab=RWL_FAR}
C {lab_pin.sym} 20 2030 0 1 {name=l_MRSQ_d lab=Q}
C {lab_pin.sym} 20 2000 0 1 {name=l_MRSQ_b lab=VDD}
T {holds Q at VDD while RWL is low; too weak to flip the cell alone} 50 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2000 0 0 {name=MRSQB L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1970 0 1 {name=l_MRSQB_d lab=QB}
C {lab_pin.sym} 300 2000 0 0 {name=l_MRSQB_g lab=RST}
C {lab_pin.sym} 340 2030 0 1 {name=l_MRSQB_s lab=VSS}
C {lab_pin.sym} 340 2000 0 1 {name=l_MRSQB_b lab=VSS}
T {clears QB once RWL has been low for the reset delay; wins over the four pull-ups at ff} 370 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2000 0 0 {name=MPD1 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1970 0 1 {name=l_MPD1_s lab=VDD}
C {lab_pin.sym} 620 2000 0 0 {name=l_MPD1_g lab=RWL_FAR}
C {lab_pin.sym} 660 2030 0 1 {name=l_MPD1_d lab=RST_1}
C {lab_pin.sym} 660 2000 0 1 {name=l_MPD1_b lab=VDD}
T {reset delay; long devices} 690 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2000 0 0 {name=MND1 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l_MND1_d lab=RST_1}
C {lab_pin.sym} 940 2000 0 0 {name=l_MND1_g lab=RWL_FAR}
C {lab_pin.sym} 980 2030 0 1 {name=l_MND1_s lab=VSS}
C {lab_pin.sym} 980 2000 0 1 {name=l_MND1_b lab=VSS}
T {reset delay; long devices} 1010 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPD2 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l_MPD2_s lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l_MPD2_g lab=RST_1}
C {lab_pin.sym} 20 2230 0 1 {name=l_MPD2_d lab=RST_2}
C {lab_pin.sym} 20 2200 0 1 {name=l_MPD2_b lab=VDD}
T {reset delay; long devices} 50 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2200 0 0 {name=MND2 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2170 0 1 {name=l_MND2_d lab=RST_2}
C {lab_pin.sym} 300 2200 0 0 {name=l_MND2_g lab=RST_1}
C {lab_pin.sym} 340 2230 0 1 {name=l_MND2_s lab=VSS}
C {lab_pin.sym} 340 2200 0 1 {name=l_MND2_b lab=VSS}
T {reset delay; long devices} 370 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2200 0 0 {name=MPD3 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2170 0 1 {name=l_MPD3_s lab=VDD}
C {lab_pin.sym} 620 2200 0 0 {name=l_MPD3_g lab=RST_2}
C {lab_pin.sym} 660 2230 0 1 {name=l_MPD3_d lab=RST}
C {lab_pin.sym} 660 2200 0 1 {name=l_MPD3_b lab=VDD}
T {reset delay; long devices} 690 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2200 0 0 {name=MND3 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2170 0 1 {name=l_MND3_d lab=RST}
C {lab_pin.sym} 940 2200 0 0 {name=l_MND3_g lab=RST_2}
C {lab_pin.sym} 980 2230 0 1 {name=l_MND3_s lab=VSS}
C {lab_pin.sym} 980 2200 0 1 {name=l_MND3_b lab=VSS}
T {reset delay; long devices} 1010 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPO L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l_MPO_s lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l_MPO_g lab=QB}
C {lab_pin.sym} 20 2430 0 1 {name=l_MPO_d lab=DONE_B}
C {lab_pin.sym} 20 2400 0 1 {name=l_MPO_b lab=VDD}
T {weak, so DONE_B falls once QB passes 0.7 to 0.8 V} 50 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2400 0 0 {name=MNO L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2370 0 1 {name=l_MNO_d lab=DONE_B}
C {lab_pin.sym} 300 2400 0 0 {name=l_MNO_g lab=QB}
C {lab_pin.sym} 340 2430 0 1 {name=l_MNO_s lab=VSS}
C {lab_pin.sym} 340 2400 0 1 {name=l_MNO_b lab=VSS}
T {W 8: at W 2 the flip-to-RWL-fall loop took 5.4 % of the pulse at ss} 370 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 2400 0 0 {name=MPK L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 2370 0 1 {name=l_MPK_s lab=VDD}
C {lab_pin.sym} 620 2400 0 0 {name=l_MPK_g lab=DONE_B}
C {lab_pin.sym} 660 2430 0 1 {name=l_MPK_d lab=KILL}
C {lab_pin.sym} 660 2400 0 1 {name=l_MPK_b lab=VDD}
T {drives the RWL pull-down; hvt, off in standby} 690 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2400 0 0 {name=MNK L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l_MNK_d lab=KILL}
C {lab_pin.sym} 940 2400 0 0 {name=l_MNK_g lab=DONE_B}
C {lab_pin.sym} 980 2430 0 1 {name=l_MNK_s lab=VSS}
C {lab_pin.sym} 980 2400 0 1 {name=l_MNK_b lab=VSS}
T {holds KILL low between pulses} 1010 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MKILL L=0.15 W=24.0 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l_MKILL_d lab=RWL_FAR}
C {lab_pin.sym} -20 2600 0 0 {name=l_MKILL_g lab=KILL}
C {lab_pin.sym} 20 2630 0 1 {name=l_MKILL_s lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l_MKILL_b lab=VSS}
T {pulls the far end of RWL down at the flip, ahead of the pulse latch} 50 2640 0 0 0.2 0.2 {}
