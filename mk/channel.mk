# Runs outside CI: crossings of the ranges and the converter with mismatch

CROSSINGS := ff_hot_low_supply,ss_cold_low_rc,ss_hot_low_rc,ff_hot_high_rc
CROSSING_BENCHES := ota_saturation integrator1_loop integrator2_loop residue_loop residue comparator bias switch integrator2_settling

.PHONY: crossings converter-mismatch overload-burst

# Run each block's shortest bench at the crossings, both bias modes
crossings: build
	signoff sim mk/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --at lowpower=0,1 --out build/signoff/crossings

# Run the converter at tt with the kit's mismatch at three fixed seeds
converter-mismatch: build
	signoff sim mk/mismatch.toml converter --corner tt --out build/signoff/mismatch

# Drive the channel with 1.2 of full scale for 100 clocks, then a -6 dBFS tone, and
# count the clocks until the loop converts again (slow corner, cold)
overload-burst: build
	signoff sim $(CONFIG) converter_overload --corner ss_cold --at lowpower=0 --out build/signoff/overload
