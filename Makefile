# Variable-gain IF amplifier: benches, tests and sign-off

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/vga.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := power sweep range linearity ac mismatch tone ramp cmfb servo startup polarity reference
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all tone test tcl-test signoff layout picture wells crossings headroom $(BENCHES)

# the main job: a 5 MHz tone through the channel with the range toggled
all: tone

$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# The headroom bench reads device thresholds inside the core, which only the schematic names.
headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --corner $(CORNER) --schematic

tcl-test:
	tclsh tests/run.tcl

# The model bench fits the model at CORNER and compares it with the channel; its run
# folder keeps vga_model.par and model_gain.dat.
.PHONY: model
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# the drawn core, always redrawn so that a stale GDS is never signed off
layout:
	@mkdir -p build/gds
	rm -f build/gds/vga_core.gds
	$(MAGIC) layout/vga_core.tcl < /dev/null > build/vga_core.magic.log 2>&1 || { tail -20 build/vga_core.magic.log; exit 1; }
	@test -s build/gds/vga_core.gds || { grep -i error build/vga_core.magic.log; echo "layout/vga_core.tcl wrote no GDS"; exit 1; }

picture: layout
	$(PYTHON_EXE) doc/vga_core_picture.py build/gds/vga_core.gds doc/vga_core.png

# bandwidth with the kit's pocket junction capacitance added to the extracted core, outside CI
wells: layout
	$(SIGNOFF) sim $(CONFIG) ac --corner $(CORNER) --out build/wells/$(CORNER)
	tclsh tcl/wells.tcl build/wells/$(CORNER)/spec/ac/$(CORNER)

# short benches at the corners that the ranges allow beyond the sign-off's, outside CI;
# the printout is kept in doc/crossings.txt
CROSSINGS := ff_cold_low,ff_hot_low,ss_cold_high,ss_hot_high,ff_res_high,ss_res_low
crossings: layout
	set -o pipefail; { $(SIGNOFF) sim benches/crossings.toml tone linearity ac cmfb servo startup sweep reference \
		--corner $(CROSSINGS) --samples 0 --out build/crossings && \
		$(SIGNOFF) sim benches/crossings.toml headroom --corner $(CROSSINGS) --schematic --out build/crossings_headroom; } \
		2>&1 | tee doc/crossings.txt

signoff: layout
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: tcl-test signoff
