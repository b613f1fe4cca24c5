* Fenmark control: input registers, predecoder, self-timed cycle and test-mode gating

.subckt control CLK CE WE REF TM A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 PR RWL_IN RWWL_IN DONE_B
+ PCH_B SAR_B TLOAD WEN WEN_B READ_B
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS

* CLOCK TREE
* The data registers are clocked in write cycles only: their clock gate follows wr_d while CLK
* is low and holds it while CLK is high.
xck0 CLK VSS VSS VDD VDD ckc sky130_fd_sc_hd__clkbuf_4
xck1 CLK wr_d VSS VSS VDD VDD ckd sky130_fd_sc_hd__dlclkp_4

* CYCLE START
* The cycle flops take their decode from the pins, so that each starts on the
* edge itself rather than a register later.
xgod TM CE VSS VSS VDD VDD go_d sky130_fd_sc_hd__and2b_1
xpgd WE CE REF TM VSS VSS VDD VDD pulse_d sky130_fd_sc_hd__and4b_1
xpgo ckc pulse_d DONE_B VSS VSS VDD VDD RWL_IN sky130_fd_sc_hd__dfrtp_1

* MODE REGISTERS
xrref ckc REF VSS VSS VDD VDD ref_q sky130_fd_sc_hd__dfxtp_1
xrtm ckc TM VSS VSS VDD VDD tm_q sky130_fd_sc_hd__dfxtp_1
xra0 ckc A0 VSS VSS VDD VDD a0_q sky130_fd_sc_hd__dfxtp_1
xra1 ckc A1 VSS VSS VDD VDD a1_q sky130_fd_sc_hd__dfxtp_1
xra2 ckc A2 VSS VSS VDD VDD a2_q sky130_fd_sc_hd__dfxtp_1
xra3 ckc A3 VSS VSS VDD VDD a3_q sky130_fd_sc_hd__dfxtp_1

* DATA REGISTERS
xrd0 ckd DIN0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__dfxtp_1
xrd1 ckd DIN1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__dfxtp_1
xrd2 ckd DIN2 VSS VSS VDD VDD D2 sky130_fd_sc_hd__dfxtp_1
xrd3 ckd DIN3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__dfxtp_1
xrd4 ckd DIN4 VSS VSS VDD VDD D4 sky130_fd_sc_hd__dfxtp_1
xrd5 ckd DIN5 VSS VSS VDD VDD D5 sky130_fd_sc_hd__dfxtp_1
xrd6 ckd DIN6 VSS VSS VDD VDD D6 sky130_fd_sc_hd__dfxtp_1
xrd7 ckd DIN7 VSS VSS VDD VDD D7 sky130_fd_sc_hd__dfxtp_1
xrd8 ckd DIN8 VSS VSS VDD VDD D8 sky130_fd_sc_hd__dfxtp_1
xrd9 ckd DIN9 VSS VSS VDD VDD D9 sky130_fd_sc_hd__dfxtp_1
xrd10 ckd DIN10 VSS VSS VDD VDD D10 sky130_fd_sc_hd__dfxtp_1
xrd11 ckd DIN11 VSS VSS VDD VDD D11 sky130_fd_sc_hd__dfxtp_1
xrd12 ckd DIN12 VSS VSS VDD VDD D12 sky130_fd_sc_hd__dfxtp_1
xrd13 ckd DIN13 VSS VSS VDD VDD D13 sky130_fd_sc_hd__dfxtp_1
xrd14 ckd DIN14 VSS VSS VDD VDD D14 sky130_fd_sc_hd__dfxtp_1
xrd15 ckd DIN15 VSS VSS VDD VDD D15 sky130_fd_sc_hd__dfxtp_1

