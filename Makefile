# ONELAC build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := onelac_string onelac_tree onelac_bias onelac_window onelac_pdshift onelac_mutex onelac_latch \
	onelac_delay
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/onelac_cosim.so
HCTRL := build/hctrl/onelac_hctrl.spice
HREG := build/hctrl/onelac_hreg.spice
HMIXED := build/hctrl/onelac_hctrl_mixed.spice
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

STIMULUS := build/benches/ramp_stimulus.inc

.PHONY: all netlists cosim hctrl stimulus layout layout-png flow demo plots test pytest signoff mismatch crossings clockless \
	clockless-sweep clockless-check crossings-clocked crossings-clockless noise kickback \
	source clean

all: netlists cosim hctrl stimulus layout

netlists: $(NETLISTS)

# Netlist each leaf cell from its schematic
build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

cosim: $(COSIM)

hctrl: $(HCTRL) $(HREG) $(HMIXED)

# Synthesise the handshake control to kit cells and write it as SPICE. The kit's
# Verilog models do not parse in Yosys, so the cells come from the Liberty file.
$(HCTRL): rtl/onelac_hctrl.sv rtl/onelac_hreg.sv rtl/onelac_celement.sv rtl/onelac_rest.sv onelac/writers/clockless_netlist.py
	rm -rf build/hctrl && mkdir -p build/hctrl
	yosys -q -l build/hctrl/yosys.log -p "read_liberty -lib $(STDCELL_LIB); \
	    read_verilog -sv rtl/onelac_celement.sv rtl/onelac_rest.sv rtl/onelac_hreg.sv rtl/onelac_hctrl.sv; \
	    synth -top onelac_hctrl -flatten; dfflibmap -liberty $(STDCELL_LIB); \
	    abc -liberty $(STDCELL_LIB); opt_clean; \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    rename -enumerate; tee -o build/hctrl/stat.txt stat -liberty $(STDCELL_LIB); \
	    write_json build/hctrl/onelac_hctrl.json; write_verilog -noattr build/hctrl/onelac_hctrl.v" \
	    || { cat build/hctrl/yosys.log; exit 1; }
	$(PYTHON) -m onelac.writers.clockless_netlist build/hctrl/onelac_hctrl.json --cells $(STDCELL)/spice/sg13g2_stdcell.spice --out $@

# Synthesise the output register alone for its arbitration testbench. It
# depends on the control's netlist, because that rule empties build/hctrl.
$(HREG): rtl/onelac_hreg.sv onelac/writers/clockless_netlist.py $(HCTRL)
	yosys -q -l build/hctrl/hreg_yosys.log -p "read_liberty -lib $(STDCELL_LIB); \
	    read_verilog -sv rtl/onelac_hreg.sv; \
	    synth -top onelac_hreg -flatten; dfflibmap -liberty $(STDCELL_LIB); \
	    abc -liberty $(STDCELL_LIB); opt_clean; \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    tee -o build/hctrl/hreg_stat.txt stat -liberty $(STDCELL_LIB); \
	    write_json build/hctrl/onelac_hreg.json" || { cat build/hctrl/hreg_yosys.log; exit 1; }
	$(PYTHON) -m onelac.writers.clockless_netlist build/hctrl/onelac_hreg.json --top onelac_hreg \
	    --cells $(STDCELL)/spice/sg13g2_stdcell.spice --out $@

