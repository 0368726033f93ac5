Timed model
===========

The model (model/ovadsm_model.sv) is a real-number SystemVerilog model of one
channel with the real phases of the clock. It runs in Icarus Verilog with the
channel logic (rtl/ovadsm_logic.sv) in the loop, so the feedback units that the
first integrator takes in P2 are exactly those that the rotation selects, and
a broken pointer or overload detector shows in the model's SNDR and checks.

Loop and timing
---------------

Every register of the logic takes the rising edge of P1. Within one clock the
model steps through these instants (at 16 MHz a clock is 62.5 ns and the
non-overlap gap is 1 ns):

=========================== ==================================================
Instant                     Action
=========================== ==================================================
P1 rises                    logic registers (pointer, code, detector, CIC)
P1 + 1 ns                   coarse latches valid (fired 2 ns earlier)
P1 + 1 ns to end of P1      residue amplifier settles onto 4 (V2 − D1·0.4 V)
end of P1                   16 units sample U, fine flash samples R
P2 rises                    D1 registered, coarse units switch
P2 + 2 ns                   fine latches valid, fine units switch
during P2                   V1 settles onto its new charge, V2 follows V1
end of P2                   V2 sampled for the coarse flash and the residue
=========================== ==================================================

V1 is the charge of the 16 units over Ci1, (Σ16 c·U − Σ15 c·s·VREF)/Ci1, where
a unit's weight c is the mean of its own P and N capacitors and the parked
unit adds only its input charge. V2 is (Cin2·U + C3·V1)/Ci2 plus the running
sum of C2·V1/Ci2, which gains its step in P2. U reaches V2 continuously through
Cin2, so the direct path sees U at the end of P2 and the first integrator sees
it half a clock later.

Both integrators relax exponentially onto their targets, with the time
constant that leaves the int1_settle or int2_settle fraction of a step at the
end of P2. The charge is kept, so the unsettled part is carried into the next
clock. The leakage terms remove their fraction of the held state once a
clock, and int1_gain and int2_gain scale the integrating steps (the C2 step
for the second integrator). In P2 the first integrator's target is its new
value less the int1_droop fraction of it: with the input units on the
summing node the OTA's finite gain holds V1 about 0.4 % lower than it does
in P1, and the second integrator and the feed-forward sum take V1 in P2. The residue moves from its previous value and
keeps the res_settle fraction of that step at the fine sampling edge. Its
target is res_gain·(V2 − Cs·VDAC/(Cs + Cf)), with the DAC taps set for the
nominal Cs = 3 Cf. res_gain is the amplifier's measured gain, which already
holds its capacitor ratio, so the ratio is not applied twice.

Clear and a low RESET_N hold V1, V2 and both charges at zero, and a P2 that
starts under either transfers no charge, even once it lifts. RESET_N is held
low for the first two clocks and released in the middle of the second clock's
P2, as the converter bench releases it, so the model's clocks line up with the
bench's clock for clock.

Parameter file
--------------

The file holds one ``name value`` line per parameter in SI units, with
voltages differential and ``#`` starting a comment. A missing, repeated,
unknown or unparsable name stops the model. tests/cases/model_params_ideal.txt
lists every name. The other files in tests/cases are:

====================================== ======================================
File                                   Channel
====================================== ======================================
model_params_ideal.txt                 ideal, 16 MHz
model_params_ideal_lowpower.txt        ideal, 4 MHz
model_params_budget.txt                at the architecture's budgets, 16 MHz
model_params_budget_lowpower.txt       the same at 4 MHz
====================================== ======================================

The budget files take their figures from the Budgets and Blocks sections of
the architecture. Their comments give the source of each value.

Running the model
-----------------

Compile it with the logic and run it with vvp::

    iverilog -g2012 -o build/model/model.vvp model/ovadsm_model.sv rtl/ovadsm_logic.sv
    vvp -n build/model/model.vvp +params=tests/cases/model_params_budget.txt \
        +out=build/model/run.txt +clocks=4160 +seed=3

