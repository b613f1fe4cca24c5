* Fenmark control: input latches and registers, predecoder, self-timed cycle and test-mode gating

* WIRE LOADS
* ROW_EN runs past the 16 row drivers and the replica's four, about 70 um of metal 1 at
* 0.15 fF/um, and RD_SEL beside it to the replica's driver.
.param cwire_row_en = 10.5f
.param cwire_rd_sel = 10.5f

.subckt control CLK CE WE REF TM A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 ROW_EN SAE RWL_IN RWWL_IN DONE_B
+ PCH_B TLOAD WEN WEN_B READ_B RD_SEL
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS

* CLOCK TREE
* The data registers are not clocked in reads. rd_l comes from a latch that closes while CLK is
* high and reopens only after CLK has fallen, so the gate passes whole CLK pulses.
xck0 CLK VSS VSS VDD VDD ckc sky130_fd_sc_hd__clkbuf_4
xck1 rd_l CLK VSS VSS VDD VDD ckd sky130_fd_sc_hd__and2b_4

* INPUT LATCHES
* The latches are transparent while CLK is low, so the predecoder and the operation decode
* settle before the edge and the cycle flop alone gates the word line. They stay closed while
* the cycle runs (go, go_late) and while a row is open (ROW_EN), so that inputs for the next
* cycle never reach an open row, whatever the CLK duty cycle. CLK is taken from the pin to keep
* the hold time short.
xlhold CLK go go_late ROW_EN VSS VSS VDD VDD lat_n sky130_fd_sc_hd__or4_1
xla0 A0 lat_n VSS VSS VDD VDD a0_l a0_lb sky130_fd_sc_hd__dlxbn_1
xla1 A1 lat_n VSS VSS VDD VDD a1_l a1_lb sky130_fd_sc_hd__dlxbn_1
xla2 A2 lat_n VSS VSS VDD VDD a2_l a2_lb sky130_fd_sc_hd__dlxbn_1
xla3 A3 lat_n VSS VSS VDD VDD a3_l a3_lb sky130_fd_sc_hd__dlxbn_1
xlce CE lat_n VSS VSS VDD VDD ce_l ce_lb sky130_fd_sc_hd__dlxbn_1
xlwe WE lat_n VSS VSS VDD VDD we_l sky130_fd_sc_hd__dlxtn_1
xlref REF lat_n VSS VSS VDD VDD ref_l sky130_fd_sc_hd__dlxtn_1
xltm TM lat_n VSS VSS VDD VDD tm_l sky130_fd_sc_hd__dlxtn_1

* OPERATION DECODE
xdrd ce_lb we_l ref_l tm_l VSS VSS VDD VDD rd_l sky130_fd_sc_hd__nor4_1
xdwr tm_l ce_l we_l VSS VSS VDD VDD wr_l sky130_fd_sc_hd__and3b_1
xdtst we_l ce_l tm_l VSS VSS VDD VDD test_l sky130_fd_sc_hd__and3b_1
xdrww ref_l wr_l VSS VSS VDD VDD refw_l sky130_fd_sc_hd__and2_1
* RD_SEL selects the replica row. A buffer keeps its wire off the decode of READ_B.
xrsel rd_l VSS VSS VDD VDD RD_SEL sky130_fd_sc_hd__buf_2

* PREDECODER
* REF comes from its latch, as the address does, so a reference-row write never opens a word.
xpa0 a1_l a0_l ref_l VSS VSS VDD VDD PA0 sky130_fd_sc_hd__nor3_2
xpa1 a1_l a0_lb ref_l VSS VSS VDD VDD PA1 sky130_fd_sc_hd__nor3_2
xpa2 a1_lb a0_l ref_l VSS VSS VDD VDD PA2 sky130_fd_sc_hd__nor3_2
xpa3 a1_lb a0_lb ref_l VSS VSS VDD VDD PA3 sky130_fd_sc_hd__nor3_2
xpb0 a3_l a2_l VSS VSS VDD VDD PB0 sky130_fd_sc_hd__nor2_2
xpb1 a3_l a2_lb VSS VSS VDD VDD PB1 sky130_fd_sc_hd__nor2_2
xpb2 a3_lb a2_l VSS VSS VDD VDD PB2 sky130_fd_sc_hd__nor2_2
xpb3 a3_lb a2_lb VSS VSS VDD VDD PB3 sky130_fd_sc_hd__nor2_2

* CYCLE START
* The cycle and pulse flops take their decode from the pins, so that each starts on the
* edge itself.
xgod TM CE VSS VSS VDD VDD go_d sky130_fd_sc_hd__and2b_1
xpgd WE CE REF TM VSS VSS VDD VDD pulse_d sky130_fd_sc_hd__and4b_1
xpgo ckc pulse_d DONE_B VSS VSS VDD VDD RWL_IN sky130_fd_sc_hd__dfrtp_1

* MODE REGISTERS
* They hold the test state for the whole cycle: TLOAD, and precharge held off.
xrce ckc CE VSS VSS VDD VDD ce_q sky130_fd_sc_hd__dfxtp_1
xrwe ckc WE VSS VSS VDD VDD we_q sky130_fd_sc_hd__dfxtp_1
xrtm ckc TM VSS VSS VDD VDD tm_q sky130_fd_sc_hd__dfxtp_1
xtst we_q ce_q tm_q VSS VSS VDD VDD test_q sky130_fd_sc_hd__and3b_1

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

