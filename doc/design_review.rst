Design review
=============

The plan was reviewed before design work, from the specification and the plan
alone. The review worked concrete cases through it by hand and with numpy, ran
no circuit simulation, and reported only faults that it could show. A second
review of the plan, also without simulation, added cases R1 to R4. The table
keeps each finding, its severity, the fix, and the test or run that covers it.
"Not run" means that the test does not exist yet, with the reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A PMOS input pair with its inputs at VCM has no headroom: at ss and
       -40 C its source would sit near 1.97 V on a 1.62 V supply, and it fails
       at tt too.
     - serious
     - OTA inputs at VCMI (0.30 to 0.37 V over the corners in the schematic
       bias bench, from a supply divider in the bias block), outputs at VCM, lvt PMOS input pairs, top-plate and reset
       switches near VCMI.
     - Each loop bench prints sat_margin_mv, the least Vds - Vdsat over the OTA
       devices in both phases with VCMI moved by -0.1 and +0.1 V, judged by
       the project's saturation rows at every corner (CI). In the schematic
       `signoff run` of commit 1be7b28 they pass at tt and ss_cold and fail at
       ss_hot and ff_hot, which stay open. The converter
       converts at ss_cold.
   * - DR2
     - Transmission gates that pass mid-rail levels are nearly off at ss and
       -40 C, so a 50 fF unit samples with a time constant near 100 ns.
     - serious
     - lvt gates sized for a time constant of at most 4 ns; the parked unit
       goes to VREFN; a bootstrapped NMOS gate where plain gates cannot reach it.
     - Switch bench (make bench-switch CORNER=ss_cold, schematic): 1.04 ns and an error
       of 6.5e-7 of the step at ss_cold, 0.28 ns at tt, so plain lvt gates
       are enough and no bootstrapped gate was needed.
   * - DR3
     - Integrating the same sample that is fed forward gives a signal transfer
       of 2 - z^-1, which breaks Y = X + (1 - z^-1)^2 E2.
     - serious
     - Feed-forward form with the first integrator taking U[n-1] - Y[n-1] and U
       added to V2 through an unswitched 100 fF capacitor.
     - The converter prints the peaks of V1 and V2. make model-dr3 checks
       Y - X - (1 - z^-1)^2 E2 clock by clock with the ideal parameters (largest
       deviation 4.5e-10), and make model-stf prints the signal transfer at
       0.1, 1, 2, 4 and 7.9 MHz (1.000, 1.014, 1.196, 2.486, 4.971), as the
       half-clock skew predicts (doc/model.rst). make model-twotone (f14ae06)
       adds a -12 dBFS adjacent tone to a -6 dBFS tone in the band: 67.16 dB
       with it at 1 MHz and 66.24 dB at 2 MHz, with V1 and V2 peaks of 0.31
       and 0.38 V; at 7.9 MHz the transfer of 5 overloads the loop (e2 14 LSB,
       51.07 dB), while -24 dBFS there keeps 67.30 dB, so the datasheet
       bounds an interferer there.
   * - DR4
     - The loop benches cannot find a real operating point, and the first
       integrator's feedback factor rises from 0.31 to 0.82 in P1.
     - serious
     - Loop benches around the real operating point, with 1 TOhm bench paths
       on capacitor-only nodes, both phases, the worse reported; OTA outputs
       and feedback nets on separate pins.
     - integrator1_loop, integrator2_loop and residue_loop at every corner in
       both bias modes (CI). The transient overshoot cross-check is not run yet.
   * - DR5
     - The coarse code is overwritten on the edge that would capture it.
     - serious
     - D1 registered at the rising edge of P2; the units and COARSE come from
       the registered code, FINE registered at P1.
     - The converter counts, at the end of every P2, the units at VREFP against
       the code on the pins and prints unit_count_errors, and with the logic in
       the loop through d_cosim it checks that the units are the run that
       starts where the previous one ended (rotation_errors), at every corner
       in both speeds (CI).
   * - DR6
     - The quantizer overloads above 13/16 of full scale, so full scale cannot
       be converted.
     - serious, accepted
     - Full scale stays the reference and the datasheet states the stable
       range; an overload detector clears the integrators.
     - make model-overload: a DC input of 13/16 never trips the detector, and
       after the 100-clock burst of 1.2 of full scale the model converts again
       within 18 clocks; the logic bench holds the same cases in RTL. The
       transistor run of the burst (make overload-burst) is not run yet.
   * - DR7
     - The 128-clock transistor runs and the rest of CI do not fit in time.
     - serious
     - Time step scaled with the clock period, only codes and supply currents
       saved, start from the operating point with RESET_N low for two clocks,
       a nine-step binary search for the comparator threshold, relative
       tolerance 2e-3, comparator searches from the nominal thresholds, loop
       benches without resets. Still open: a converter run costs 620 to 840 s
       of CPU on an idle core with the extracted first integrator, and a
       whole sign-off took about 15600 s on a70b89c.
     - The converter prints ngspice's rusage; the README records it for every
       corner and speed, and CI prints its wall time.
   * - DR8
     - The comparator offset budget sits at its limit, so the 30-sample row
       fails often.
     - serious
     - Design target of 6 mV or less.
     - comparator_offset row with 30 fixed-seed samples (CI). The 300-sample
       make target is not run yet.
   * - DR9
     - The second integrator cannot settle in 3 ns on 0.2 mW.
     - minor
     - V2 within 3 mV at the residue sampling edge and moving under 1 mV before
       the coarse flash fires, at ss_hot, on 0.30 mW.
     - integrator2_settling row, V2 within 3 mV at the residue sampling edge
       with the real flash as load, at every corner in both speeds (CI). The
       movement before the coarse flash fires is gone, because the flash and
       the residue amplifier both sample V2 as P2E falls.
   * - DR10
     - The residue settling window was 3.75 ns too long.
     - minor
     - The residue bench is driven by the clock generator and the coarse flash
       and measures to the fine flash's sampling edge.
     - residue bench at every corner at -40 and 105 C (CI).
   * - DR11
     - The 67 dB stretch row is out of reach: quantization alone gives 67.15 dB.
     - minor
     - None by design; the stretch row stays printed as unmet.
     - make model-ideal gives 66.7 dB in both bands with noise and mismatch
       off (a 4096-clock record); the model bench with both on gives the
       sndr_500k_stretch figure at every corner (CI).
   * - R1
     - An overload rule on the coarse code alone trips inside the stable range
       (a DC input of 13/16 keeps D1 at +3/4 on every clock).
     - serious
     - Trip only when the whole code Y stays at +15/16 or -15/16 for four
       clocks.
     - The detector trips on the whole code at +-15/16 for four clocks and
       ignores the 16 clocks after a reset or a clear (design notes). The logic
       bench runs DC inputs of +-13/16 and nearby levels for 2000 clocks each
       with no trip (make logic, CI).
   * - R2
     - Clearing the second integrator leaves the input charge on the
       unswitched input capacitors, so after release V2 is 0 instead of U/2 and
       the loop overloads again for a DC input of 0.75.
     - serious
     - During a clear the input side of those capacitors goes to VCM, and
       returns to the input after the clear switches open.
     - make clear-release at tt: V2 is +0.297 V and -0.298 V on the first
       clock after the release (U/2 = 0.300 V), and the loop converts from the
       next clock (README).
   * - R3
     - The SNDR rows run with equal unit capacitors, so a broken rotation
       passes.
     - serious
     - The model bench draws the unit capacitors from the kit's mismatch model
       with fixed seeds and drives them through the rotation RTL.
     - The model bench draws both capacitors of every unit from the kit's MIM
       mismatch and the comparator offsets from their measured sigma, over six
       fixed seeds, and drives the units through rtl/ovadsm_logic.sv (CI). make
       model-pointer: a pointer that never moves gives 60.3 dB and one that
       wraps at 16 gives 16.7 dB, against 64.7 dB with the real rotation, on
       the budget parameters.
   * - R4
     - COARSE and FINE belong to different samples for half of each clock.
     - serious
     - COARSE is registered again at the P1 edge that registers FINE, so both
       change together.
     - The converter reads both at the same instant and checks them against
       the unit count of one sample (unit_count_errors).

