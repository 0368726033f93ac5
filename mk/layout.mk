# Layout of the first integrator

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: build/layout/integrator1.gds

build/layout/integrator1.gds: layout/integrator1.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl < /dev/null

# Picture for the documentation
layout-png: build/layout/integrator1.gds
	klayout -zz -r layout/integrator1_png.py
