# ----------------------------------------------------------------------------
# Makefile  characterisation flow, tests and sign-off
# ----------------------------------------------------------------------------
BUILD   ?= build
CMAKE   ?= $(BUILD)/cmake
OGIVE   := $(CMAKE)/ogive
KITS    := sky130hd ihp-sg13g2
CORNERS := fresh age1y age10y
JOBS    ?= $(shell nproc)

.PHONY: all sample tool unit signoff check clean $(KITS:%=sample-%) $(KITS:%=all-%)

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
# sign-off
# ----------------------------------------------------------------------------
signoff: sample
	signoff run signoff/sky130hd_sample.toml
	signoff run signoff/ihp-sg13g2_sample.toml

# ----------------------------------------------------------------------------
# test command
# ----------------------------------------------------------------------------
timed = t0=$$(date +%s); $(2) || exit 1; echo "== stage $(1): $$(( $$(date +%s) - t0 )) s"

check:
	@$(call timed,unit tests,$(MAKE) --no-print-directory unit)
	@$(call timed,sample flow,$(MAKE) --no-print-directory -j $(JOBS) sample)
	@$(call timed,signoff,$(MAKE) --no-print-directory signoff)

clean:
	rm -rf $(BUILD)
