SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/modulator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := bias lobuf bbgm mix1 mix2-block

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
PDK_ROOT ?= /opt/pdk

.PHONY: all sim startup cmfb model $(BLOCK_BENCHES) blocks logic flow square-law layout layout-png pytest signoff test mismatch300 crossings lo-sweeps datasheet clean

all: test

# Single runs at the typical corner, figures printed. The drawn mix2 is simulated extracted wherever it is
# instantiated, and a fresh clone has no GDS, so every transistor bench draws it first.
sim: layout
	$(SIGNOFF) sim $(CONFIG) tx --corner tt --samples 0

startup: layout
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

cmfb: layout
	$(SIGNOFF) sim $(CONFIG) cmfb --corner tt

model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

bias lobuf bbgm mix1: layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

mix2-block: layout
	$(SIGNOFF) sim $(CONFIG) mix2_block --corner tt

blocks: $(BLOCK_BENCHES)

# GFSK generator: Icarus benches, then the OpenROAD flow
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# The kit's square law at the design's lengths, for the datasheet
square-law: layout
	$(SIGNOFF) sim $(CONFIG) square_law --corner tt

# Longer runs outside CI, whose results are committed
# signoff sim exits non-zero while any row is missed at tt, so the report runs either way. It reads every sample's
# figures and fails on a missing one.
mismatch300: layout
	-$(SIGNOFF) sim $(CONFIG) tx --corner tt --samples 300
	$(PYTHON) tools/mismatch.py

crossings: layout
	$(PYTHON) tools/crossings.py

# The LO at the mix1 gates (mix1 bench) and at the mix2 tails (mix2_block) at three levels and four corners
lo-sweeps: layout
	$(PYTHON) tools/sweeps.py

# Datasheet plots into doc/ and the results tables of README.md and doc/datasheet.md, all from one finished signoff
# run. RUN_TREE names another clone that holds the run, LABEL how the documents name it (CI run of 0b02686), and
# LEAVE_OUT=gfsk leaves that plot out until the model bench has written its spectrum. ALLOW_MISSING names rows that
# the run cannot have figures for, which the tables then mark as having none.
RUN_TREE ?= .
LABEL ?=
LEAVE_OUT ?=
ALLOW_MISSING ?=

datasheet:
	$(PYTHON) tools/datasheet.py --tree $(RUN_TREE) $(if $(LABEL),--label "$(LABEL)") \
		$(addprefix --leave-out ,$(LEAVE_OUT)) $(addprefix --allow-missing ,$(ALLOW_MISSING))

# The drawn second-stage core; the PNG for the documents is committed, the GDS is not
layout:
	$(KLAYOUT) -r layout/mix2.py

layout-png: layout
	$(KLAYOUT) -r layout/png.py

# Measurement code, then the whole sign-off of every configuration
pytest:
	$(PYTHON) -m pytest -q tests

# The smaller configurations run beside the modulator's, whose runs leave cores idle near their end, and their
# reports follow the modulator's. A configuration whose exit code is not on record fails.
signoff:
	@mkdir -p build/logs; status=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
		name=$$(basename $$config .toml); rm -f build/logs/$$name.log build/logs/$$name.rc; \
		( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; \
	echo "== $(SIGNOFF) run $(CONFIG)"; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config"; cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || { echo "$$config: no exit code 0 on record"; status=1; }; \
	done; exit $$status

test: pytest layout signoff

clean:
	rm -rf build
