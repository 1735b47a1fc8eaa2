# ludlow-bias build and checks

PYTHON ?= python3
CELLS = cgm_core sc_res clk_nov cgm_startup bias_dist cgm_corepair
NETLIST_DIR = build/xschem
NETLISTS = $(addprefix $(NETLIST_DIR)/,$(addsuffix .spice,$(CELLS)))
CONFIGS = signoff/cgm_bias.toml

.PHONY: all netlists test typical signoff clean

all: netlists

netlists: $(NETLISTS)

$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.py
	$(PYTHON) scripts/netlist.py $(NETLIST_DIR) $*

# the pair's netlist names its children's ports
$(NETLIST_DIR)/cgm_corepair.spice: xschem/cgm_core.sym xschem/sc_res.sym xschem/cgm_startup.sym

# measurement code tests
test:
	$(PYTHON) -m pytest tests

# whole circuit at typical in both ranges
typical: netlists
	signoff sim signoff/cgm_bias.toml steady --corner tt

# every configuration, whole
signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