# The control with the Liberty delays of each corner, for the mixed level: the
# delays from OpenSTA, the netlist written with them and a monitor beside every
# flip-flop, compiled for Icarus in d_cosim
LIBERTY_typ := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LIBERTY_slow := $(STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
LIBERTY_fast := $(STDCELL)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
HCORNERS := typ slow fast

# keep each corner's files, which the chain of rules would take for intermediates
.PRECIOUS: build/hctrl/onelac_hctrl_%.sdf build/hctrl/onelac_hctrl_%.v build/hctrl/onelac_hctrl_%.vvp

build/hctrl/onelac_hctrl_%.sdf: $(HCTRL) flow/hctrl_delays.tcl flow/hctrl_loads.tcl
	HCTRL_LIBERTY=$(LIBERTY_$*) HCTRL_NETLIST=build/hctrl/onelac_hctrl.v HCTRL_LOADS=flow/hctrl_loads.tcl \
	    HCTRL_SDF=$@ HCTRL_SLEWS=build/hctrl/onelac_hctrl_$*.slews HCTRL_LOOPS=build/hctrl/onelac_hctrl_$*.loops \
	    sta -no_init -no_splash -exit flow/hctrl_delays.tcl > build/hctrl/sta_$*.log 2>&1 \
	    || { cat build/hctrl/sta_$*.log; exit 1; }
	@! grep -E '^(Error|Warning)' build/hctrl/sta_$*.log || { echo "OpenSTA complained at $*" >&2; exit 1; }

build/hctrl/onelac_hctrl_%.v: build/hctrl/onelac_hctrl_%.sdf onelac/writers/clockless_delays.py
	$(PYTHON) -m onelac.writers.clockless_delays verilog build/hctrl/onelac_hctrl.json --liberty $(LIBERTY_$*) --sdf $< \
	    --loops build/hctrl/onelac_hctrl_$*.loops --slews build/hctrl/onelac_hctrl_$*.slews --corner $* --out $@

build/hctrl/onelac_hctrl_%.vvp: build/hctrl/onelac_hctrl_%.v benches/timing_check.v
	iverilog -gspecify -g2012 -s onelac_hctrl_cosim -o $@ benches/timing_check.v $<

$(HMIXED): $(HCORNERS:%=build/hctrl/onelac_hctrl_%.vvp) onelac/writers/clockless_delays.py
	$(PYTHON) -m onelac.writers.clockless_delays spice build/hctrl/onelac_hctrl.json --liberty $(LIBERTY_typ) --out $@ \
	    --corner 1:typ:'$$ROOT/build/hctrl/onelac_hctrl_typ.vvp':build/hctrl/onelac_hctrl_typ.slews \
	    --corner 2:slow:'$$ROOT/build/hctrl/onelac_hctrl_slow.vvp':build/hctrl/onelac_hctrl_slow.slews \
	    --corner 3:fast:'$$ROOT/build/hctrl/onelac_hctrl_fast.vvp':build/hctrl/onelac_hctrl_fast.slews

stimulus: $(STIMULUS)

# Write the ramp's source and the select steps, for running benches/ramp.sp by hand
$(STIMULUS): onelac/lib/stimulus.py onelac/lib/events.py
	$(PYTHON) -m onelac.lib.stimulus $@

layout: build/layout/onelac_window.gds

# Draw the window core; Magic writes the generated device cells beside it
build/layout/onelac_window.gds: layout/onelac_window.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    ../../layout/onelac_window.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "Magic wrote no GDS" >&2; exit 1; }

layout-png: doc/window_layout.png

# Draw the picture of the window core for the documents
doc/window_layout.png: build/layout/onelac_window.gds layout/plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

# Build the control logic for d_cosim; vlnggen exits 0 on a failed build, so the
# library is checked by name. Host compiler flags are cleared to keep -march out.
$(COSIM): rtl/onelac_ctrl.sv rtl/onelac_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && env -u CXXFLAGS -u CPPFLAGS -u CFLAGS ngspice vlnggen -- -j 2 --top-module onelac_cosim \
	    ../../rtl/onelac_ctrl.sv ../../rtl/onelac_cosim.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@ || { cat build/cosim/vlnggen.log; exit 1; }

# Take the control logic through the stock OpenROAD flow into build/flow
flow:
	env -u SIGNOFF_DIR $(PYTHON) -m onelac.posts.clocked_flow

# Run the full-scale sine at the typical corner and write the event table and a plot
demo: all
	signoff sim signoff/onelac.toml sine_full --corner tt
	$(PYTHON) -m onelac.records.demo build/signoff/onelac.sim.sine_full/spec/sine_full/tt/sine_full.raw \
	    --start 10.5e-6 --level 15 --out build/demo

# Threshold mismatch sweep, outside CI: 64 samples at tt, 16 at each extreme
mismatch: all
	signoff sim signoff/onelac.toml ramp --corner tt --samples 64 --out build/mismatch/tt
	signoff sim signoff/onelac.toml ramp --corner slow_cold --samples 16 --out build/mismatch/slow_cold
	signoff sim signoff/onelac.toml ramp --corner fast_hot --samples 16 --out build/mismatch/fast_hot
	$(PYTHON) -m onelac.records.sweep mismatch build/mismatch/tt build/mismatch/slow_cold build/mismatch/fast_hot \
	    --out results/mismatch.md --levels results/mismatch_thresholds.csv

# Each block's shortest testbench and sine_half at the crossings of the corner
# ranges, then the clockless block testbenches and the mixed-level sine_half at
# fast_hot with vdda low and vddd high, outside CI. signoff sim voids the
# co-simulated sine_half runs, so that status is not checked and the table's
# writer runs their post.
CROSSINGS := slow_cold_fast_rc,fast_hot_low_supply,fast_hot_slow_rc
crossings: crossings-clocked crossings-clockless

crossings-clocked: all
	signoff sim sweeps/crossings.toml bias_startup window tree select powerdown sine_half \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings
	$(PYTHON) -m onelac.records.sweep crossings build/crossings --out results/crossings.md