========================================== ====================================
Plusarg                                    Meaning
========================================== ====================================
+params=FILE, +out=FILE                    parameter file and output, required
+clocks=N                                  clocks simulated (4096)
+seed=N                                    mismatch and offset draws, noise uses N + 7919 (1)
+noise=0, +mismatch=0                      kT/C and OTA noise off, unit and comparator mismatch off
+input=dc +level=X                         DC input, fraction of full scale
+input=tone +amplitude_dbfs=A +frequency_hz=F  sine (the default, −6 dBFS at 160.15625 kHz)
+input=ramp +ramp_from=A +ramp_to=B +ramp_start=M +ramp_stop=N  linear between the samples of clocks M and N
+input=burst +burst_start=M +burst_clocks=N +burst_level=X  the tone, with X for N clocks from clock M (512, 100, 1.2)
+input=table +table=FILE                   one U a clock, held from mid-P2 to mid-P2 so that both sampling instants take it
+slip_unit=K +slip_factor=F                scales unit K's capacitors, for capacitor-slip studies
========================================== ====================================

The output has a header and one line a clock:

============ ===============================================================
Column       Content
============ ===============================================================
clock        clock index, from 0
u            input at the end of P2, fraction of full scale
v1, v2       integrator outputs at the end of P2, volts
coarse, fine coarse count (0 to 6) and fine count (0 to 3) from this V2
y16          the logic's code 16·Y for this V2
unit_select  the 15 units at VREFP while this code is fed back, unit 14 first
clear        the integrators were held clear in this P2
overload     OVERLOAD after the logic registered this code
data, valid  decimator output at the same time
us           input sampled by the 16 units half a clock later
============ ===============================================================

The model prints its own figures at the end:

================================ =============================================
Figure                           Meaning
================================ =============================================
model_e2_max_lsb                 largest \|Y − V2/0.4 V\| in sixteenths of full scale, 1 for an ideal quantizer
model_v1_peak_v, model_v2_peak_v largest \|V1\| and \|V2\|
model_code_errors                codes where the logic differs from the model's quantizer (the run fails if any)
model_unit_count_errors          clocks whose units at VREFP differ from (16·Y + 15)/2
model_pointer_errors             clocks whose run of units does not start where the last one ended
model_overload_clocks            clocks with OVERLOAD asserted
================================ =============================================

SNDR
----

scripts/sndr.py measures a coherent tone in a model output (column y16) or
in a plain column of codes. It applies a periodic Hann window, takes the
tone's three main-lobe bins as signal, drops the first three bins, and
extrapolates the mean of the remaining in-band bins over the whole band. It
fails, and prints ``sndr_db = -1000``, on a missing or garbled file, a record
that is not a power of two, or when the largest in-band bin is not the tone
bin. ``sndr.py worst`` prints the smallest of its figures. Run its tests with
``make model-test``.

scripts/run_model.tcl compiles the model once and runs it at seeds 1 to 6 for
4096 clocks after 64 clocks of start-up, with a −6 dBFS tone in bin 41
(160.15625 kHz at 16 MHz or 40.0390625 kHz at 4 MHz, chosen by the file's
lowpower label). It prints each seed's figure and then ``sndr_db`` as the
worst, and fails if a run fails or the rotation breaks its pointer rule. One
call takes about 30 s of CPU::

    make model MODEL_PARAMS=tests/cases/model_params_budget.txt

Recorded runs
-------------

=================== ==========================================================
Target              Run
=================== ==========================================================
model               SNDR over six seeds of MODEL_PARAMS (the budget file)
model-ideal         SNDR with noise and mismatch off, both bands
model-dr3           Y − X − (1 − z⁻¹)²·E2 clock by clock, ideal channel, −6 dBFS at 500 kHz
model-stf           signal transfer at 1/160, 1/16, 1/8, 1/4 and 79/160 of the clock, both bands
model-twotone       −6 dBFS in the band with a −12 dBFS tone at 1, 2 and 7.9 MHz and a −24 dBFS one at 7.9 MHz
model-sweep         SNDR from −60 to 0 dBFS in 3 dB steps, both bands, CSV and PNG in build/model/sweep
model-overload      the 1.2 full-scale burst and DC inputs at and beyond the stable range
model-pointer       SNDR with a pointer that never moves and one that wraps at 16
model-slips         SNDR with one capacitor off its drawn value
=================== ==========================================================

