# ludlow-bias build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CELLS = cgm_core sc_res clk_nov cgm_startup bias_dist cgm_corepair
NETLIST_DIR = build/xschem
NETLISTS = $(addprefix $(NETLIST_DIR)/,$(addsuffix .spice,$(CELLS)))
CONFIGS = signoff/cgm_corepair.toml signoff/cgm_bias.toml
PAIR_GDS = build/layout/cgm_corepair.gds
PAIR_EXTRACTED = build/extracted/cgm_corepair_drawn.spice

.PHONY: all netlists layout extract flow plot plots gm_temperature test typical signoff modes crossings mc sweeps alternative noise sink clean

all: netlists layout

netlists: $(NETLISTS) $(NETLIST_DIR)/cgm_corepair_hier.spice build/rtl/ready_seq_cosim.vvp

# the ready logic for ngspice's d_cosim in the transistor benches
build/rtl/ready_seq_cosim.vvp: rtl/ready_seq.sv benches/ready_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s ready_seq_cosim -o $@ $^

$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.py
	$(PYTHON) scripts/netlist.py $(NETLIST_DIR) $*

# the clock generator's schematic is written by its script
xschem/clk_nov.sch: scripts/clk_nov_schematic.py scripts/kit_symbols.py
	$(PYTHON) scripts/clk_nov_schematic.py $@

# the pair's netlist names its children's ports
$(NETLIST_DIR)/cgm_corepair.spice: xschem/cgm_core.sym xschem/sc_res.sym xschem/cgm_startup.sym

# the pair with its children, for LVS
$(NETLIST_DIR)/cgm_corepair_hier.spice: $(addprefix $(NETLIST_DIR)/,cgm_core.spice sc_res.spice cgm_startup.spice cgm_corepair.spice)
	cat $^ > $@

# drawn core pair, GDS from the Magic script (never committed)
layout: $(PAIR_GDS)

# Magic reads .mag files it finds in its folder, so it starts in an empty one
$(PAIR_GDS): layout/cgm_corepair.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/cgm_corepair.tcl \
	  > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

# Magic's extraction of the pair with the drawn sa and sb of its matched units
extract: $(PAIR_EXTRACTED)

$(PAIR_EXTRACTED): $(PAIR_GDS) $(NETLIST_DIR)/cgm_corepair_hier.spice scripts/drawn_netlist.py
	signoff extract signoff/cgm_corepair.toml cgm_corepair -D drawn=
	$(PYTHON) scripts/drawn_netlist.py build/extracted/cgm_corepair.spice $@

# ready flag through synthesis, place and route, in OpenROAD-flow-scripts' own tree
FLOW_HOME ?= /opt/orfs/flow
FLOW_CONFIG = $(CURDIR)/flow/ready_seq/config.mk
FLOW_WORK = $(CURDIR)/build/flow
flow:
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(FLOW_CONFIG) WORK_HOME=$(FLOW_WORK) \
	  PDK_ROOT=$(PDK_ROOT) NUM_CORES=2

