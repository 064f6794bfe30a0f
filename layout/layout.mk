# Drawn leaves: one Magic Tcl script each, GDS into build/layout

LAYOUT_SCRIPTS := $(sort $(wildcard layout/fogtick_*.tcl))
LAYOUT_GDS     := $(LAYOUT_SCRIPTS:layout/%.tcl=build/layout/%.gds)
MAGIC          ?= magic
MAGIC_RC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(LAYOUT_GDS)

# Magic runs from the project root so that the script's paths are relative to it.
build/layout/%.gds: layout/%.tcl layout/layout.mk
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.log; false; }
