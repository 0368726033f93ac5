ovadsm datasheet
================

ovadsm is one channel of a second-order switched-capacitor delta-sigma
modulator for the I and Q baseband of a low-IF receiver, on SKY130 with 1.8 V
devices. You use two channels, one for I and one for Q. A pin selects the
16 MHz clock with full bias for a 500 kHz band, or the 4 MHz clock with every
bias current quartered for a 125 kHz band. Both speeds run at an oversampling
ratio of 16.

The loop filter is a feed-forward pair of integrators, the first delayed and
the second delay-free, whose sum V2 drives a two-step pipeline quantizer. A
2.5-bit coarse flash resolves D1 at the end of P2. A residue amplifier of gain
4 forms the residue in P1, and a 2-bit fine flash resolves it as P1 ends. The
fine code reaches the same front-end capacitors half a clock after the coarse
code, so the coarse quantizer's error cancels inside the loop and the output
follows

    Y = X + (1 - z^-1)^2 E2

where E2 is the fine quantizer's error. Y takes the 16 levels ±1/16 to ±15/16
of full scale, each a count of equal unit capacitors. Data-weighted averaging
rotates the 15 feedback units, and a third-order CIC decimator by 16 gives the
first decimated word.

Block diagram
-------------

::

                +-----------+  V1  +-----------+  V2 = W/2
    INP/INN --->|integrator1|----->|integrator2|----------+----------------+
       U        | 16 Cu/side|      | C2, C3,   |          |                |
                | Ci1 = 8 Cu|   U->| 100 fF U  |          v                v
                +-----------+      +-----------+   +-------------+  +-------------+
                   ^  15 units at VREFP or VREFN   | coarse flash|  |  residue    |
                   |                               | 6 StrongARM |->|  amplifier  |
                   |                               +-------------+  |  gain 4     |
                   |                                      | D1      +-------------+
                   |    +-----------------------+         |                |  R
                   +----| logic: rotation, code, |<--------+                v
                        | overload, CIC by 16    |<--- FINE ------- +-------------+
                        +-----------------------+                  | fine flash  |
                          |  Y[4:0], OVERLOAD,                     | 3 StrongARM |
                          |  DATA[16:0], VALID                     +-------------+
                          v

    clock generator (P1, P2 and early copies), constant-gm bias with VCMI,
    16-segment res_high_po reference ladder

Pins
----

Every output changes shortly after CLK rises and holds until CLK rises again,
so capture it on the falling edge of CLK.

=============== ========= =========================================================
Pin             Direction Function
=============== ========= =========================================================
INP, INN        input     differential input about VCM, 1.6 V peak-to-peak full scale
VREFP, VREFN    input     reference from the board, VREFP − VREFN = 0.8 V
VCM             input     common mode, half the supply
CLK             input     16 MHz or 4 MHz, 50 % duty; P1 while high
LOWPOWER        input     1 quarters every bias current for the 4 MHz clock; change it only in reset
RESET_N         input     low clears both integrators, the rotation pointer, the detector and the decimator
COARSE[5:0]     output    coarse thermometer code, registered as P1 rises
FINE[2:0]       output    fine thermometer code, registered as P1 rises
Y[4:0]          output    two's complement of 16·Y, odd values from −15 to 15, registered as P1 rises
OVERLOAD        output    the input left the stable range and the integrators were cleared
DATA[16:0]      output    decimated word, two's complement, gain 4096 on 16·Y
VALID           output    high for one clock when DATA is new, once every 16 clocks
VDD, VSS        supply    1.62 to 1.98 V
=============== ========= =========================================================

COARSE, FINE and Y of one clock belong to the same sample of V2 and change at
the same P1 edge. The transistor-level netlist (blocks/ovadsm.spice) carries
every pin but DATA, which comes from the same RTL (rtl/ovadsm_logic.sv).

Timing
------

CLK makes the non-overlapping phases P1 (CLK high) and P2 with a 1 ns gap,
and early copies P1E and P2E that fall half a nanosecond ahead for
bottom-plate sampling. One clock is 62.5 ns at 16 MHz and 250 ns at 4 MHz.

======================= =============================================================
Instant                 Action
======================= =============================================================
P2 falls                coarse comparators fire on the V2 they sampled
P1 rises                logic registers the code of the last P2; COARSE, FINE, Y change
during P1               the 16 units sample U; the residue amplifier settles
P1E falls               fine comparators fire
P2 rises                D1 registered; coarse units switch, fine units after them
during P2               both integrators integrate; V2 settles for the next sample
P2E falls               coarse flash and residue amplifier sample V2
======================= =============================================================

