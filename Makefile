# ----------------------------------------------------------------------------
# Makefile  characterisation flow, tests and sign-off
# ----------------------------------------------------------------------------
BUILD   ?= build
CMAKE   ?= $(BUILD)/cmake
OGIVE   := $(CMAKE)/ogive
KITS    := sky130hd ihp-sg13g2
CORNERS := fresh age1y age10y
JOBS    ?= $(shell nproc)

.PHONY: all sample tool unit signoff checks check bench two-stage pin-capacitance three-state-load clean $(KITS:%=sample-%) $(KITS:%=all-%) \
        $(KITS:%=checks-%) paths $(KITS:%=paths-%)

# ----------------------------------------------------------------------------
# tool
# ----------------------------------------------------------------------------
tool:
	cmake -S . -B $(CMAKE) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE) -j $(JOBS)

unit: tool
	cd $(CMAKE) && ctest --output-on-failure -j $(JOBS)

# ----------------------------------------------------------------------------
# libraries
# ----------------------------------------------------------------------------
# The CI sample and the full cell list are named in kits/KIT/kit.toml. Both
# kits share one job server, so run these targets with -j.
sample: $(KITS:%=sample-%)
all: $(KITS:%=all-%)

$(KITS:%=sample-%): sample-%: tool
	$(MAKE) -f flow.mk KIT=$* SET=--sample CORNERS="$(CORNERS)" OGIVE=$(OGIVE) BUILD=$(BUILD)

$(KITS:%=all-%): all-%: tool
	$(MAKE) -f flow.mk KIT=$* SET= CORNERS="$(CORNERS)" OGIVE=$(OGIVE) BUILD=$(BUILD)

# ----------------------------------------------------------------------------
# own checks
# ----------------------------------------------------------------------------
# Every miss fails, after the worst item of each kit and corner is printed.
checks: $(KITS:%=checks-%) $(KITS:%=paths-%)
	@status=0; for kit in $(KITS); do \
	  cells=$$($(OGIVE) cells --kit kits/$$kit/kit.toml --sample) || exit 1; \
	  registers=$$($(OGIVE) cells --kit kits/$$kit/kit.toml --sample --registers) || exit 1; \
	  for corner in $(CORNERS); do \
	    files="$(BUILD)/$$kit/checks/ccs_vectors_$$corner.csv"; \
	    for cell in $$cells; do \
	      files="$$files $(BUILD)/$$kit/checks/ccs_points_$${corner}_$$cell.csv"; \
	      files="$$files $(BUILD)/$$kit/$$corner/cells/$$cell.centres.csv"; \
	      files="$$files $(BUILD)/$$kit/checks/power_$${corner}_$$cell.csv"; \
	    done; \
	    for cell in $$registers; do \
	      files="$$files $(BUILD)/$$kit/checks/constraints_$${corner}_$$cell.csv"; \
	    done; \
	    echo "== $$kit $$corner"; \
	    $(OGIVE) check-summary --kit kits/$$kit/kit.toml --corner $$corner --pending signoff/pending \
	      --files "$$files" || status=1; \
	  done; \
	done; \
	echo "== OpenSTA CCS delay calculation on sta/ccs_net.v, sky130hd fresh"; \
	OGIVE_LIB=$(BUILD)/sky130hd/fresh/$$($(OGIVE) libname --kit kits/sky130hd/kit.toml)__fresh.lib \
	  sta -no_init -no_splash -exit sta/ccs_dcalc.tcl > $(BUILD)/sky130hd/checks/ccs_dcalc.log 2>&1 \
	  || status=1; \
	sed -n '/^==== .* to receiver/,$$p' $(BUILD)/sky130hd/checks/ccs_dcalc.log; \
	for kit in $(KITS); do \
	  echo "== timed path of $$kit"; \
	  cat $(BUILD)/$$kit/paths/check.log; \
	  [ "$$(cat $(BUILD)/$$kit/paths/status 2>/dev/null)" = 0 ] || \
	    { echo "the timed path check of $$kit failed"; status=1; }; \
	done; \
	exit $$status

