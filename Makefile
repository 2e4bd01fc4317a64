# ------------------------------------------------------------------------------
# Makefile    frisk-ring benches, tests and sign-off
# ------------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/frisk_ring.toml
BENCHES := sensitivity sensitivity_codes linearity cmfb startup bias pushing \
           current disabled trim trim_ends whole trimmed

.PHONY: help whole flow logic test measure-test signoff typical slow fast pending readme \
        clean model model-params plots

help:
	@echo "make whole         the whole block at tt, printing its beat"
	@echo "make extract       the drawn core, extracted, for the benches"
	@echo "make flow          the calibration logic through the stock flow, with its figures"
	@echo "make logic         the calibration logic's testbenches in Icarus"
	@echo "make test          measurement tests, then signoff run on every configuration"
	@echo "make typical       every bench at tt (slow: ss_cold, fast: ff_hot), no mismatch"
	@echo "make pending       the open items"
	@echo "make model         the model bench at tt, printing its agreement and calibrated beats"
	@echo "make model-params  the model's parameter sets of every corner, fitted again"
	@echo "make plots         the datasheet's model curves in doc/, with build/plots/summary.txt"
	@echo "make readme RUN=.. the README's results table from the last sign-off run"
	@echo "make -j3 crossings       each block's shortest bench at the six crossings"
	@echo "make -j3 cmfb-step       50 mV step on each CMFB input, tt, ss_cold, ff_hot"
	@echo "make -j3 kick-disabled   startup with and without the start kick"
	@echo "make -j3 linearity-half  linearity sweep at half the time step, and at the CI step"
	@echo "make -j2 noise           ring jitter estimated from .noise, tt, ss_cold, ff_hot"
	@echo "make -j2 mim-overlap     trim ends at ss_cold and ff_hot with the MIM plate overlap kept"
	@echo "make -j3 release         trim plate release and the MSB's return, tt, ss_cold, ff_hot"
	@echo "make floating-plates     the first version's floating plates at tt, from 0 V and pumped"
	@echo "make -j2 bias-ready      bias ready at every process, temperature and supply, into doc/"
	@echo "make -j2 cosim           the calibration logic on the whole block, tt and ff_hot, in doc/cosim.md"

# main job
whole: extract
	signoff sim $(CONFIG) whole --corner tt

# calibration logic, RTL to routed layout
flow:
	tclsh tools/flow.tcl

# calibration logic
logic:
	tclsh tools/logic_bench.tcl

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

# model fit and calibration at tt
model: extract
	signoff sim $(CONFIG) model --corner tt

# The logic bench and the datasheet read the committed parameter sets, so
# they are fitted again only by this target and committed with its output.
model-params: extract
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out build/model
	tclsh tools/model_params.tcl build/model model/frisk_ring_params.svh

# datasheet curves from the committed parameter sets
# the transistor points of the temperature curves come from a sign-off run
PLOT_RUN ?= build/signoff/frisk_ring

plots:
	tclsh tools/datasheet_plots.tcl $(PLOT_RUN)

# results table of the README from the last sign-off run
readme:
	tclsh tools/readme_table.tcl build/signoff/frisk_ring/spec/values.csv "$(RUN)" "$(NETLIST)"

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

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------

# One run a bench and corner, each with its own log and folder under
# build/records, so that make -j3 can run them side by side. A failed run
# keeps its log and the target fails after the others have finished.
RECORDS   := records/frisk_ring.toml
RECORDED  := build/records
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_hot_low_passives ff_cold_high_passives \
             ss_cold_low_passives ff_hot_high_passives
PUSHING   := ss_cold_high_supply ff_hot_low_supply
BLOCKS    := sensitivity cmfb startup gain bias trim_ends
SIGN_OFF  := tt ss_cold ff_hot
PVT       := $(foreach process,tt ss ff,$(foreach temp,cold room hot,\
                 $(foreach supply,low nominal high,pvt_$(process)_$(temp)_$(supply))))

PASSIVES  := ss_hot_low_passives ff_cold_high_passives ss_cold_low_passives ff_hot_high_passives

CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(BLOCKS),$(bench).$(corner))) \
                 $(foreach corner,$(PUSHING),pushing.$(corner)) \
                 $(foreach corner,$(PASSIVES),trim.$(corner))
STEP_RUNS     := $(foreach corner,$(SIGN_OFF),cmfb_step.$(corner))
KICK_RUNS     := startup.tt startup.ss_cold
LINEAR_RUNS   := $(foreach corner,$(SIGN_OFF),linearity_half.$(corner) linearity.$(corner))
NOISE_RUNS    := $(foreach corner,$(SIGN_OFF),noise.$(corner))
OVERLAP_RUNS  := trim_ends.ss_cold trim_ends.ff_hot
RELEASE_RUNS  := $(foreach corner,$(SIGN_OFF),release.$(corner))
READY_RUNS    := $(foreach corner,$(PVT),bias_ready.$(corner))

.PHONY: crossings cmfb-step kick-disabled linearity-half noise mim-overlap floating-plates release bias-ready \
        cosim kick_disabled-copy mim_overlap-copy floating_plates-copy FORCE

crossings: $(CROSSING_RUNS:%=$(RECORDED)/%.log)
	@tclsh tools/records.tcl $^

cmfb-step: $(STEP_RUNS:%=$(RECORDED)/%.log)
	@tclsh tools/records.tcl $^
	tclsh tools/cmfb_step_png.tcl $(RECORDED)/cmfb_step.tt/spec/cmfb_step/tt doc/cmfb_step.png

kick-disabled: $(KICK_RUNS:%=$(RECORDED)/%.log) $(KICK_RUNS:%=$(RECORDED)/kick_disabled/%.log)
	@tclsh tools/records.tcl $^

linearity-half: $(LINEAR_RUNS:%=$(RECORDED)/%.log)
	@tclsh tools/records.tcl $^

noise: $(NOISE_RUNS:%=$(RECORDED)/%.log)
	@tclsh tools/records.tcl $^

mim-overlap: $(OVERLAP_RUNS:%=$(RECORDED)/mim_overlap/%.log)
	@tclsh tools/records.tcl $^

floating-plates: $(RECORDED)/floating_plates/floating.tt.log
	@tclsh tools/records.tcl $^

release: $(RELEASE_RUNS:%=$(RECORDED)/%.log)
	@tclsh tools/records.tcl $^

# The record is written from the runs' own ngspice logs, failures included.
bias-ready: $(READY_RUNS:%=$(RECORDED)/%.log)
	tclsh tools/bias_ready_record.tcl doc/bias_ready.md $^

# bench.corner, on the project
$(RECORDED)/%.log: FORCE | extract
	@mkdir -p $(@D)
	@echo "signoff sim $(RECORDS) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0"
	@{ echo "command: signoff sim $(RECORDS) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0"; \
	   echo "commit: $$(git rev-parse --short HEAD)"; \
	   /usr/bin/time -f "cpu_s: %U user %S system" \
	   signoff sim $(RECORDS) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 \
	       --out $(RECORDED)/$* 2>&1; echo "exit: $$?"; } > $@.part 2>&1; mv $@.part $@

# The logic in Icarus through d_cosim on the whole block, at tt with 2.5 kOhm
# and at ff_hot with 2.25 kOhm, beside the model's search at the same points.
# The wrapper is compiled first, so that frisk_cal, which has no timescale,
# takes the wrapper's.
COSIM_IMAGE     := build/cosim/frisk_cal_cosim.vvp
COSIM_CORNERS   := tt ff_hot
COSIM_RS_tt     := 2500
COSIM_RS_ff_hot := 2250

cosim: $(COSIM_CORNERS:%=$(RECORDED)/cosim/%.log)
	tclsh tools/cosim_record.tcl doc/cosim.md $^

$(COSIM_IMAGE): benches/frisk_cal_cosim.sv rtl/frisk_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s frisk_cal_cosim -o $@ $^