# picture of the layout for the documents
plot: $(PAIR_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(PAIR_GDS) doc/cgm_corepair.png

# measurement code tests
test:
	$(PYTHON) -m pytest tests

# whole circuit at typical in both ranges
typical: netlists
	signoff sim signoff/cgm_bias.toml steady --corner tt

# every configuration, whole
signoff: netlists extract
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# mode changes at every corner, outside CI
modes: netlists
	@mkdir -p build/modes
	signoff run benches/modes/modes.toml -j 3 > build/modes/signoff.log 2>&1; \
	  status=$$?; cat build/modes/signoff.log; exit $$status

# block and whole-circuit runs at the crossings, outside CI
crossings: netlists
	@mkdir -p build/crossings
	$(PYTHON) benches/crossings/blocks.py build/crossings/blocks > build/crossings/blocks.log 2>&1; \
	  blocks=$$?; cat build/crossings/blocks.log; \
	  signoff run benches/crossings/crossings.toml -j 3 > build/crossings/signoff.log 2>&1; \
	  whole=$$?; cat build/crossings/signoff.log; \
	  test $$blocks -eq 0 -a $$whole -eq 0

# start-up under mismatch with 60 fixed seeds a range at ss_cold, outside CI,
# on the drawn pair's extraction as in CI
MC_SAMPLES ?= 60
MC_JOBS ?= 3
mc: netlists extract
	@mkdir -p build/mc
	signoff sim signoff/cgm_bias.toml startup_mc --corner ss_cold --samples $(MC_SAMPLES) \
	  -j $(MC_JOBS) --out build/signoff/mc > build/mc/signoff.log 2>&1; \
	  status=$$?; cat build/mc/signoff.log; exit $$status

# model records over clock, temperature and supply, calibrated at every corner, outside CI
SWEEPS_RUN ?= build/signoff/sweeps
SWEEPS_RUN_NAME ?= signoff sim signoff/cgm_bias.toml model -j 5 --out $(SWEEPS_RUN)
STEADY_RUN ?= build/signoff/cgm_bias/spec/steady
STEADY_RUN_NAME ?= signoff run in $(dir $(STEADY_RUN))
sweeps: netlists extract
	@mkdir -p build/sweeps
	signoff sim signoff/cgm_bias.toml model -j 5 --out $(SWEEPS_RUN) > build/sweeps/signoff.log 2>&1; \
	  status=$$?; cat build/sweeps/signoff.log; exit $$status
	$(PYTHON) scripts/model_sweeps.py $(SWEEPS_RUN)/spec/model doc/model_sweeps.rst --run "$(SWEEPS_RUN_NAME)"

# gm against temperature, model curves and transistor corners
gm_temperature:
	$(PYTHON) scripts/plots/gm_temperature.py $(SWEEPS_RUN)/spec/model $(STEADY_RUN) \
	  doc/plots/gm_temperature.png --run "$(SWEEPS_RUN_NAME)" --steady-run "$(STEADY_RUN_NAME)"

# datasheet plots from a kept sign-off run and the values of make mc
PLOT_RUN ?= build/signoff/cgm_bias/spec
PLOT_RUN_NAME ?= signoff run in $(PLOT_RUN)
MC_VALUES ?= build/signoff/mc/spec/values.csv
MC_RUN_NAME ?= make mc run in $(dir $(MC_VALUES))
plots: gm_temperature
	$(PYTHON) scripts/plots/startup.py $(PLOT_RUN)/startup/ss_hot_range_high_0 doc/plots/startup.png --run "$(PLOT_RUN_NAME)"
	$(PYTHON) scripts/plots/range_step.py $(PLOT_RUN)/range_step/ff_hot doc/plots/range_step.png --run "$(PLOT_RUN_NAME)"
	$(PYTHON) scripts/plots/ripple.py $(PLOT_RUN)/steady/ss_hot_range_high_1 doc/plots/ripple.png --run "$(PLOT_RUN_NAME)"
	$(PYTHON) scripts/plots/enable.py $(PLOT_RUN)/enable/ss_hot_range_high_0 doc/plots/enable.png --run "$(PLOT_RUN_NAME)"
	$(PYTHON) scripts/plots/ready.py $(PLOT_RUN)/startup/ss_hot_range_high_0 doc/plots/ready.png --run "$(PLOT_RUN_NAME)"
	$(PYTHON) scripts/plots/mismatch.py $(MC_VALUES) doc/plots/mismatch.png --run "$(MC_RUN_NAME)"

# the customer's alternative: the same core on a res_high_po resistor, outside CI
alternative: netlists
	signoff run benches/alternative/alternative.toml -j 2 --out build/signoff/alternative

# output current noise estimate at every corner, outside CI
noise: netlists
	signoff run benches/noise/noise.toml -j 2 --out build/signoff/noise

# output characteristic of sink iout1 at three corners, outside CI, on the drawn
# pair's extraction; the record names the commit that the run started from
SINK_RUN ?= build/signoff/sink
SINK_TREE = $(shell test -z "$$(git status --porcelain)" && echo commit || \
  echo the uncommitted working tree of commit) $(shell git rev-parse --short HEAD)
SINK_RUN_NAME ?= make sink of $(shell date +%F) on $(SINK_TREE)
sink: netlists extract
	@mkdir -p build/sink
	signoff run benches/sink/sink.toml -j 2 --out $(SINK_RUN) > build/sink/signoff.log 2>&1; \
	  status=$$?; cat build/sink/signoff.log; exit $$status
	$(PYTHON) scripts/sink_record.py $(SINK_RUN) doc/sink.rst --run "$(SINK_RUN_NAME)"
	$(PYTHON) scripts/plots/sink.py $(SINK_RUN)/spec/sink doc/plots/sink.png --run "$(SINK_RUN_NAME)"

clean:
	rm -rf build
