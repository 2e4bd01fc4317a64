# ------------------------------------------------------------------------------
# Makefile    frisk-ring benches, tests and sign-off
# ------------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/frisk_ring.toml
BENCHES := sensitivity sensitivity_codes linearity cmfb startup bias pushing \
           current trim trim_ends whole trimmed

.PHONY: help whole test measure-test signoff typical slow fast pending readme clean

help:
	@echo "make whole         the whole block at tt, printing its beat"
	@echo "make extract       the drawn core, extracted, for the benches"
	@echo "make test          measurement tests, then signoff run on every configuration"
	@echo "make typical       every bench at tt (slow: ss_cold, fast: ff_hot), no mismatch"
	@echo "make pending       the open items"
	@echo "make readme RUN=.. the README's results table from the last sign-off run"

# main job
whole: extract
	signoff sim $(CONFIG) whole --corner tt

# tests
test: measure-test signoff

measure-test:
	tclsh tests/all.tcl

signoff: extract
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# corner families, one bench at a time
typical slow fast: extract
	@corner=$$(case $@ in typical) echo tt ;; slow) echo ss_cold ;; fast) echo ff_hot ;; esac); \
	for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	done

# results table of the README from the last sign-off run
readme:
	tclsh tools/readme_table.tcl build/signoff/frisk_ring/spec/values.csv "$(RUN)"

clean:
	rm -rf build

# drawn core, and its picture for the documents
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png extract

layout:
	$(MAGIC) layout/frisk_core.tcl < /dev/null

# the benches simulate the extracted core with its fingers merged
extract: layout
	signoff extract signoff/frisk_core.toml frisk_core -D merged=
	cp build/extracted/frisk_core.spice build/layout/frisk_core_magic.spice
	tclsh tools/merge_fingers.tcl build/layout/frisk_core_magic.spice build/layout/frisk_core_merged.spice

layout-png: layout
	$(MAGIC) layout/frisk_core_png.tcl < /dev/null
