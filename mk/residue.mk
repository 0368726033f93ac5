# Residue amplifier runs

JOBS ?= 2

.PHONY: residue-mismatch

# Thirty fixed-seed mismatch samples of the residue bench at tt, two simulations at a time
residue-mismatch: netlists
	signoff sim -j $(JOBS) $(CONFIG) residue --corner tt --samples 30
