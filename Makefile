PYTHON ?= python3
PYRITE = $(PYTHON) -m pyrite_sizer.cli
DESIGN ?= designs/uwb_tx.toml
GDS = build/gds/uwb_vcdl.gds
TX_GDS = build/gds/uwb_tx.gds
RING_GDS ?= build/gds/uwb_tx.gds

NETLIST = $(PYRITE) netlist --design $(DESIGN) --out cells
JOBS ?= $(shell nproc)
# the benches' model reads the extracted tables for the extracted line and the schematic ones for the bridge
TABLES = $(PYRITE) tables --jobs $(JOBS)
LAYOUT = rm -f $(GDS) $(TX_GDS) && $(PYRITE) layout --design $(DESIGN) --out build/gds \
	&& { test -s $(GDS) && test -s $(TX_GDS) || { echo "layout: $(GDS) or $(TX_GDS) was not written" >&2; false; }; }
# the LEF abstract of the transmitter, which [[rebuilt]] holds equal to views/uwb_tx.lef
VIEWS = rm -f build/views/uwb_tx.lef && $(PYRITE) views --gds $(TX_GDS) --cell uwb_tx --out build/views

# LU.b on every part of the drawn N+Activ; the kit's deck judges only whole shapes
LATCHUP = $(PYTHON) -m pyrite_sizer.latchup $(GDS) $(TX_GDS)

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install netlist layout views test test-slow report check-ring check-latchup skew

all: install
	$(NETLIST)
	$(LAYOUT)
	$(VIEWS)
	$(TABLES)
	signoff run signoff/uwb_tx.toml < /dev/null

install:
	@$(PYTHON) -c 'import importlib.metadata as meta, jinja2; meta.version("pyrite-sizer")' 2> /dev/null \
		|| $(PYTHON) -m pip install --quiet -e '.[test]'

netlist: install
	$(NETLIST)

layout: install
	$(LAYOUT)

# rewrites the committed LEF from the layout as built
views: install
	$(VIEWS)
	cp build/views/uwb_tx.lef views/uwb_tx.lef

# Every step runs even after a failure, so that one run shows every fault and the open items.
test: install
	@status=0; \
	$(NETLIST) || status=1; \
	( $(LAYOUT) ) || status=1; \
	( $(VIEWS) ) || status=1; \
	$(LATCHUP) || status=1; \
	$(TABLES) --pre-layout both > build/tables.txt || { cat build/tables.txt; status=1; }; \
	$(PYTHON) -m pytest -q -m "not slow" tests || status=1; \
	mkdir -p build/make-test; \
	configs="$(CONFIGS)"; \
	if [ -z "$$configs" ]; then echo "no signoff configuration in signoff/" >&2; status=1; fi; \
	for config in $$configs; do \
		log=build/make-test/$$(basename $$config .toml).txt; \
		echo "== signoff run $$config"; \
		code=0; \
		signoff run $$config < /dev/null 2>&1 | tee $$log || code=$$?; \
		last=$$(sed -e 's/\x1b\[[0-9;]*m//g' -e '/^[[:space:]]*$$/d' $$log | tail -n 1); \
		case "$$last" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) verdict_ok=1 ;; \
			*) verdict_ok=0 ;; \
		esac; \
		if [ $$code -ne 0 ] || [ $$verdict_ok -eq 0 ]; then \
			echo "signoff run $$config failed (exit $$code, last line: $${last:-none})" >&2; \
			status=1; \
		fi; \
	done; \
	echo; \
	echo "== open items (signoff/pending)"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi; \
	exit $$status

# the delay line's guard ring in the layout as built; it builds nothing
check-ring:
	@test -s $(RING_GDS) || { echo "check-ring: $(RING_GDS) not found (build the layout first)" >&2; exit 1; }
	klayout -b -r rules/guard_ring.drc -rd gds=$(RING_GDS) -rd cell=uwb_vcdl

# the latch-up rule on the layouts as built; it builds nothing
check-latchup:
	$(LATCHUP)

# the tap-to-tap skew of the wiring from the line's taps to the drivers' inputs, on the extracted transmitter
skew: install
	signoff extract signoff/uwb_tx.toml uwb_tx < /dev/null
	$(PYTHON) -m pyrite_sizer.skew build/extracted/uwb_tx.spice

# runs/vcdl.md from the logs of the last signoff run
report:
	$(PYTHON) -m pyrite_sizer.report vcdl > runs/vcdl.md.new && mv runs/vcdl.md.new runs/vcdl.md

# the benches end to end on the stand-in transmitter, some 10 CPU-minutes; CI leaves them to signoff's own runs
test-slow: install
	$(PYTHON) -m pytest -q -m slow tests