Operating conditions
--------------------

============================ ==================================================
Condition                    Range
============================ ==================================================
Supply VDD                   1.62 to 1.98 V
Temperature                  −40 to 105 C
Reference VREFP − VREFN      0.8 V, centred on VCM
VCM                          VDD/2
Input common mode            VCM
Clock                        16 MHz (LOWPOWER = 0) or 4 MHz (LOWPOWER = 1), 50 % duty
Source impedance             up to 200 Ohm a side (the benches' source)
============================ ==================================================

Input range and overload
------------------------

Full scale is the reference, 0.8 V peak differential. The quantizer stays
within its range while the input stays within 13/16 of full scale (−1.8 dBFS),
because the integrators add up to 3/16. Above it the loop overloads. A 0 dBFS
tone does not convert, and a DC input at full scale reads low.

When Y stays at +15/16 or −15/16 for four clocks in a row, the logic clears
both integrators for two clocks and raises OVERLOAD for 24 clocks. A clear
leaves V2 at zero, so the first steps after it take the whole input, and the
detector ignores the 16 clocks that follow a reset or a clear. Inside the
stable range it never trips.

The signal transfer rises out of band, because the first integrator samples
the input half a clock after the direct path. It is 2.5 at a quarter of the
clock and 5.0 near half the clock, so the in-band signal plus five times an
interferer near half the clock must stay within the stable range: alone the
interferer must stay below about −16 dBFS, and beside a −6 dBFS tone below
about −24 dBFS. In `make model-twotone` (ideal channel, f14ae06) a −6 dBFS
tone in the band keeps 67.16 dB beside a −12 dBFS tone at 1 MHz, 66.24 dB
beside one at 2 MHz and 67.30 dB beside a −24 dBFS tone at 7.9 MHz, but a
−12 dBFS tone at 7.9 MHz overloads the loop (e2 reaches 14 LSB, SNDR
51.07 dB).

Results
-------

Every figure below names its source and its run. "Model" figures come from
the timed real-number model with parameters measured at the same corner
(scripts/characterise.tcl), "schematic" from transistor runs with estimated
wire loads, and "extracted" from the drawn first integrator. Runs:

- CI: `signoff run signoff/ovadsm.toml` and `signoff run
  signoff/integrator1.toml` in `.ci/run` on a clean clone of commit ed12899,
  at tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C), ss_cold (1.62 V, −40 C) and
  ff_hot (1.98 V, 105 C), both speeds. Every converter run contains the drawn
  first integrator's extracted netlist and the logic through d_cosim.
- model runs: the make targets of doc/model.rst on the same commit.

=================================================== ============== ======================================= ============
Row                                                 Limit          Result                                  Source
=================================================== ============== ======================================= ============
SNDR, 500 kHz band, −6 dBFS, worst corner           at least 64 dB 64.09 dB at ff_hot (64.51 to 65.85)     model, sim db53ea3
SNDR, 125 kHz band, −6 dBFS, worst corner           at least 64 dB 64.16 dB at ss_cold (64.19 to 64.96)    model, sim db53ea3
SNDR stretch, 500 kHz band                          67 dB          64.09 dB; 66.7 dB ideal                 model, sim db53ea3 and model-ideal
Model against transistors, 128-clock average        at most 0.5 %  0.098 %                                 model and schematic, CI
Average against a quarter-scale DC input            at most 2 %    0.098 %                                 schematic, CI
First integrator phase margin, both bias modes      at least 55°   73.7° at ss_cold                        extracted, CI a9539df
First integrator common-mode margin                 at least 45°   84.8° at ss_hot                         extracted, CI a9539df
Second integrator phase margin                      at least 55°   83.1°                                   schematic, CI
Second integrator common-mode margin                at least 45°   82.3°                                   schematic, CI
Residue amplifier phase margin                      at least 55°   73.2°                                   schematic, CI
Residue amplifier common-mode margin                at least 45°   58.0°                                   schematic, CI
Residue amplifier settling, slow corner, 1.62 V     at most 0.5 %  0.142 % at −40 C, 0.141 % at 105 C      schematic, residue bench, sim 3ab4fcc
Coarse comparator offset sigma                      at most 8 mV   4.89 mV (30 samples), 4.70 mV (300)     schematic, CI of 131c444 and comparator-offset-300
Power at 16 MHz, tt                                 at most 7 mW   2.43 mW                                 schematic, CI
Power at 4 MHz, tt (stretch)                        at most 1.5 mW 0.80 mW                                 schematic, CI
Bias start-up after a 1 µs ramp                     at most 10 µs  0 µs                                    schematic, CI
Integrator OTA start-up after a 1 µs ramp           at most 10 µs  5.28 µs at ss_hot, quarter bias         schematic, CI
Logic bench failures, reset test unknown outputs    0, 0           0, 0                                    RTL, CI
Routed logic, violations and worst slack (5 %)      0, at least 0  0; setup 0.340 ns, hold 0.209 ns        OpenROAD flow, CI
=================================================== ============== ======================================= ============