Review of the first cut
-----------------------

The first whole channel was read clock by clock against the loop
equations (cases FC1 to FC11), and the revised plan once more by reading (RP1
to RP5). "Matrix run" below names the converter and converter_ramp runs at
the four corners in both speeds on commit 55ec346 with the drawn first
integrator extracted (`signoff sim signoff/ovadsm.toml converter
converter_ramp --corner C`); "CI" names the rows that `.ci/run` judges.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FC1
     - The two-step quantizer did not work inside the loop: the coarse
       comparators' kickback moved V2 by 170 mV while they decided, the fine
       code sat at one value, and the quantizer error reached 0.60 of full
       scale at ss_cold.
     - serious
     - Fixed. Each coarse comparator samples V2 on its own capacitors, takes
       its reference as charge in P1 and fires as P2 falls, so no decision
       disturbs V2. The fine flash fires as P1E falls.
     - e2_max_lsb at most 1.5 on converter and converter_ramp at every corner
       in both speeds (CI). Matrix run: 0.98 to 1.26 LSB.
   * - FC2
     - The second integrator stopped integrating at ss_cold (fitted
       coefficients 0.21 and 0.065 against 0.25 and 0.25).
     - serious
     - Partly fixed. lvt gates in its switched and input paths, the
       integrators' bias raised by half with the OTA's fold resistors cut to
       two thirds (design notes).
     - The fitted step errors at most 5 % and v2_settle_pct at most 2 % (CI).
       Matrix run: met at tt and ff_hot in both speeds and in quarter bias at
       every corner. At 16 MHz the ss corners still miss: step error 7.5 %
       and settling 5.7 % at ss_cold, 5.1 % and 4.0 % at ss_hot (converter),
       open in signoff/pending.
   * - FC3
     - The cascode bias drifted with temperature and put the input pair in
       triode at ff_hot (loop gain 23.6 dB).
     - serious
     - Fixed. Folding nodes and PMOS cascode gates at the unit current times a
       res_high_po resistor from replica branches, VCMI from a divider that
       tracks the supply.
     - ota_saturation (VCMI moved by -0.1, 0 and +0.1 V) and the loop-gain
       rows at every corner (CI): least saturation margin 57.7 mV at ss_cold.
   * - FC4
     - Saturation was checked only at zero output.
     - serious
     - Fixed.
     - ota_saturation holds the OTA cell at 0, +-0.25 and +-0.4 V of output,
       residue_saturation the residue amplifier at 0 and +-0.4 V (CI).
   * - FC5
     - The integrators' output common mode sat 16 to 72 mV above VCM.
     - serious
     - Fixed. Load replica with a cascoded VBP branch; the CMFB node is preset
       to VBP during a clear.
     - cm_error_mv rows at most 10 mV for both integrators and the residue
       amplifier at every corner (CI).
   * - FC6
     - Coarse thresholds depended on V2's common mode, one comparator of six
       was tested, and a search at its limit still printed a figure.
     - serious
     - Fixed. The reference is subtracted as charge on each comparator's
       capacitors, so the threshold is the tap difference.
     - The comparator bench searches all six thresholds in the real flash
       with the real ladder, fails a search at its limit, and prints
       threshold_error_mv, at most 15 mV at every corner (CI): 3.3 mV at tt.
       The 30-sample sigma row stays (CI).
   * - FC7
     - The unit count check gated nothing and its tests missed plates read in
       P1, bubbles and reversed buses.
     - serious
     - Fixed.
     - unit_count_errors at most 0 at every corner in both speeds (CI), and
       the script's tests (make test). Matrix run: 0 everywhere except 2
       clocks with a bubble in the COARSE pins at ff_hot in quarter bias.
   * - FC8
     - A loop bench printed a margin with no loop.
     - serious
     - Fixed. A margin counts only with a low-frequency loop gain above 20 dB
       and one crossing, within 0 to 180 degrees.
     - Planted fault tests/faults/integrator1_bias_open.patch must fail
       integrator1_pm (CI).
   * - FC9
     - No block carried estimated wire loads.
     - serious
     - Fixed. Every block carries them; the drawn first integrator drops them
       for its extraction.
     - Extracted capacitance against the estimate in the design notes.
   * - FC10
     - The residue amplifier could not be simulated with mismatch.
     - serious
     - Fixed. Device sizes inside the bins that the mismatch model accepts.
     - make residue-mismatch (residue bench at tt with mismatch samples).
   * - FC11
     - Minor findings: the parked unit, the residue bench's source, passing
       values after an aborted analysis, P1 against P1B, the fine flash's
       firing edge, benches that probe devices by name, and the top listed
       as a cell.
     - minor
     - The parked unit goes to VCM on both sides through lvt gates. The
       residue bench covers residues of +-0.16 and +-0.4 V (FC12). Every
       bench starts its figures at a failing value. The fine flash fires as
       P1E falls. Device probes stay in ota_saturation, which
       runs the OTA cell on its schematic. The converter decks include the
       channel instead of listing it, so the drawn block is simulated
       extracted. P1 still trails P1B by one clkinv_4 delay, which is left
       as it is.
     - The benches and configuration (CI).
   * - FC12
     - Driven from the second integrator, the residue bench read V2's
       settling as the amplifier's, 0.62 % at ss, -40 C (4b5058b).
     - serious
     - V2 from a source through 100 Ohm, R against the same P1 held 150 ns.
     - residue_settling rows (CI).
   * - RP1
     - The revised flash's sampling capacitors broke the second integrator's
       settling.
     - serious
     - The second integrator has a doubled OTA cell and the raised bias, with
       the flash and the residue amplifier as load.
     - integrator2_settling (V2 within 3 mV at the residue sampling edge) at
       every corner in both speeds, with the real flash (CI).
   * - RP2
     - Step-coefficient rows would read incomplete settling as a step error.
     - serious
     - Fixed. The fit carries the previous step as a regressor and prints
       v2_settle_pct on its own.
     - Script tests with a V2 left 5 % short (make test); rows in CI.
   * - RP3
     - A quarter-scale DC input exercises two of the six thresholds.
     - serious
     - Fixed. converter_ramp runs 44 clocks across every threshold.
     - converter_ramp rows at every corner in both speeds (CI).
   * - RP4
     - CI could not stay within its time.
     - serious
     - Relative tolerance 2e-3 in the converter decks and nine-step comparator
       searches. Still open: a converter run costs 620 to 840 s of CPU on
       an idle core.
     - CI prints its wall time; the README records ngspice's rusage.
   * - RP5
     - Reference subtraction at the start of P1 would shrink the residue
       window, and a unit's spread is that of two capacitors.
     - minor
     - The flash takes its reference in P1 and tracks V2 in P2. The model
       draws the P and N capacitor of each unit separately.
     - residue_settling rows (CI).
