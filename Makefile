LEAVES := bitcell refcell precharge write_driver sense_amp dout wl_driver rwl_driver pulse_timer stress_timer delay_cell replica_cell sense_timer
NETDIR := build/netlist
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: netlists stimulus clean

netlists: $(LEAVES:%=$(NETDIR)/%.spice) $(NETDIR)/bitcell_open_q.spice $(NETDIR)/bitcell_open_qb.spice \
	$(NETDIR)/bitcell_snm.spice $(NETDIR)/macro_screen.spice $(NETDIR)/refcell_row_load.spice \
	$(NETDIR)/column_lvs.spice

$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETDIR) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# DEFECT CELLS
# A pull-up open is a bench resistor between VDD and the source of one pull-up, cut into
# a copy of the bitcell netlist so the product cell is never retyped.
$(NETDIR)/bitcell_open_q.spice: $(NETDIR)/bitcell.spice scripts/open_pullup.tcl
	tclsh scripts/open_pullup.tcl $< $@ bitcell_open_q MPQ

$(NETDIR)/bitcell_open_qb.spice: $(NETDIR)/bitcell.spice scripts/open_pullup.tcl
	tclsh scripts/open_pullup.tcl $< $@ bitcell_open_qb MPQB

# RWL LOAD
# The column benches load RWL with the other columns' reference cells, all at one bias, as one
# copy of the reference cell netlist with its devices multiplied.
$(NETDIR)/refcell_row_load.spice: $(NETDIR)/refcell.spice scripts/row_load.tcl
	tclsh scripts/row_load.tcl $< $@

# COLUMN FOR LVS
# The drawn slice is matched against the column with its leaves in one file.
COLUMN_LEAVES := bitcell refcell precharge write_driver sense_amp
$(NETDIR)/column_lvs.spice: $(COLUMN_LEAVES:%=$(NETDIR)/%.spice) spice/column.spice
	cat $^ > $@

# SNM FIXTURE
# The read SNM bench needs the bitcell with its loop opened, cut from the same netlist.
$(NETDIR)/bitcell_snm.spice: $(NETDIR)/bitcell.spice benches/snm_open_loop.tcl
	tclsh benches/snm_open_loop.tcl $< $@

clean:
	rm -rf build

# STIMULUS
stimulus: build/stim/march.spice build/stim/screen.spice build/stim/powerup.spice \
	build/stim/recover.spice

build/stim/march.spice: scripts/stimulus.tcl scripts/cycles.tcl
	tclsh scripts/stimulus.tcl march $@

build/stim/powerup.spice: scripts/stimulus.tcl scripts/cycles.tcl
	tclsh scripts/stimulus.tcl powerup $@

build/stim/recover.spice: scripts/stimulus.tcl scripts/cycles.tcl
	tclsh scripts/stimulus.tcl recover $@

build/stim/screen.spice: scripts/stimulus.tcl scripts/cycles.tcl spice/wlpt_codes.spice
	tclsh scripts/stimulus.tcl screen $@

# SCREENING MACRO
build/netlist/macro_screen.spice: scripts/plant_open.tcl scripts/cycles.tcl spice/column.spice spice/array.spice spice/macro.spice benches/column_open.sp
	@mkdir -p $(NETDIR)
	tclsh scripts/plant_open.tcl $@

# LAYOUT
# The column slice, drawn by layout/column.tcl in Magic.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: build/layout/column.gds

build/layout/column.gds: layout/column.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/column.tcl </dev/null
	@test -s $@ || { echo "layout: Magic wrote no $@"; exit 1; }

# LAYOUT PLOT
# doc/column_layout.png, drawn outside CI with KLayout's Python module.
.PHONY: layout-plot

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py
	convert build/layout/column_full.png build/layout/column_devices.png -append doc/column_layout.png

# TESTS AND SIGN-OFF
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: typical unit-tests check

# The main job at the typical corner: the march and the screening pass on the whole macro.
typical: netlists stimulus layout
	signoff sim signoff/fenmark.toml macro --corner tt
	signoff sim signoff/fenmark.toml wlpt --corner tt

unit-tests: netlists
	tclsh tests/march_check_test.tcl
	tclsh tests/snm_test.tcl
	tclsh tests/steps_tests.tcl
	tclsh tests/sense_margin_test.tcl
	tclsh tests/code_table_test.tcl
	tclsh tests/flip_level_test.tcl
	tclsh tests/column_read_test.tcl
	tclsh tests/model_error_test.tcl
	tclsh tests/model_params_test.tcl
	tclsh tests/model_icarus_test.tcl
	tclsh tests/logic_test.tcl
	tclsh tests/flow_reports_test.tcl
	tclsh tests/edge_search_test.tcl

