CONFIG := signoff/okemod.toml
SIGNOFF := signoff
BUILD := build
PDK_ROOT ?= /opt/pdk
KIT := $(abspath $(BUILD)/kit)

.PHONY: all unit test signoff pending kit sine lock clean modulator modulator-full layout drc-magic layout-png flow logic datasheet-plots

all: sine

unit:
	tclsh tests/unit.tcl

lock:
	$(SIGNOFF) lock

# drawn first integrator: the two leaves, then the parent that abuts them
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout

layout: $(LAYOUT)/int1.gds

$(LAYOUT)/ota1.gds: layout/ota1.tcl
	$(MAGIC) layout/ota1.tcl

$(LAYOUT)/int1sc.gds: layout/int1sc.tcl
	$(MAGIC) layout/int1sc.tcl

$(LAYOUT)/int1.gds: layout/int1.tcl $(LAYOUT)/ota1.gds $(LAYOUT)/int1sc.gds
	$(MAGIC) layout/int1.tcl

# magic's own full rule deck on int1, any error fails
drc-magic: layout
	@$(MAGIC) layout/drc.tcl > $(LAYOUT)/drc.log 2>&1 || { cat $(LAYOUT)/drc.log; exit 1; }
	@grep -q '^magic drc errors: 0$$' $(LAYOUT)/drc.log || { cat $(LAYOUT)/drc.log; exit 1; }
	@grep '^magic drc errors' $(LAYOUT)/drc.log

layout-png: layout
	tclsh scripts/plot_layout.tcl $(LAYOUT)/int1.mag doc/int1_layout.png \
		"Okemod first integrator int1 (int1sc left, ota1 right), drawn layout\\nmake layout (layout/int1.tcl)"

# the whole sign-off, every configuration in signoff/, on the kit as installed
signoff: layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the official run beside the whole-modulator rows on the stand-in kit
# The official run is much shorter than the stand-in runs and shares the cores
# with them, so they start together. The stand-in log is printed when both end.
test: unit drc-magic kit
	@status=0; \
	$(MAKE) --no-print-directory modulator > $(BUILD)/modulator.log 2>&1 & modulator=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$modulator || status=1; \
	cat $(BUILD)/modulator.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# stand-in kit: the kit's own PSP source with Newton limiting, for whole-modulator runs only
kit: $(BUILD)/kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi

$(BUILD)/kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi: kit/psp103_limit.patch scripts/kit.tcl
	tclsh scripts/kit.tcl $(PDK_ROOT) kit/psp103_limit.patch $(BUILD)

# trim-search logic in Icarus, each bench in its own out folder
logic:
	$(SIGNOFF) sim $(CONFIG) logic_reset --out $(BUILD)/logic/reset
	$(SIGNOFF) sim $(CONFIG) logic_bench --out $(BUILD)/logic/bench

# trim-search logic through the stock OpenROAD flow, slack at both library corners
flow:
	tclsh scripts/flow.tcl

# datasheet plots, each from its own recorded run on the kit as installed
DATASHEET := $(BUILD)/datasheet

datasheet-plots:
	-$(SIGNOFF) sim $(CONFIG) model_sndr --out $(DATASHEET)/model_sndr
	tclsh scripts/plot_sndr.tcl $(DATASHEET)/model_sndr/spec/model_sndr doc/model_sndr.png \
		"Okemod real-number model, parameters from block simulations (ota1 and int1sc extracted)\n$(SIGNOFF) sim $(CONFIG) model_sndr, corners tt, slow_cold, fast_hot"
	-$(SIGNOFF) sim $(CONFIG) trim_search -j 4 --out $(DATASHEET)/trim_search
	tclsh scripts/plot_trim.tcl $(DATASHEET)/trim_search/spec/trim_search tt doc/trim_transfer.png \
		"Okemod trim transfer, ota1 and int1sc extracted, trim DAC schematic, tt\n$(SIGNOFF) sim $(CONFIG) trim_search, the tt samples of its three corners"

# transistor-level sine at tt on the stand-in kit, its SNDR and spectrum
sine: kit layout
	PDK_ROOT=$(KIT) $(SIGNOFF) sim $(CONFIG) sine --corner tt --out $(BUILD)/sine
	tclsh scripts/plot_spectrum.tcl $(BUILD)/sine/spec/sine/tt/spectrum.txt $(BUILD)/sine/spec/sine/tt/post.log \
		$(BUILD)/sine_spectrum.png \
		"Okemod on the stand-in kit, tt corner: ota1 and int1sc extracted from layout, other blocks schematic\\n$(SIGNOFF) sim $(CONFIG) sine --corner tt (make sine)"
	@grep -E '^(sndr_db|sndr_applied_db|decision_errors|bs_errors|x1_hold_mv) =' $(BUILD)/sine/spec/sine/tt/post.log

# whole-modulator rows on the stand-in kit, each run judged by its signoff sim verdicts
# run names are BENCH@CORNER or BENCH@CORNER@VIN
MODULATOR := $(BUILD)/modulator
DC_INPUTS := -0.9 -0.45 0.0 0.45 0.9
CORNERS := tt slow_cold fast_hot
MODULATOR_CI := $(foreach vin,$(DC_INPUTS),dc@tt@$(vin)) dc@slow_cold@0.45 dc@fast_hot@0.45 \
	offset@tt $(foreach corner,$(CORNERS),power@$(corner) trim_sign@$(corner))
MODULATOR_FULL := $(foreach corner,$(CORNERS),$(foreach vin,$(DC_INPUTS),dc@$(corner)@$(vin))) \
	$(foreach corner,$(CORNERS),offset@$(corner) power@$(corner) trim_sign@$(corner))
# offset runs its 20 samples on three cores of the eight
OFFSET_CORES := 3
JOBS ?= 8

modulator: kit layout
	@rm -rf $(MODULATOR)
	@$(MAKE) --no-print-directory -k -j $(JOBS) $(addprefix $(MODULATOR)/,$(addsuffix .ok,$(MODULATOR_CI)))
	@echo "make modulator: $(words $(MODULATOR_CI)) runs met"

modulator-full: kit layout
	@rm -rf $(MODULATOR)-full
	@$(MAKE) --no-print-directory -k -j $(JOBS) $(addprefix $(MODULATOR)-full/,$(addsuffix .ok,$(MODULATOR_FULL)))
	@echo "make modulator-full: $(words $(MODULATOR_FULL)) runs met"

$(MODULATOR)/%.ok:
	tclsh scripts/modulator.tcl $(KIT) $(basename $@) $(if $(filter offset@%,$*),$(OFFSET_CORES),1) $(subst @, ,$*)
	@touch $@

$(MODULATOR)-full/%.ok:
	tclsh scripts/modulator.tcl $(KIT) $(basename $@) $(if $(filter offset@%,$*),$(OFFSET_CORES),1) $(subst @, ,$*)
	@touch $@

clean:
	rm -rf $(BUILD)