* STRESS
xsgd WE REF CE TM VSS VSS VDD VDD stress_d sky130_fd_sc_hd__and4bb_1
xstress ckc stress_d stress_en VDD VSS stress_path

* CYCLE TIMING
xtime CLK go_d test_l test_q rd_l wr_l refw_l SAE stress_en go go_late ROW_EN RWWL_IN
+ WEN WEN_B READ_B PCH_B VDD VSS self_timer

* TEST LOAD
xtl tm_q VSS VSS VDD VDD TLOAD sky130_fd_sc_hd__buf_4
.ends

* SELF-TIMED CYCLE
* The cycle flop starts a read or write on the CLK edge and opens the row at once, because the
* predecoder settled while CLK was low. Three delay cells and three buffers after en, done
* clears go, which ends a write's word line and WEN. A read's word line has closed at SAE.
* go_late trails en by a delay cell and holds the input latches until every row has closed.
* Sense is timed by the replica column, not by this chain.
.subckt self_timer CLK GO_D TEST_L TEST_Q RD WR REFW SAE STRESS_EN GO GO_LATE ROW_EN RWWL_IN
+ WEN WEN_B READ_B PCH_B VDD VSS
xgo CLK GO_D go_rst_b VSS VSS VDD VDD GO sky130_fd_sc_hd__dfrtp_2

* PRECHARGE AFTER A TEST CYCLE
* A pulse or stress cycle leaves the bitlines stepped and floating. The recovery flop is set in
* every test cycle and stays set across the edge of the read or write that follows, so the row
* stays shut from the edge on. It is cleared two delay cells after test_q falls, while
* precharge runs. TEST_L releases its reset before the edge into a test cycle. It comes from a
* latch, so it cannot move while a cycle runs.
xrcd TEST_L TEST_Q VSS VSS VDD VDD recover_d sky130_fd_sc_hd__or2_1
xrcl1 TEST_Q test_late1 VDD VSS delay_cell
xrcl2 test_late1 test_late VDD VSS delay_cell
xrcr TEST_L TEST_Q test_late VSS VSS VDD VDD recover_rst_b sky130_fd_sc_hd__or3_1
xrcv CLK recover_d recover_rst_b VSS VSS VDD VDD recover sky130_fd_sc_hd__dfrtp_1
* en opens the read window: a strong gate, so that ISO_B has moved before the row, which GO
* opens through two gates of its own, rises.
xen recover GO VSS VSS VDD VDD en sky130_fd_sc_hd__and2b_4

* ROW ENABLE
* ROW_EN = GO and not recover and not SAE, or the stress enable. GO enters last, and recover
* has settled before the edge. Both edges of a read pass two gates that switch the fast way, so
* the row opens two gates after GO and closes three after SAE. SAE falls only after READ_B
* has risen, which follows GO, so the row never reopens. ROW_EN drives 20 row drivers (16
* rows and the replica's four) and about 70 um of wire.
xrcn recover VSS VSS VDD VDD recover_n sky130_fd_sc_hd__inv_1
xsaen SAE VSS VSS VDD VDD sae_n sky130_fd_sc_hd__inv_2
xsten STRESS_EN VSS VSS VDD VDD stress_n sky130_fd_sc_hd__inv_1
xrdn GO recover_n sae_n VSS VSS VDD VDD read_row_b sky130_fd_sc_hd__nand3_4
xren read_row_b stress_n VSS VSS VDD VDD ROW_EN sky130_fd_sc_hd__nand2_8

* DELAY CHAIN
xdl1 en GO_LATE VDD VSS delay_cell
xdl2 GO_LATE hold_a VDD VSS delay_cell
xhb1 hold_a VSS VSS VDD VDD hold_b sky130_fd_sc_hd__buf_2
xhb2 hold_b VSS VSS VDD VDD hold_c sky130_fd_sc_hd__buf_2
xhb3 hold_c VSS VSS VDD VDD pch_late sky130_fd_sc_hd__buf_2
xdl3 pch_late done VDD VSS delay_cell
xgrst done VSS VSS VDD VDD go_rst_b sky130_fd_sc_hd__inv_1

* WRITE ENABLE
xwen en WR VSS VSS VDD VDD wen_n sky130_fd_sc_hd__nand2_1
xwenb wen_n VSS VSS VDD VDD WEN_B sky130_fd_sc_hd__buf_4
xwenp wen_n VSS VSS VDD VDD WEN sky130_fd_sc_hd__inv_4
xrww en REFW VSS VSS VDD VDD RWWL_IN sky130_fd_sc_hd__and2_1

* READ WINDOW
* The sense timer opens isolation and allows SAE only while READ_B is low.
xrdw en RD VSS VSS VDD VDD READ_B sky130_fd_sc_hd__nand2_4

* PRECHARGE
* Precharge stops as the cycle starts and waits for pch_late, which falls after the word line
* and WEN are low. In a test cycle it stays off. GO and recover_n enter the AOI themselves
* rather than through en, so that PCH_B rises a gate ahead of the row at every corner, with
* one inv_16 on about 350 fF.
xpch GO recover_n GO_LATE pch_late TEST_Q VSS VSS VDD VDD pch_n sky130_fd_sc_hd__a2111oi_4
xpchb pch_n VSS VSS VDD VDD PCH_B sky130_fd_sc_hd__inv_16
.ends
