Design review
=============

The plan was reviewed before any circuit existed, and again later by a second reading of the
plan and the specification. The table keeps every finding with the case that fails, its
severity, the fix that is now in the design (or why there is none), the test or run that
shows it, and its state. States are written from the runs named in the README's results
table; "not yet built" means the part that would show it does not exist yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - R1
     - Minimum-length pull-ups leak 42 nA each at ff, 1.98 V, 125 C; 256 cells alone exceed 10 uA.
     - serious
     - Bitcell pull-ups at L 0.25 um; every PMOS off in standby at L >= 0.25 um or hvt.
     - ``standby`` row at ff, with the standby current by block printed beside it (macro bench).
     - shown: 0.36 uA at ff (array 0.15, periphery 0.08, control 0.12; CI run, extracted columns in the macro)
   * - R2
     - Off PMOS on a floating test bitline leak it upward between pulses at ff, 125 C, so steps vanish.
     - serious
     - Precharge, equaliser, write-driver and isolation PMOS at L >= 0.25 um; write driver behind enables.
     - ``step_monotonic``, ``step_bottom`` at ff (steps bench).
     - shown: smallest step 3.00 % at ff, bitline after 63 pulses 3.6 % of VDD at ff (CI run)
   * - R3
     - The reference row cannot be written through its long read devices within one word line.
     - serious
     - Two minimum access devices on RWWL for the reference-row write.
     - steps, screen and defect decks write the reference row through the write driver from power-up, no .ic, at every corner including fs, -40 C.
     - shown at all five corners
   * - R4
     - A row-sized driver brings RWL (about 0.5 pF) to only 0.6 V within a pulse at ss.
     - serious
     - Tapered rwl_driver; the timer replica gated from the far end of RWL.
     - steps deck with rwl_driver, RWL wire and 14 more reference cells (RWL edges 0.14/0.08 ns at ss, schematic).
     - shown at all five corners
   * - R5
     - The pulse end and the long channel fall outside the step ratio (65 % larger steps at ss).
     - serious
     - Read stacks of two L 4 um units, tpw 5.0 to 8.0 ns, CT 350 fF, a replica cell that keeps discharging CR.
     - step rows at every corner; screen rows at every process corner with one code a supply. The loop delay is loop_pct of the steps bench.
     - step rows and screen rows shown at every corner (CI run); the loop delay is covered by D4
   * - R6
     - WEN as a registered level overlaps precharge, draws about 1.7 mA and corrupts the next read.
     - serious
     - WEN is a pulse from the self-timed chain that ends with WL; precharge starts after WL and WEN fall.
     - macro march (the second phase reads ascending words, each from word 2 on after a write of the opposite data to the word two below) and ``supply_current``.
     - shown: 0 errors at every corner, every read of the second phase but the first odd word's following a write of the opposite data; 188.8 uA at tt (CI run on 6e6c24a)
   * - R7
     - WLPT never runs through the real control path.
     - serious
     - wlpt bench runs one screening pass on the whole macro; column decks carry pulse_timer, rwl_driver and RWL load.
     - ``screen_tt_healthy``, ``screen_tt_defect`` (wlpt bench).
     - shown at tt
   * - R8
     - An open on the side that one background does not stress escapes.
     - serious
     - Both backgrounds in screen, defect and wlpt; a flip in either pass counts.
     - defect bench.
     - shown at all five corners, both supplies (defect bench)
   * - R9
     - A latch in the pulse timer powers up holding 1, so RWL stays open all cycle.
     - serious
     - The timer's replica cell is held in its reset state while RWL is low (Q by MRSQ, QB by MRSQB after the reset delay), and CR is precharged while RWL is low.
     - steps deck from power-up, first step counted (``first_step_pct``).
     - shown at all five corners
   * - R10
     - Run-time budgets were two to four times short.
     - serious
     - Decks budgeted in time points; screen deck holds only the healthy column.
     - time points and CPU per bench in the README; .ci/run time on a clean clone.
     - failing: the CI run took 56 minutes on 8 cores and 405 core-minutes, over the 30-minute and 120-core-minute aims (README)
   * - R11
     - fs and sf were placed at the wrong temperatures, missing the hardest write and read disturb.
     - serious
     - fs at -40 C, sf at 125 C, both at 1.62 V.
     - ``pattern`` at fs; ``read_snm`` at sf.
     - shown: pattern met at fs, read SNM 296 mV at sf (CI run)
   * - M1
     - Writes and test cycles reach the output latch through always-on isolation.
     - minor
     - Isolation conducts only in a read, from WL rise to SAE; the output latch is set only by the sense nodes.
     - macro bench counts every DOUT change in a write or idle cycle as an error; wlpt counts it in test cycles.
     - shown: no DOUT change in a write or idle cycle at any corner, nor in the test cycles of the wlpt run
   * - M2
     - The first step was under its own band (2.3 % of VDD).
     - minor
     - Budget rewritten with the new sizes.
     - steps bench, first step 3.8 % of VDD at tt (schematic).
     - shown: first step 5.1 % at tt, 6.15 % at most (fs), against 6.5 % (CI run)
   * - M3
     - The timer inverter's trip moves with skew, about 6 % of the timed swing.
     - minor
     - None in the circuit; the code sits at the middle of the window.
     - ``screen_healthy`` and ``screen_defect`` at every process corner.
     - shown: one code a supply serves every process corner (code table, screen rows)
   * - M4
     - The access budget was short at the registers.
     - minor
     - 0.9 ns for clock and registers, 3.3 ns in total.
     - ``access`` row at every corner.
     - shown: 3.64 ns at ss, the worst corner (CI run after the delay cell's change)
   * - M5
     - Stale MIM charge shares onto the bitlines when a pulse cycle comes first after TM rises.
     - minor
     - Each MIM load is held at VDD by a small PMOS whenever its switch is open.
     - steps deck ``start_pct`` (first cycle after the reference-row write).
     - shown: start at 99.86 % of VDD or more (CI run)

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - C1
     - Detection checked on one bitline only: a dead BLB-side read device lets every QB-side open escape while every row passes.
     - serious
     - Steps run both reference polarities and report the worse bitline; defect and wlpt carry a 500 kohm open on each side in separate cells and report the lower side.
     - steps figures (two columns); ``screen_defect_q_side``, ``screen_defect_qb_side``, ``screen_tt_defect_q_side``, ``screen_tt_defect_qb_side``.
     - shown at all five corners, both sides, both supplies
   * - C2
     - A latch-free timer fires again within one pulse cycle when CLK is high for long (10 MHz tester).
     - serious
     - A pulse latch in control (dfrtp) set by the CLK edge of a pulse cycle and cleared by the timer; it clears itself after power-up.
     - ``one_pulse_slow_clock`` (steps deck, one cycle with CLK high for 50 ns).
     - shown: one pulse at all five corners

Findings of the screen-tracking review
--------------------------------------

The first cut met the step rows but not the screen beyond tt. The plan changed to a bitcell with
a wider window and a pulse that ends at the flip level of a replica cell, and that change was
reviewed on its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - D1
     - An inverter replica trips where two nfets balance, so it stays near 0.74 V while the window moves by about 0.3 V with skew.
     - serious
     - The pulse ends at the flip level of a replica cell: the bitcell with its Q-side pull-up left out, CR as its bitline and VDD as the other.
     - Window table (make windows, spice/wlpt_codes.spice) with the replica's flip level from the steps bench at every corner and screening supply; ``screen_healthy`` and ``screen_defect``.
     - shown: the replica's quasi-static flip level runs from 0.75 V (fs) to 1.12 V (ff) at the corners' own supply and temperature (steps bench), and one code a supply serves every corner with at least 50 mV to either window edge (code table, make windows, schematic); screen rows met at every corner in the CI run
   * - D2
     - An inverter replica with its access from VDD draws about 140 uA at tt and 180 uA at ff all the time.
     - serious
     - Both access devices of the replica cell are on RWL; its reset PMOS only holds Q at VDD while RWL is low.
     - ``standby`` with the standby current by block, and ``supply_current`` (macro bench).
     - shown: the timer draws 2.7 nA with RWL low at ff, 1.98 V, 125 C (transient of the timer alone, outside CI); standby row met. The replica's VDD-side access conducts a read current during each pulse, in test mode only
   * - D3
     - A soft trip hands the pulse end to the threshold of the next gate, 89 mV of spread between sf and fs.
     - serious
     - The replica cell's cross-coupled pair flips sharply once CR passes its flip level.
     - Steps bench: CR at the moment RWL_FAR starts to fall beside the replica's flip level, every corner.
     - partly shown: CR at the flip sits 0.15 to 0.23 V below the replica's quasi-static flip level, because Q follows CR only through the access device; the bitline after k pulses still lands inside every corner's window (code table)
   * - D4
     - The charge after the trip is 30 to 50 % of a step and scales with Iref times the loop delay.
     - serious
     - The replica pulls RWL down at its far end directly and the pulse latch is cleared behind it; tpw of several nanoseconds.
     - Steps bench: the share of each pulse's step that comes after the flip, every corner.
     - partly shown: the time from the replica's flip to the fall of RWL_FAR is 0.5 % (ff) to 3.2 % (fs) of the pulse (loop_pct, steps bench on the extracted column) since the DONE_B pull-down was widened (doc/notes/pulse-timer-loop.md), under the 5 % aim at every corner but not equal across corners within 1 %. The bench's after_flip_pct is mostly the falling RWL edge coupling into the bitline, which its rising edge undoes; without it the share after the flip was under 5 % of the step at tt before that change (one run with waveforms, doc/notes/after-flip-share.md), not shown at the other corners
   * - D5
     - The window came from a quasi-static ramp, and the open's flip level moves with the stress width, which CLK falling handed to the tester.
     - serious
     - The stress word line is timed by the stress path (a flop cleared by its own timer); the code table is taken from the stress cycle at that width.
     - Screen and defect benches at every corner, each printing the stress width; the code table naming it.
     - shown: stress 6.0 to 15.0 ns at 25 C over the corners and supplies; the code table is taken from stress cycles at that width, and the screen and defect rows are met at every corner in the CI run

Findings on the drawn column and the sense timing
-------------------------------------------------

The column slice was drawn and extracted, and the sense enable moved from the delay chain to a
replica column. The cases below came out of the extraction and the simulations of that change,
and were then fixed or recorded.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - L1
     - Two square MIM loads of 13.2 um cannot sit in an 8 um slice; beside the array they would
       double its area.
     - serious
     - Loads of W 7.16 L 24.335 um (the same area) over the whole slice, one above the other, with
       the landings in the gap between them.
     - DRC and LVS of the slice (column configuration); the layout note.
     - shown: DRC clean and LVS matched; the loads reach 4.2 um above the last bitcell, which the
       capm spacing to the next slice leaves no way to avoid
   * - L2
     - The extracted wiring (about 18 fF on each bitline, 21 fF on each load's plate) shrinks the
       steps by about a sixth at tt, which moves every window up by about one code, so the
       schematic's codes (11, 11, 12) sit at the edge of the common windows.
     - serious
     - The code table is taken again from the window sweep with the extracted column: k = 12, 12
       and 13.
     - ``make windows`` and ``make codes``; ``screen_healthy`` and ``screen_defect`` in CI.
     - shown: at least 58 mV to either window edge at the worst corner (1.62 V, sf); rows in the CI run
   * - L3
     - A single PCH_B strap beside BLB couples 1.86 fF to BLB and 0.25 fF to BL, a systematic
       offset of the read.
     - minor
     - No strap in the slice: PCH_B and the sense amplifiers' reset SAR_B are separate lines, and each
       bitline sees 0.16 fF to PCH_B.
     - Extraction of the slice (layout note).
     - shown; 1.06 fF of other difference between BL and BLB is listed in the layout note
   * - L4
     - Magic adds about 18 fF of metal 4 to metal 3 overlap over each MIM, where the top plate
       lies between the two on the same net.
     - minor
     - None. It is equal on both loads, and it makes the simulated steps about 5 % smaller than
       the drawing's.
     - The layout note (estimate from the tech file's coefficients).
     - recorded, not fixed
   * - S1
     - With SAE at the end of a delay chain the split at SAE was the whole supply at every
       corner (1.65 V at ss), since a cell reads about 100 uA at ss, not 20 uA.
     - minor
     - SAE fires from a replica column of 16 cells that read 0 onto a bitline with a real
       bitline's load, through the same word-line path.
     - ``sense_margin`` rows and the split at SAE (sense bench); ``access`` (macro bench).
     - partly shown: the split at ss is 0.5 V on the extracted column, not the budget's 120 mV,
       because the detector and the SAE drivers take about 0.23 ns while the bitline falls
       4 V/ns (doc/notes/replica-sense-timing.md)
   * - S2
     - Isolation now closes 17 to 30 ps after SAE instead of three gates before it, so the latch
       starts while still tied to the bitlines.
     - serious
     - None needed while the low bitline is far from 0 V at SAE (at least 0.56 V at ss in 40
       samples, schematic); the earlier failure needed a bitline already at 0 V.
     - ``sense_margin`` at ss over 40 samples, and ``pattern`` at every corner.
     - shown in the CI run

Findings of the review of the built macro
-----------------------------------------

The built macro was read again, subject by subject, and the cases below were run on copies.
An earlier redesign of the read path, whose source is lost, is described in
doc/notes/read-path-redesign.md. The states below are those of the macro as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - B1
     - A read straight after a pulse or stress cycle starts on the stepped or stressed
       bitlines, because precharge stays off from the test cycle into the read (16 wrong bits
       at tt in either case).
     - serious
     - Precharge is held off by the test state only while the pins, latched while CLK is high,
       still ask for a test cycle, or the stress row or a pulse is still running, and TLOAD
       drops with TM on the pins. A read or write whose inputs leave test mode 4 ns before the
       edge (the datasheet's recovery setup) then finds precharged bitlines and runs as any
       other. With later inputs the chain waits two delay cells for the precharge
       (doc/notes/recovery-precharge.md).
     - The screening pass on the whole macro reading another word straight after the pulses and
       after a stress (wlpt bench, row read_after_test of the project's own); the recover bench
       with one extracted column at ss and ff (rows recover_reads and access_after_test), with
       inputs at the falling edge, at the recovery setup and at the pins' 0.5 ns setup.
     - shown: 0 wrong bits in the wlpt bench at tt and in the recover bench at ss and ff, whose
       reads after a test cycle take 2.29 ns at ss with the recovery setup and 4.72 ns with a
       0.5 ns setup (CI run on 6e6c24a)
   * - B2
     - The code table counts samples, not sigma: at sf and 1.62 V a healthy cell sits 4.1 sigma
       from the stepped level at code 12, and one code off fails at 1.62 V.
     - serious
     - Not built yet: the window sweep in sigma and the tracking change follow the read path,
       so that the code table is taken on the final circuits.
     - ``make windows`` with the margin in sigma; samples 41 to 80 at the worst corner.
     - open
   * - B3
     - CT is extracted about 5 % high (metal 4 over the capm) and CR is not drawn, so the
       step's ratio carries the error.
     - serious
     - Not built yet: the pulse timer and the RWL driver are still schematic; their locked
       rows stand in signoff/pending.
     - the pulse_timer and rwl_driver configurations; the stepped level with and without the
       sheet's capacitance.
     - open
   * - B4
     - The isolation PMOS passes about a third of a fast bitline split into the sense nodes,
       and the sense bench compares the bitline split with an offset found on static bitlines.
     - serious
     - The sense bench searches the bitline split at which the read fails in the real read
       timing, with a bench copy of the cell's read path on the high bitline, and prints the
       split across SAT and SAC beside each bitline split (doc/notes/sense-margin-at-latch.md).
       The isolation and sense nodes were not resized, so the column was not drawn again. With
       the row closed at SAE (B5) isolation now closes just ahead of SAE.
     - ``sense_margin_read0`` and ``read1`` at ss over 40 samples under that definition.
     - shown: 519.0 and 176.3 mV (mean - 3 sigma), with 155 to 283 mV across SAT and SAC in
       the plain reads (CI run on 6e6c24a, extracted column, schematic control and replica);
       open: most of the bitline split still does not reach the sense nodes
   * - B5
     - The word line stays open 2.75 ns after SAE at ss, so every read swings the bitline
       fully and costs about 100 fC a column.
     - minor
     - In reads the row closes at SAE at the row driver: ROW_EN, a copy of the sense timer's
       SAE_B gate, is a third input of the 16 row drivers and the replica's, and isolation
       closes about 20 ps ahead of SAE (doc/notes/row-close-at-sae.md). Writes and test
       cycles keep their own width.
     - supply current (macro bench) and the lowest bitline (sense bench, ``bl_min_mv``).
     - shown for the lowest bitline: -1.5 mV at ss without mismatch (was -87.6 mV; signoff sim
       of the sense bench), -7.8 to 78.8 mV over the 40 samples of the CI run on 6e6c24a; the
       row closes 0.18 ns after SAE. Open for the current: the bitline still falls to about
       75 mV before the row closes, and the row gating costs more than it saves (195.8 against
       191.0 uA at tt in signoff sim of the macro bench; 188.8 uA on ascending words in the CI
       run on 6e6c24a, against the aim of 150 uA)
   * - B6
     - CLK to word line is 2.3 ns at ss, and the access 3.36 ns against the 2.5 ns stretch.
     - serious
     - The row driver's output PMOS is sized for the row's 70 fF (W 8 um hvt, was W 2 um). Read
       and write are decoded from the pins and registered, so the word line follows the cycle
       flop through a buffer and the delay cell leaves the path without the predecoder race
       (doc/notes/go-late-buffer.md). The output latch sets and clears its node in one step
       behind an output inverter sized for 20 fF (doc/notes/dout-fast.md). The address is
       still registered on the edge, not latched while CLK is low.
     - ``access`` and ``access_stretch`` (macro bench) at every corner.
     - shown: access 1.43 ns tt, 2.26 ns ss, 1.21 ns ff, 1.73 ns sf and 1.74 ns fs in the whole
       macro with extracted columns, so access_stretch is met at every corner (CI run on
       6e6c24a, against 3.36 ns at ss before); standby 0.37 uA at ff
   * - B7
     - The mode registers come up 1, with the MIM loads on the bitlines, and power-up is not
       specified.
     - minor
     - The datasheet states the power-up state (mode registers and test-mode latches in no set
       state, TLOAD possibly on until the first edge, DOUT undefined until the first read) and asks for two idle cycles
       before the first access. A power-up bench ramps the supply over 1 us and runs the idle
       cycles, a write, a read of an unwritten word and a read of the written word.
     - ``power_up`` (powerup bench, project row) at ss and ff.
     - shown: 0 wrong bits at ss and ff, TLOAD low by the first write (signoff sim of the
       powerup bench at ss and at ff, schematic periphery with the extracted column)
   * - B8
     - The model is 13.6 mV low from code 1 (precharge release lifts the floating bitline) and
       26 mV high at the floor (RWL's rise lifts it).
     - minor
     - Not built yet: both block decks follow with the screen work.
     - ``model_agreement`` at every corner.
     - open; the row itself is met at every corner (README)
   * - B9
     - The reset test checked only for unknown outputs. With the phase register left out of the
       reset it passed, yet after a reset in the middle of a screen the sequencer kept issuing
       pulse cycles with busy low; the code was read from the pins in every pulse cycle.
     - serious
     - The reset test checks every output's idle value for 80 cycles after each release, with
       resets in a pulse cycle, the stress cycle and a read, and runs on the RTL and on the flow's
       final netlist. The code is taken at start into a register that rst_n clears, as it
       clears every other state register.
     - ``logic_reset_idle`` (logic bench) and ``flow_reset_final`` (flow bench); the planted fault
       ``phase_not_reset``; the logic bench moves the code pins during every screen.
     - shown: 0 on both netlists, 22 bits away from idle with the fault (signoff sim on 5fa69fe
       and on a patched copy)
   * - Minor
     - The operation table lacked CE = 1, WE = 0, REF = 1, TM = 0, which the logic bench decoded
       as a read; the SDC held the sequencer's outputs 0.3 ns after CLK against the 0.5 ns asked
       at the macro's pins.
     - minor
     - The datasheet lists the no-op, the model names it and the bench checks that DOUT holds and
       nothing is written; the SDC holds the outputs 0.5 ns.
     - ``logic_bench`` (no-op before each read of the march's last pass); ``flow_hold``.
     - shown: 0 checks failed; hold slack 0.098 ns at ff_n40C_1v95 (signoff sim on 5fa69fe)
   * - B10
     - Each macro run holds about 2.7 GB and CI started five macro runs and wlpt together,
       16.4 GB of the 24 GB machine.
     - serious
     - ``make check`` runs fenmark with at most five runs together (fewer on a smaller machine),
       so at most five macro-sized runs stand at once, and the drawn column's configuration
       beside it on two cores; the README's bench table gives each bench's peak memory.
     - the CI run, with the machine's memory sampled every 20 s.
     - shown: used memory 14.4 to 14.5 GB while the five macro runs ran (20 s samples, CI run
       on 6e6c24a; one sample of 17.3 GB 40 s in, with 3.2 GB in use from before the run), at
       most 14.6 GB at 1 s samples over the first 150 s of a second clean-clone start; CI
       takes 102 of its 120 minutes (README, signoff/pending)
   * - B11
     - DOUT held still in 15 of 16 measured reads; ascending words drew 214.2 uA.
     - serious
     - No PCH_B straps in the slice; sense reset in reads, data clocked in writes only.
     - ``supply_current``, ascending words
     - shown: 188.8 uA at tt in CI
   * - Minor
     - The sense amplifier's pairs have no dummies, the reference cell's two read stacks are
       placed AABB, and the 1.0 fF between BL of one slice and BLB of the next is not simulated.
     - minor
     - Not built: the sense amplifier kept its sizes, so the column was not drawn again. The
       items stay for the next drawing of the slice.
     - DRC and LVS of the slice (column configuration).
     - open

