CONFIG := signoff/okemod.toml
SIGNOFF := signoff
BUILD := build

.PHONY: all unit test signoff sine lock clean

all: sine

unit:
	tclsh tests/unit.tcl

lock:
	$(SIGNOFF) lock

# the whole sign-off, every configuration in signoff/
signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff

# transistor-level sine at tt, its SNDR and spectrum
sine:
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	tclsh scripts/plot_spectrum.tcl $(BUILD)/signoff/okemod.sim.sine/spec/sine/tt/spectrum.txt $(BUILD)/sine_spectrum.png \
		"transistor-level schematic, signoff sim $(CONFIG) sine --corner tt"

clean:
	rm -rf $(BUILD)