In model-dr3, X is (1 − z⁻¹)²·U + (2z⁻¹ − z⁻²)·Us, the input as the direct
path (U) and the first integrator (Us) sample it. The deviation is limited by
the nine digits of the output file. The half-clock skew alone, Y − U −
(1 − z⁻¹)²·E2, is printed as dr3_skew_max.

Results
-------

These figures come from the targets above on commit ed12899. A 4096-clock
record spreads by about ±0.4 dB, so the ideal channel reads 66.7 dB against
the 67.1 dB of a long record.

============================================= ===================================
Run                                           Result
============================================= ===================================
model-ideal, 16 MHz and 4 MHz                 66.68 dB and 66.70 dB
model, budget file at 16 MHz, seeds 1 to 6    64.18 dB worst
model-dr3                                     largest deviation 4.5e-10, half-clock skew alone 0.051 of full scale
model-overload, 1.2 full-scale burst          5 clears, converting 18 clocks after the burst
model-overload, DC at +-13/16                 no trip, mean within 0.00013 of full scale
============================================= ===================================

The signal transfer follows the half-clock skew of the first integrator's
sample, (1 − z⁻¹)² + (2z⁻¹ − z⁻²)·z^½. It is flat within 0.12 dB in the band
and rises out of band.

==================== ======================= ========================
Fraction of clock    16 MHz                  4 MHz
==================== ======================= ========================
1/160                1.000, +1.1 deg         1.000, +1.2 deg
1/16                 1.014, +12.7 deg        1.015, +12.7 deg
1/8                  1.196, +28.6 deg        1.197, +28.6 deg
1/4                  2.486, +31.4 deg        2.483, +31.4 deg
79/160               4.971, −34.8 deg        4.981, −34.7 deg
==================== ======================= ========================

The detector first tripped on the start-up transient that follows a clear:
a DC input of 0.65 of full scale or more never converted, because the first
clock after a clear integrates the whole input and the code then stays at its
end for up to ten clocks. The detector now ignores the 16 clocks after a reset
or a clear, and the overload runs above hold.

With the budget file, a single capacitor off its drawn value gives:

========================== =========
Slip                       SNDR, dB
========================== =========
none                       64.73
C3 25 fF                   64.74
C3 100 fF                  49.32
C2 25 fF                   60.73
C2 100 fF                  69.61
Cin2 50 fF                 65.77
Cin2 200 fF                64.43
Ci2 100 fF                 29.32
Ci2 400 fF                 59.78
Ci1 200 fF                 28.55
Ci1 800 fF                 59.49
every Cu 100 fF            28.55
every Cu 25 fF             59.49
Cs 150 fF                  63.51
Cf 50 fF                   59.64
unit 3 at twice its size   52.87
unit 3 at half its size    57.37
parked unit at twice       65.72
========================== =========

A pointer fault in a scratch copy of the logic, with the budget file at
16 MHz, gives the following (model-pointer on the logic as it is now, before
the model's reset was aligned with the bench). The pointer check
(model_logic_errors, which fails the run) catches both as well.

========================== ========= ==============================
Logic                      SNDR, dB  Pointer and unit-count errors
========================== ========= ==============================
real rotation              64.73     0
pointer never moves        60.31     24942
pointer wraps at 16        16.68     11065
========================== ========= ==============================

model-twotone on commit f14ae06 puts a −12 or −24 dBFS tone beside the −6 dBFS tone
in the band (bin 41), ideal channel. The loop equation holds clock by clock in
all four runs (largest deviation 6.5e-10).

===================== ============ ========= ========= =========
Adjacent tone         SNDR         e2 max    V1 peak   V2 peak
===================== ============ ========= ========= =========
1 MHz                 67.16 dB     1.00 LSB  0.225 V   0.362 V
2 MHz                 66.24 dB     1.00 LSB  0.312 V   0.379 V
7.898 MHz             51.07 dB     14.2 LSB  1.208 V   0.729 V
7.898 MHz, −24 dBFS   67.30 dB     1.00 LSB  0.478 V   0.390 V
===================== ============ ========= ========= =========

Near half the clock the signal transfer of 5 takes the −12 dBFS tone beyond
full scale, and the fine quantizer leaves its range; at −24 dBFS it stays in.