crossings-clockless: all
	signoff sim sweeps/crossings_clockless.toml mutex latch delay delay_alone arbitration \
	    --corner fast_hot_split_supply --samples 0 --out build/crossings_clockless/blocks
	-signoff sim sweeps/crossings_clockless.toml clockless_sine_half --corner fast_hot_split_supply --samples 0 \
	    --at polarity=1,-1 --at frequency=10e3 -j 2 --out build/crossings_clockless/mixed
	$(PYTHON) -m onelac.records.sweep clockless-crossings build/crossings_clockless/blocks \
	    build/crossings_clockless/mixed --out results/crossings_clockless.md

# Every whole-circuit row of the clockless variant at the mixed level, at every
# corner it names, outside CI because they do not fit its budget (README).
# signoff sim voids every co-simulated run (signoff/pending says why), so its
# status is not checked; onelac/records/clockless_levels.py runs each post on the run folders,
# judges every row and fails on a row that is missed or has no run.
MIXED_BENCHES := clockless_sine_half clockless_wake clockless_park clockless_slowhost clockless_latency \
    clockless_ripple clockless_powerdown clockless_power
MIXED_RUNS := build/clockless_mixed
SWEEP_JOBS ?= $(shell n=$$(nproc); j=$$(( n / 2 )); echo $$(( j > 0 ? j : 1 )))
clockless-sweep: all
	rm -rf $(MIXED_RUNS)
	-signoff sim sweeps/clockless_mixed.toml $(MIXED_BENCHES) -j $(SWEEP_JOBS) --out $(MIXED_RUNS)/rows
	-signoff sim sweeps/clockless_mixed.toml clockless_sine_stretch -j $(SWEEP_JOBS) --out $(MIXED_RUNS)/stretch
	$(PYTHON) -m onelac.records.clockless_levels sweep --runs $(MIXED_RUNS)/rows --runs $(MIXED_RUNS)/stretch \
	    --benches $(MIXED_BENCHES) clockless_sine_stretch --out results/clockless_mixed.md

# The short mixed-level check that the planted timing fault of signoff/clockless.toml
# must fail: the latency ramp at tt, judged by its rows at that point
CHECK_RUNS := build/clockless_check
clockless-check: all
	rm -rf $(CHECK_RUNS)
	-signoff sim sweeps/clockless_mixed.toml clockless_latency --corner tt --samples 0 --at t_quiet=0 \
	    --out $(CHECK_RUNS)
	$(PYTHON) -m onelac.posts.standin sweeps/clockless_mixed.toml clockless_latency --runs $(CHECK_RUNS) \
	    --corner tt --at t_quiet=0

# The whole clockless macro with the control as kit transistor cells, outside
# CI, each run beside the mixed-level run of the same stimulus, two runs at a
# time: the latency ramp and the wake at the three corners, the slow host and
# the quiet park at tt; then the control alone, transistor cells against the
# annotated netlist, at each Liberty's own process, supply and temperature.
# The transistor runs take many CPU-hours (README).
CLOCKLESS_RUNS := build/clockless
clockless: all
	rm -rf $(CLOCKLESS_RUNS)
	-signoff sim sweeps/clockless.toml clockless_latency_cells clockless_wake_cells clockless_slowhost_cells \
	    clockless_quiet_cells -j 2 --out $(CLOCKLESS_RUNS)/cells
	-signoff sim sweeps/clockless_mixed.toml clockless_latency --corner tt,slow_cold,fast_hot --samples 0 \
	    --at t_quiet=0,21e-6 -j 2 --out $(CLOCKLESS_RUNS)/mixed_latency
	-signoff sim sweeps/clockless_mixed.toml clockless_wake --corner tt,slow_cold,fast_hot --samples 0 -j 2 \
	    --out $(CLOCKLESS_RUNS)/mixed_wake
	-signoff sim sweeps/clockless_mixed.toml clockless_slowhost --corner tt --samples 0 \
	    --out $(CLOCKLESS_RUNS)/mixed_slowhost
	-signoff sim signoff/hctrl.toml control --corner typ,slow,fast --samples 0 -j 2 --out $(CLOCKLESS_RUNS)/control
	$(PYTHON) -m onelac.records.clockless_levels compare --cells $(CLOCKLESS_RUNS)/cells --mixed $(CLOCKLESS_RUNS)/mixed_latency \
	    --mixed $(CLOCKLESS_RUNS)/mixed_wake --mixed $(CLOCKLESS_RUNS)/mixed_slowhost \
	    --control $(CLOCKLESS_RUNS)/control \
	    --liberty $(LIBERTY_slow) --liberty $(LIBERTY_fast) --out results/clockless.md

# Datasheet plots: threshold error from the mismatch table, and the model's
# spectrum from the tt parameters of the last signoff run
MODEL_PARAMETERS ?= build/signoff/onelac/spec/model/tt/model_parameters.json
plots:
	$(PYTHON) -m onelac.records.plots thresholds results/mismatch_thresholds.csv --out doc/threshold_error.png
	$(PYTHON) -m onelac.records.plots spectrum $(MODEL_PARAMETERS) --out doc/model_spectrum.png