# HUGE PAGES
# glibc's malloc asks the kernel for transparent huge pages where the kernel offers them, so that a
# macro run's 2.8 GB of kit models sit in 2 MB pages and its loads miss the TLB less. The first
# 200 ns of the macro deck at tt took 329 s with them and 374 s without, each beside four other
# runs, with the same iterations and time points (doc/notes/ci-time.md).
export GLIBC_TUNABLES = glibc.malloc.hugetlb=1

# A whole-macro run holds about 2.75 GB (1 MB a kit transistor), and fenmark has six of them
# (five macro corners and wlpt), so at most five of its runs start together: under 14 GB of
# macro runs, within 16 GB. Fewer cores than that set the limit on a smaller machine. The other
# configurations (the drawn column) are small, so they run beside fenmark on two more cores.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 5 ? n : 5 )))
SIDE_CONFIGS := $(filter-out signoff/fenmark.toml,$(SIGNOFF_CONFIGS))

check: netlists stimulus layout unit-tests
	@mkdir -p build; \
	( status=0; for config in $(SIDE_CONFIGS); do signoff run -j 2 $$config || status=1; done; exit $$status ) \
	    > build/side-configs.log 2>&1 & side=$$!; \
	status=0; signoff run -j $(SIGNOFF_JOBS) signoff/fenmark.toml || status=1; \
	wait $$side || status=1; cat build/side-configs.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# SCREEN WINDOW AND CODE TABLE
# Longer sweeps outside CI. windows runs the healthy cell's flip level over 40 samples and the
# opens' at every corner and screening supply (about 600 runs), and the steps bench at 25 C;
# codes writes spice/wlpt_codes.spice from them.
JOBS ?= 4
WINDOWS := build/windows

.PHONY: windows codes

windows: netlists layout
	signoff sim sweeps/window.toml window --corner tt,ss,ff,sf,fs --samples 40 -j $(JOBS) --out $(WINDOWS)/healthy
	signoff sim sweeps/window.toml window_open --corner tt,ss,ff,sf,fs --samples 0 -j $(JOBS) --out $(WINDOWS)/open
	signoff sim signoff/fenmark.toml steps --corner tt,ss,ff,sf,fs --at temp=25 --at vdd=1.62,1.80,1.98 --samples 0 -j $(JOBS) --out $(WINDOWS)/steps

codes:
	tclsh scripts/code_table.tcl $(WINDOWS)/healthy $(WINDOWS)/open $(WINDOWS)/steps spice/wlpt_codes.spice

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges (corners in
# sweeps/crossings.toml), outside CI. Results are recorded in doc/crossings.md.
CROSSINGS := ss_hot,ff_cold,ff_low_hot,tt_low,tt_high,ss_rc_low,ff_rc_high

.PHONY: crossings

crossings: netlists stimulus layout
	signoff sim sweeps/crossings.toml snm sense steps screen --corner $(CROSSINGS) --samples 2 -j $(JOBS) --out build/crossings/column
	signoff sim sweeps/crossings.toml macro --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/macro

# SEQUENCER FLOW
# The flow bench's run on its own, into build/flow.
.PHONY: flow

flow:
	tclsh benches/flow.tcl build/flow

# DATASHEET
# Runs outside CI for the datasheet: the steps bench at 25 C at every corner and screening supply,
# a read at ss, and the input setup and hold (sweeps/timing.toml). datasheet-plots draws its
# figures with matplotlib, installed into build/plotenv.
DATASHEET := build/datasheet
PLOT_PYTHON := build/plotenv/bin/python

.PHONY: datasheet-runs datasheet-plots

datasheet-runs: netlists layout
	signoff sim signoff/fenmark.toml steps --corner tt,ss,ff,sf,fs --at temp=25 --at vdd=1.62,1.80,1.98 --samples 0 -j $(JOBS) --out $(DATASHEET)/steps
	signoff sim signoff/fenmark.toml sense --corner ss --samples 0 --out $(DATASHEET)/sense
	signoff sim sweeps/timing.toml inputs inputs_modes --corner tt,ss,ff,sf,fs --samples 0 -j $(JOBS) --out $(DATASHEET)/timing
	tclsh scripts/step_table.tcl $(DATASHEET)/steps/spec/steps

$(PLOT_PYTHON):
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install matplotlib

datasheet-plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) scripts/plot_steps.py $(DATASHEET)/steps/spec/steps doc/datasheet_steps.png
	$(PLOT_PYTHON) scripts/plot_read.py $(DATASHEET)/sense/spec/sense/ss doc/datasheet_read_ss.png