"CI a9539df" marks the CI run of commit a9539df (`.ci/run` on a clean clone),
after the one of ed12899; it ran the model bench and the loop benches at all
four corners in both speeds. "sim db53ea3" marks `signoff sim` of the model
bench on commit db53ea3 at all four corners in both speeds, which reads the
first integrator's droop in P2 and its settling against a reference copy
(doc/design_notes.rst); the CI run of 1e92a1e read the same figures.
"sim 3ab4fcc" marks `signoff sim` of the residue bench on commit 3ab4fcc at
all four corners at −40 and 105 C, which reads R where the fine flash fires
against the end of the same P1 held for 150 ns. Each SNDR figure is the worst of six fixed seeds, whose spread at
one corner is about 1 dB, so the margin of 0.09 dB is thin. The first integrator's loop bench printed no margin at
ss_hot in the CI run of ed12899, because its held balance missed its operating
points there (doc/design_notes.rst); with the correction of 652ec53 its
margins are 73.7° and more at every corner.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a
transient, so noise is an estimate. The sample is the charge that the top
plates keep as P1E opens, so the input sampling in P1 gives 2kT/Cs referred to
the input, with Cs = 0.8 pF a side: 102 µV rms per sample at 27 C and 114 µV
at 105 C (computed). The model takes the smaller .noise figure across the input
units in a static P1 (89 µV at tt, 107 µV at ff_hot, schematic, model bench in
CI a9539df). In P2 the OTA, the summing-node
switches and the references give 257 µV at tt in full bias, 244 µV in quarter
bias and 316 µV at ff_hot in full bias, from .noise across the input units
referred to the input, taken by the model bench at each corner (CI a9539df),
with the summing node's parasitic capacitance (about 0.27 pF, from a feedback
factor of 0.26 to 0.28) counted whole through (Cs + Cp)/Cs. The flicker excess
in the band is weighted by the oversampling ratio. Spread evenly over the
Nyquist band, a fraction 1/16 of each falls in the signal band. The OTA figure
is 2.5 to 2.8 times kT/C and, with the unit mismatch after rotation, sets the
model's SNDR.

Power
-----

Power is drawn from the supply, the reference and VCM, over 128 converting
clocks (converter bench, schematic with the extracted first integrator, CI):

=============== ============ =========== =========== ===========
Mode            tt, 1.8 V    ss_hot      ss_cold     ff_hot
=============== ============ =========== =========== ===========
16 MHz          2.43 mW      1.99 mW     1.33 mW     4.43 mW
4 MHz           0.80 mW      0.68 mW     0.50 mW     1.38 mW
=============== ============ =========== =========== ===========

A pair of channels stays under the specification's 7 mW at 16 MHz. The 4 MHz
stretch row (1.5 mW) is met.

Stretch rows
------------

The 67 dB stretch row in the 500 kHz band is out of reach by design.
Quantization alone gives 67.15 dB at −6 dBFS, which leaves 5.5e-10 V² for
everything else, and kT/C on 0.8 pF a side is 1.3e-9 V² at 27 C. The model
gives 66.7 dB in both bands with noise and mismatch off (make model-ideal),
and the stretch row stays printed as unmet with its figure.

Plots
-----

The spectra come from `make plots` on the parameters that the model bench
measured at tt (signoff sim on db53ea3;
tests/cases/model_params_tt.txt and
model_params_tt_lowpower.txt), seed 1, 4096 clocks, Hann window. The in-band
floor is the model's noise estimate, and the noise rises out of band with the
second-order shaping.

.. image:: spectrum_500k.png

.. image:: spectrum_125k.png

SNDR against amplitude comes from the same `make plots` (model-sweep on the
tt parameters, seed 1, both bands, on db53ea3). It reads 66.47 and 65.69 dB
at −6 dBFS, peaks at −3 dBFS (69.23 and 68.82 dB) and falls to 13 dB at
0 dBFS, above the stable range of 13/16.

.. image:: sndr_amplitude.png

The drawn first integrator (`make layout-png`), 210 x 285 µm, with its
common-centroid array of 12 x 4 units inside a ring of dummies:

.. image:: integrator1_layout.png