# Datasheet measurements, outside CI, two runs at a time
NOISE_RUNS := signoff sim sweeps/datasheet.toml noise --corner tt,slow_cold,fast_hot --samples 0 -j 2
noise: all
	$(NOISE_RUNS) --out build/noise
	$(PYTHON) -m onelac.records.datasheet noise build/noise --command "$(NOISE_RUNS)" --out results/noise.md

KICKBACK_RUNS := signoff sim sweeps/datasheet.toml sine_half --corner tt,slow_cold,fast_hot --samples 0 \
    --at polarity=1,-1 -j 2
kickback: all
	$(KICKBACK_RUNS) --out build/kickback
	$(PYTHON) -m onelac.records.datasheet kickback build/kickback --command "$(KICKBACK_RUNS)" --out results/kickback.md

# Sweep the source resistance, then refine twice between the last pass and the
# first failure of each corner and half. signoff sim exits non-zero when a run
# fails sine_half, which is the point of the sweep, so its status is not
# checked; the table marks every run without figures as failed to run.
SOURCE_RUNS := signoff sim sweeps/datasheet.toml sine_half --corner slow_cold,fast_hot --samples 0 \
    --at polarity=1,-1 --at rsource=1k,3k,10k,30k,100k,300k,1meg -j 2
SOURCE_COARSE := build/source/coarse/spec/values.csv

# Keep the coarse sweep, so that a later make source repeats only the refinement
$(SOURCE_COARSE): benches/sine_half.sp benches/rig.inc spice/onelac_analog.spice sweeps/datasheet.toml \
    signoff/onelac.toml $(NETLISTS) $(COSIM) build/layout/onelac_window.gds
	rm -rf build/source && mkdir -p build/source
	-$(SOURCE_RUNS) --out build/source/coarse
	@test -s $@ || { echo "the coarse sweep wrote no values" >&2; exit 1; }

source: all $(SOURCE_COARSE)
	rm -rf build/source/round*
	for round in 1 2; do \
	    $(PYTHON) -m onelac.records.datasheet refine build/source --points 2 --out build/source/round$$round.txt || exit 1; \
	    while read corner polarity values; do \
	        signoff sim sweeps/datasheet.toml sine_half --corner $$corner --samples 0 -j 2 --at polarity=$$polarity \
	            --at rsource=$$values --out build/source/round$${round}_$${corner}_$$polarity || true; \
	    done < build/source/round$$round.txt; \
	done
	$(PYTHON) -m onelac.records.datasheet source build/source --command "$(SOURCE_RUNS)" --out results/source_impedance.md

pytest:
	$(PYTHON) -m pytest -q tests

# Run every configuration whole, judge the mixed-level rows from the runs' own
# figures, then print the open items whatever the verdict. The configurations
# run in three lanes at once, each on its own share of the cores, so that the
# longest lane sets the wall time: signoff/hctrl.toml, one single-threaded run
# of about 14 CPU-minutes, on one core; signoff/onelac.toml, about 45
# CPU-minutes, on half of them; and the others in turn on the rest. Each one's
# output is printed when all are done.
SIDE_CONFIG := signoff/hctrl.toml
WIDE_CONFIG := signoff/onelac.toml
REST_CONFIGS := $(filter-out $(SIDE_CONFIG) $(WIDE_CONFIG),$(CONFIGS))
WIDE_JOBS := $(shell n=$$(nproc); j=$$(( n / 2 )); echo $$(( j > 0 ? j : 1 )))
REST_JOBS := $(shell n=$$(nproc); j=$$(( n - 1 - n / 2 )); echo $$(( j > 0 ? j : 1 )))
signoff: all
	@rm -rf build/signoff-logs && mkdir -p build/signoff-logs; \
	run() { name=$$(basename $$1 .toml); signoff run $$1 -j $$2 > build/signoff-logs/$$name.log 2>&1; \
	        echo $$? > build/signoff-logs/$$name.status; }; \
	run $(SIDE_CONFIG) 1 & \
	run $(WIDE_CONFIG) $(WIDE_JOBS) & \
	( for config in $(REST_CONFIGS); do run $$config $(REST_JOBS); done ) & \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat build/signoff-logs/$$name.log; \
	    test "$$(cat build/signoff-logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "Mixed-level rows judged from the runs above (signoff voids each run, see signoff/pending)"; \
	$(PYTHON) -m onelac.posts.standin $(SIDE_CONFIG) control --runs build/signoff/hctrl || status=1; \
	echo "Open items (signoff/pending):"; \
	grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

test: all pytest signoff

clean:
	rm -rf build