* OPERATION DECODE
xnref ref_q VSS VSS VDD VDD nref sky130_fd_sc_hd__inv_1
* Read and write are decoded from the pins and registered, so that they settle with the
* address, one flop after the edge, and the word line can follow go by a buffer alone.
xwrd TM CE WE VSS VSS VDD VDD wr_d sky130_fd_sc_hd__and3b_1
xrwr ckc wr_d VSS VSS VDD VDD wr_q sky130_fd_sc_hd__dfxtp_1
xrdd WE TM REF CE VSS VSS VDD VDD rd_d sky130_fd_sc_hd__nor4b_1
xrrd ckc rd_d VSS VSS VDD VDD rd_q sky130_fd_sc_hd__dfxtp_1

* STRESS
xsgd WE REF CE TM VSS VSS VDD VDD stress_d sky130_fd_sc_hd__and4bb_1
xstress ckc stress_d stress_en VDD VSS stress_path

* TEST MODE HOLD
* test_busy stays high while the pins ask for a test cycle (latched while CLK is high), while
* the stress row is open and while a pulse runs. With test_q it holds precharge off, so that
* the precharge for a read or write after a test cycle starts while CLK is still low, once the
* inputs have left test mode and the test cycle's own row or pulse has ended.
xtsd WE CE TM VSS VSS VDD VDD test_d sky130_fd_sc_hd__and3b_1
xrts ckc test_d VSS VSS VDD VDD test_q sky130_fd_sc_hd__dfxtp_1
xtsl test_d ckc VSS VSS VDD VDD test_l sky130_fd_sc_hd__dlxtn_1
xtsb test_l stress_en RWL_IN VSS VSS VDD VDD test_busy sky130_fd_sc_hd__or3_1

* CYCLE TIMING
xtime ckc go_d rd_q wr_q test_q test_busy stress_en go_late wl_act WEN WEN_B READ_B PCH_B SAR_B
+ VDD VSS self_timer

* PREDECODER
xpa0 a1_q a0_q wl_act nref VSS VSS VDD VDD PA0 sky130_fd_sc_hd__and4bb_1
xpa1 a1_q a0_q wl_act nref VSS VSS VDD VDD PA1 sky130_fd_sc_hd__and4b_1
xpa2 a0_q a1_q wl_act nref VSS VSS VDD VDD PA2 sky130_fd_sc_hd__and4b_1
xpa3 a1_q a0_q wl_act nref VSS VSS VDD VDD PA3 sky130_fd_sc_hd__and4_1
* The replica word line opens in reads only, through the same gate as PA0.
xpr VSS VSS wl_act rd_q VSS VSS VDD VDD PR sky130_fd_sc_hd__and4bb_1
xpb0 a3_q a2_q VSS VSS VDD VDD PB0 sky130_fd_sc_hd__nor2_1
xpb1 a3_q a2_q VSS VSS VDD VDD PB1 sky130_fd_sc_hd__and2b_1
xpb2 a2_q a3_q VSS VSS VDD VDD PB2 sky130_fd_sc_hd__and2b_1
xpb3 a3_q a2_q VSS VSS VDD VDD PB3 sky130_fd_sc_hd__and2_1
xrww go_late ref_q wr_q VSS VSS VDD VDD RWWL_IN sky130_fd_sc_hd__and3_1

* TEST LOAD
* The MIM loads leave the bitlines as soon as TM leaves the pins while CLK is low, once the
* stress row and the pulse are over, so that an early precharge charges the bitlines alone
* (about 350 fF of MIM load a bitline would take most of a cycle).
xtml TM ckc VSS VSS VDD VDD tm_l sky130_fd_sc_hd__dlxtn_1
xtlo tm_l stress_en RWL_IN tm_q VSS VSS VDD VDD tload_on sky130_fd_sc_hd__o31a_1
xtl tload_on VSS VSS VDD VDD TLOAD sky130_fd_sc_hd__buf_4
.ends