$(RECORDED)/cosim/%.log: FORCE $(COSIM_IMAGE) | extract
	@mkdir -p $(@D)
	@echo "signoff sim $(RECORDS) cosim --corner $* --samples 0 --at rs=$(COSIM_RS_$*)"
	@{ echo "command: signoff sim $(RECORDS) cosim --corner $* --samples 0 --at rs=$(COSIM_RS_$*)"; \
	   echo "commit: $$(git rev-parse --short HEAD)"; \
	   /usr/bin/time -f "cpu_s: %U user %S system" \
	   signoff sim $(RECORDS) cosim --corner $* --samples 0 --at rs=$(COSIM_RS_$*) \
	       --out $(RECORDED)/cosim/$* 2>&1; echo "exit: $$?"; } > $@.part 2>&1; mv $@.part $@

# bench.corner, on a scratch copy under build/ that the named rule makes. Each
# copy is never committed.
define copy_run
$(RECORDED)/$(1)/%.log: FORCE | $(1)-copy
	@mkdir -p $$(@D)
	@echo "signoff sim $(RECORDS) $$(basename $$*) --corner $$(subst .,,$$(suffix $$*)) --samples 0, in build/$(1)"
	@{ echo "command: cd build/$(1) && signoff sim $(RECORDS) $$(basename $$*) --corner $$(subst .,,$$(suffix $$*)) --samples 0"; \
	   echo "commit: $$$$(git rev-parse --short HEAD)"; \
	   (cd build/$(1) && /usr/bin/time -f "cpu_s: %U user %S system" \
	   signoff sim $(RECORDS) $$(basename $$*) --corner $$(subst .,,$$(suffix $$*)) --samples 0 \
	       --out $(CURDIR)/$(RECORDED)/$(1)/$$* 2>&1); echo "exit: $$$$?"; } > $$@.part 2>&1; mv $$@.part $$@
endef
$(foreach copy,kick_disabled mim_overlap floating_plates,$(eval $(call copy_run,$(copy))))

# the project's sources and the drawn core, for a copy to change
define fresh_copy
	rm -rf build/$(1)
	mkdir -p build/$(1)/build/layout
	cp -r cells benches tools records build/$(1)/
	cp build/layout/frisk_core.gds build/layout/frisk_core_merged.spice build/$(1)/build/layout/
endef

# Both kick switches get the gate drive of their dummies, in the schematic and
# in the extracted core that the benches simulate. A core whose kick lines
# have changed stops the target.
KICK_OFF := -e 's/^\(x\S* r2n\) kick vss vss \(sky130_fd_pr__nfet_01v8 \)/\1 vss vss vss \2/I' \
            -e 's/^\(x\S* r2p\) kickb vdd vdd \(sky130_fd_pr__pfet_01v8 \)/\1 vdd vdd vdd \2/I'

kick_disabled-copy: extract
	$(call fresh_copy,kick_disabled)
	for netlist in cells/frisk_core.spice build/layout/frisk_core_merged.spice; do \
	    sed -i $(KICK_OFF) build/kick_disabled/$$netlist || exit 1; \
	    test $$(grep -ci ' r2n kick vss vss \| r2p kickb vdd vdd ' build/kick_disabled/$$netlist) = 0 || exit 1; \
	    test $$(grep -ci '^x\S* r2n vss vss vss sky130_fd_pr__nfet_01v8 \|^x\S* r2p vdd vdd vdd sky130_fd_pr__pfet_01v8 ' build/kick_disabled/$$netlist) = 2 || exit 1; \
	done

# The copy simulates the merged core as Magic extracts it, with the overlap
# under each MIM's top plate counted a second time beside the device.
mim_overlap-copy: extract
	$(call fresh_copy,mim_overlap)
	tclsh tools/merge_fingers.tcl -keep-overlap build/layout/frisk_core_magic.spice \
	    build/mim_overlap/build/layout/frisk_core_merged.spice

# The plate keepers are taken out, so switched-out plates float as in the
# first version. An array whose keeper lines have changed stops the target.
floating_plates-copy: extract
	$(call fresh_copy,floating_plates)
	sed -i '/^xk[0-5] vdd hold[0-5] b[0-5] vss /d' build/floating_plates/cells/frisk_trim.spice
	test $$(grep -c '^xk' build/floating_plates/cells/frisk_trim.spice) = 0
	test $$(grep -c '^xk' cells/frisk_trim.spice) = 6

FORCE:
