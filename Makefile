SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/ldo.toml
TT_BENCHES := function dc stb step testbus iq startup psrr noise ea bias testblk headroom testseq

.PHONY: sim test unit signoff tools

tools:
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT must point at a folder holding sky130A"; exit 2; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not on PATH; the project is signed off with it"; exit 2; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 2; }

# whole regulator at typical, every bench once
sim: tools
	@for bench in $(TT_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: tools
	$(SIGNOFF) run $(CONFIG)

# what CI runs: unit tests, the whole sign-off, then the open items
test: tools unit
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
