# ----------------------------------------------------------------------------
# flow.mk  one kit: netlists, arcs, cell fragments, merged libraries
# ----------------------------------------------------------------------------
KITFILE := kits/$(KIT)/kit.toml
CELLS   := $(shell $(OGIVE) cells --kit $(KITFILE) $(SET))
LIBNAME := $(shell $(OGIVE) libname --kit $(KITFILE))
ifeq ($(strip $(CELLS)),)
$(error no cells for kit $(KIT))
endif
ifeq ($(strip $(LIBNAME)),)
$(error no library name for kit $(KIT))
endif

KITDIR  := $(BUILD)/$(KIT)
DECKS   := $(wildcard decks/*.sp)

define corner_rules
$(KITDIR)/$(1)/$(LIBNAME)__$(1).lib: $(KITDIR)/$(1)/parts/header.lib $(CELLS:%=$(KITDIR)/$(1)/cells/%.lib)
	{ cat $(KITDIR)/$(1)/parts/header.lib; \
	  cat $(CELLS:%=$(KITDIR)/$(1)/cells/%.tmpl) | sort -u; \
	  cat $(CELLS:%=$(KITDIR)/$(1)/cells/%.lib); \
	  echo "}"; } > $$@.tmp && mv $$@.tmp $$@

$(KITDIR)/$(1)/parts/header.lib: $(KITFILE) $(OGIVE)
	$(OGIVE) header --kit $(KITFILE) --corner $(1) --out $$@

$(KITDIR)/$(1)/netlist/%.sp: $(KITFILE) $(OGIVE)
	$(OGIVE) shift --kit $(KITFILE) --corner $(1) --cell $$* --out $$@

$(KITDIR)/$(1)/cells/%.lib: $(KITDIR)/arcs/%.toml $(KITDIR)/$(1)/netlist/%.sp $(DECKS) $(OGIVE)
	$(OGIVE) char --kit $(KITFILE) --corner $(1) --cell $$* --arcs $(KITDIR)/arcs/$$*.toml \
	  --netlist $(KITDIR)/$(1)/netlist/$$*.sp --out $$@ --templates $(KITDIR)/$(1)/cells/$$*.tmpl

$(KITDIR)/$(1)/cells/%.tmpl: $(KITDIR)/$(1)/cells/%.lib ;
endef

$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

$(KITDIR)/arcs/%.toml: $(KITDIR)/fresh/netlist/%.sp $(DECKS) $(OGIVE)
	$(OGIVE) arcs --kit $(KITFILE) --cell $* --netlist $< --out $@

.DEFAULT_GOAL := libraries
.PHONY: libraries
libraries: $(foreach corner,$(CORNERS),$(KITDIR)/$(corner)/$(LIBNAME)__$(corner).lib)
.SECONDARY:
