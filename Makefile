SIGNOFF ?= signoff
CONFIG := signoff/modulator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim startup cmfb mix2-block pytest signoff test clean

all: test

# Single runs at the typical corner, figures printed
sim:
	$(SIGNOFF) sim $(CONFIG) tx --corner tt --samples 0

startup:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

cmfb:
	$(SIGNOFF) sim $(CONFIG) cmfb --corner tt

mix2-block:
	$(SIGNOFF) sim $(CONFIG) mix2_block --corner tt

# Measurement code, then the whole sign-off of every configuration
pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
