SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/ldo.toml
CONFIGS := signoff/core.toml $(CONFIG)
TT_BENCHES := function dc stb step testbus iq startup line psrr noise ea bias testblk headroom testseq monitor brownout reverse release

.PHONY: sim test unit signoff tools crossings layout montecarlo datasheet

tools:
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT must point at a folder holding sky130A"; exit 2; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not on PATH; the project is signed off with it"; exit 2; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 2; }
	@command -v magic >/dev/null || { echo "error: magic is not on PATH; it draws the core's devices"; exit 2; }
	@for tool in iverilog vvp yosys openroad klayout; do command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH; the test-mode logic's benches and flow need it"; exit 2; }; done
	@test -n "$$FLOW_HOME" && test -f "$$FLOW_HOME/Makefile" || { echo "error: FLOW_HOME must point at the stock OpenROAD flow"; exit 2; }

# the drawn core, build/gds/ldo_core.gds
layout: tools
	$(LAYOUT_PYTHON) layout/ldo_core.py

# whole regulator at typical, every bench once
sim: tools layout
	@for bench in $(TT_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: tools layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# what CI runs: unit tests, the whole sign-off, then the open items
test: tools layout unit
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# process crossings outside CI, each bench once at its nominal sample
crossings: tools layout
	$(SIGNOFF) sim sweeps/crossings.toml dc stb stbpkg step iq startup line testbus ea bias testblk monitor brownout reverse release \
	  --corner xff_lv_hot_rlo,xff_lv_hot_rhi,xss_cold_rlo,xff_hv_cold_rhi,xsf_hv_hot,xfs_lv_cold,xsf_hv_cold_rlo,xfs_lv_hot_rhi \
	  --samples 0 --out build/crossings -j 3

# mismatch sweep of the error model at tt: 200 block samples and the model bench's 20 samples
montecarlo: tools layout
	$(SIGNOFF) sim sweeps/montecarlo.toml midrange --corner tt --samples 200 -j 2 --out build/montecarlo/blocks
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 20 -j 2 --out build/montecarlo/model
	$(PYTHON) model/montecarlo.py build/montecarlo

# datasheet curves and generated tables; RUN and CORE_RUN are copies of build/signoff/ldo
# and build/signoff/core after a whole sign-off run on COMMIT
datasheet: tools layout
	@test -n "$(RUN)" -a -n "$(CORE_RUN)" -a -n "$(COMMIT)" || { echo "error: make datasheet RUN=... CORE_RUN=... COMMIT=..."; exit 2; }
	$(PYTHON) doc/plot_curves.py -j 2
	$(PYTHON) doc/write_tables.py $(RUN) $(COMMIT) $(CORE_RUN)