$(KITS:%=checks-%): checks-%: sample-%
	-$(MAKE) -k -f flow.mk KIT=$* SET=--sample CORNERS="$(CORNERS)" OGIVE=$(OGIVE) BUILD=$(BUILD) checks

# Timed path of each kit's design in sta/paths, OpenSTA with both delay
# calculators against ngspice at every corner; the arrival bound is a gate.
paths: $(KITS:%=paths-%)
	@for kit in $(KITS); do cat $(BUILD)/$$kit/paths/check.log; \
	  [ "$$(cat $(BUILD)/$$kit/paths/status 2>/dev/null)" = 0 ] || exit 1; done

$(KITS:%=paths-%): paths-%: sample-%
	@mkdir -p $(BUILD)/$*/paths
	@rm -f $(BUILD)/$*/paths/status
	-@$(OGIVE) path-check --kit kits/$*/kit.toml --build $(BUILD) --setup sta/paths/$*.toml \
	  --reports $(BUILD)/$*/paths --out $(BUILD)/$*/paths/paths.md > $(BUILD)/$*/paths/check.log 2>&1; \
	  echo $$? > $(BUILD)/$*/paths/status

# Driving-stage delay of inv_1 into each kit's largest sample cell, OpenSTA
# against ngspice at every corner. A measurement, not a check.
two-stage: sample
	bash sta/two_stage.sh $(BUILD) $(BUILD)/two_stage.md

# Timed paths under each definition of rise_capacitance and fall_capacitance,
# and the cost of the three-state pin's driver-off capacitance on them.
# Measurements, not checks.
pin-capacitance: sample
	bash sta/pin_capacitance.sh $(BUILD) $(BUILD)/pin_capacitance.md

three-state-load: sample
	bash sta/three_state_load.sh $(BUILD) $(BUILD)/three_state_load.md

# ----------------------------------------------------------------------------
# sign-off
# ----------------------------------------------------------------------------
signoff: sample
	signoff run signoff/sky130hd_sample.toml
	signoff run signoff/ihp-sg13g2_sample.toml

# ----------------------------------------------------------------------------
# benchmark
# ----------------------------------------------------------------------------
# The sample flow from an empty cache in a folder of its own. Times are read
# from the ngspice processes, so the table is a measurement and never a test.
BENCH := $(BUILD)/bench

bench: tool
	rm -rf $(BENCH)
	@t0=$$(date +%s); \
	$(MAKE) --no-print-directory BUILD=$(BENCH) CMAKE=$(CMAKE) -j $(JOBS) sample > $(BENCH).log 2>&1 || \
	  { tail -n 30 $(BENCH).log; exit 1; }; \
	wall=$$(( $$(date +%s) - t0 )); \
	for kit in $(KITS); do \
	  $(OGIVE) bench --kit kits/$$kit/kit.toml --build $(BENCH) --out $(BENCH)/$$kit.md || exit 1; \
	done; \
	{ echo "# Sample flow benchmark"; echo; \
	  echo "Commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes'),"\
	       "$$(nproc) cores, $$(free -g | awk '/^Mem:/ {print $$2}') GiB, make -j $(JOBS)."\
	       "The sample stage took $$wall s of wall time."; \
	  for kit in $(KITS); do echo; cat $(BENCH)/$$kit.md; done; } > $(BUILD)/bench.md
	@cat $(BUILD)/bench.md

# ----------------------------------------------------------------------------
# test command
# ----------------------------------------------------------------------------
timed = t0=$$(date +%s); $(2) || exit 1; echo "== stage $(1): $$(( $$(date +%s) - t0 )) s"

check:
	@$(call timed,unit tests,$(MAKE) --no-print-directory unit)
	@$(call timed,sample flow,$(MAKE) --no-print-directory -j $(JOBS) sample)
	@$(call timed,own checks,$(MAKE) --no-print-directory -j $(JOBS) checks)
	@$(call timed,signoff,$(MAKE) --no-print-directory signoff)

clean:
	rm -rf $(BUILD)
