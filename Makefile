# Variable-gain IF amplifier: benches, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/vga.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := power sweep range linearity ac mismatch tone ramp cmfb servo startup headroom

.PHONY: all tone test tcl-test signoff $(BENCHES)

# the main job: a 5 MHz tone through the channel with the range toggled
all: tone

$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

tcl-test:
	tclsh tests/run.tcl

signoff:
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: tcl-test signoff
