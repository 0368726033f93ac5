# ovadsm build and runs

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/ovadsm.toml
CORNER ?= tt
PYTHON ?= python3

RTL := rtl/ovadsm_logic.sv rtl/ovadsm_logic_cosim.sv

.PHONY: all build cosim netlists converter converter-ramp clear-release test signoff clean
.NOTPARALLEL:

all: build

# Everything that a simulation of the channel needs
build: netlists layout cosim

netlists: $(NETLISTS)

# Compile the logic for ngspice's d_cosim with Verilator. Icarus under d_cosim stops
# advancing once more than a few of the 40 outputs change at one time, so it is not used
# here. vlnggen names the library after an argument that it finds empty, hence the move.
cosim: build/cosim/ovadsm_logic.so

build/cosim/ovadsm_logic.so: $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module ovadsm_logic_cosim $(abspath $(RTL)) > vlnggen.log 2>&1 || { tail -n 20 vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# Netlist one cell at a time, because xschem runs started in the same second can fail.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice.raw $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice.raw > $@
	@rm -f build/xschem/$*.spice.raw
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# Run one bench at one corner, for example make bench-comparator CORNER=ss_cold
bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

converter: build
	signoff sim $(CONFIG) converter --corner tt

# Run the channel on its ramp across every coarse threshold
converter-ramp: build
	signoff sim $(CONFIG) converter_ramp --corner $(CORNER)

# Release the channel from a clear with a DC input at +0.75 and -0.75 of full scale
clear-release: build
	signoff sim $(CONFIG) converter_clear --corner $(CORNER) --at level=0.75,-0.75

test:
	tclsh tests/run.tcl
	$(PYTHON) -m pytest -v tests/test_sndr.py

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/integrator1.toml

clean:
	rm -rf build

# Targets of single blocks: layout, mismatch runs and others
-include mk/*.mk
