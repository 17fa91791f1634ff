MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := tusk_bias tusk_channel
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_PNG := $(LAYOUT_CELLS:%=doc/%_layout.png)
PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

# Magic goes on after a Tcl error and leaves an old GDS, so the GDS is removed
# first and the log is searched.
build/gds/%.gds: layout/%.tcl layout/draw.tcl $(MAGIC_RC)
	@mkdir -p build/gds build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1
	@if grep -q "^Error" build/layout/$*.log || [ ! -s $@ ]; then grep -m5 "^Error" build/layout/$*.log; rm -f $@; exit 1; fi

layout-png: $(LAYOUT_PNG)

doc/%_layout.png: build/gds/%.gds scripts/render_layout.py
	$(PYTHON_EXE) scripts/render_layout.py $< $@