* SELF-TIMED CYCLE
* The cycle flop starts a read or write on the CLK edge, and en passes it on unless the cycle
* before was a test cycle. go_late trails en by a buffer. The address and operation registers
* switch on the same edge as the cycle flop and settle about 0.3 ns (ss) before go_late, so
* the predecoder never sees the old address with the new enable. The word line then stays
* open for a delay cell, three buffers and a delay cell, after which done ends the cycle by
* clearing go; the chain then empties before the next edge. Sense is timed by the replica
* column, not by this chain.
.subckt self_timer CK GO_D RD WR TEST TEST_BUSY STRESS_EN GO_LATE WL_ACT WEN WEN_B READ_B PCH_B
+ SAR_B VDD VSS
xgo CK GO_D go_rst_b VSS VSS VDD VDD go sky130_fd_sc_hd__dfrtp_1

* PRECHARGE AFTER A TEST CYCLE
* A pulse or stress cycle holds precharge off through test_hold and leaves the bitlines stepped
* or split and floating. recover is test_hold stretched by two delay cells past its fall. When
* the inputs leave test mode early enough while CLK is low, recover has fallen by the edge and
* the read or write runs as any other. When they change late, recover is still high across the
* edge, so en cannot glitch, and it holds en low while precharge finishes. A test cycle after a
* test cycle keeps test_hold high, so the pulses and the stress see the stepped bitline.
xtsh TEST TEST_BUSY VSS VSS VDD VDD test_hold sky130_fd_sc_hd__and2_1
xrcl1 test_hold test_late1 VDD VSS delay_cell
xrcl2 test_late1 test_late VDD VSS delay_cell
xrcv test_hold test_late VSS VSS VDD VDD recover sky130_fd_sc_hd__or2_1
* A small gate: it drives only the go_late buffer and the precharge gate.
xen recover go VSS VSS VDD VDD en sky130_fd_sc_hd__and2b_1

xdl1 en VSS VSS VDD VDD GO_LATE sky130_fd_sc_hd__buf_2
xdl2 GO_LATE hold_a VDD VSS delay_cell
xhb1 hold_a VSS VSS VDD VDD hold_b sky130_fd_sc_hd__buf_2
xhb2 hold_b VSS VSS VDD VDD hold_c sky130_fd_sc_hd__buf_2
xhb3 hold_c VSS VSS VDD VDD hold_d sky130_fd_sc_hd__buf_2
xdl3 hold_d done VDD VSS delay_cell
xgrst done VSS VSS VDD VDD go_rst_b sky130_fd_sc_hd__inv_1
xwla GO_LATE STRESS_EN VSS VSS VDD VDD WL_ACT sky130_fd_sc_hd__or2_1

* WRITE ENABLE
xwen GO_LATE WR VSS VSS VDD VDD wen_n sky130_fd_sc_hd__nand2_1
xwenb wen_n VSS VSS VDD VDD WEN_B sky130_fd_sc_hd__buf_4
xwenp wen_n VSS VSS VDD VDD WEN sky130_fd_sc_hd__inv_4

* READ WINDOW
* The sense timer opens isolation and allows SAE only while READ_B is low. SAE falls with
* go_late, a delay cell and three buffers before precharge starts.
xrdw GO_LATE RD VSS VSS VDD VDD READ_B sky130_fd_sc_hd__nand2_1

* PRECHARGE
* Precharge stops as en rises and waits for hold_d to fall, after the word line and WEN are
* low. PCH_B carries about 150 fF, and the buf_8 takes it to 90 % about 0.1 ns before the word
* line reaches 0.3 V at ss. In a test cycle TEST and TEST_BUSY hold it off. TEST enters the gate
* itself, so precharge stops as early in a test cycle as with a plain OR.
xpch TEST TEST_BUSY en GO_LATE hold_d VSS VSS VDD VDD pch_hold sky130_fd_sc_hd__a2111o_4
xpchb pch_hold VSS VSS VDD VDD PCH_B sky130_fd_sc_hd__buf_8

* SENSE AMPLIFIER RESET
* The sense amplifiers are released with precharge in reads only, and stay reset through writes
* and test cycles, when isolation keeps them off the bitlines. SAR_B carries about 75 fF.
xsar pch_hold RD VSS VSS VDD VDD SAR_B sky130_fd_sc_hd__and2_4
.ends
