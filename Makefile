CONFIG := signoff/okemod.toml
SIGNOFF := signoff
BUILD := build
PDK_ROOT ?= /opt/pdk
KIT := $(abspath $(BUILD)/kit)

.PHONY: all unit test signoff kit sine lock clean

all: sine

unit:
	tclsh tests/unit.tcl

lock:
	$(SIGNOFF) lock

# the whole sign-off, every configuration in signoff/, on the kit as installed
signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff

# stand-in kit: the kit's own PSP source with Newton limiting, for whole-modulator runs only
kit: $(BUILD)/kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi

$(BUILD)/kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi: kit/psp103_limit.patch scripts/kit.tcl
	tclsh scripts/kit.tcl $(PDK_ROOT) kit/psp103_limit.patch $(BUILD)

# transistor-level sine at tt on the stand-in kit, its SNDR and spectrum
sine: kit
	PDK_ROOT=$(KIT) $(SIGNOFF) sim $(CONFIG) sine --corner tt --out $(BUILD)/sine
	tclsh scripts/plot_spectrum.tcl $(BUILD)/sine/spec/sine/tt/spectrum.txt $(BUILD)/sine/spec/sine/tt/post.log \
		$(BUILD)/sine_spectrum.png \
		"Okemod transistor-level schematic on the stand-in kit, tt corner\\n$(SIGNOFF) sim $(CONFIG) sine --corner tt (make sine)"
	@grep -E '^(sndr_db|sndr_applied_db|decision_errors|bs_errors|x1_hold_mv) =' $(BUILD)/sine/spec/sine/tt/post.log

clean:
	rm -rf $(BUILD)
