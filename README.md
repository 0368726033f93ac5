# ovadsm

ovadsm is one channel of a second-order switched-capacitor delta-sigma
modulator for the I and Q baseband of a low-IF receiver, on SKY130 with 1.8 V
devices. It converts at 16 MHz for a 500 kHz band, or at 4 MHz with every bias
current quartered for a 125 kHz band, both at an oversampling ratio of 16, from
1.62 to 1.98 V and -40 to 105 C. Its quantizer is a two-step pipeline: a 2.5-bit
coarse flash, a residue amplifier of gain 4 and a 2-bit fine flash. The fine
code reaches the front-end capacitors half a clock after the coarse code, so
the first stage's quantization error cancels inside the loop and the output
follows Y = X + (1 - z^-1)^2 E2.

```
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
```

## Results

The first integrator is drawn (doc/integrator1_layout.png, 210 x 285 um) and
every run that contains it simulates its extracted netlist. Every other block
is a schematic with estimated wire loads, and the logic runs inside the
converter benches through d_cosim. The datasheet (doc/datasheet.rst) gives
every figure with its source. Figures below come from the CI run of commit
ed12899 (`.ci/run` on a clean clone) unless a row names another run, and are
the worst over tt, ss_hot, ss_cold and ff_hot in both speeds.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| SNDR, 500 kHz band, -6 dBFS | at least 64 dB | 64.09 dB (signoff sim of the model bench on db53ea3) | ff_hot (64.51 to 65.85 elsewhere) | model | met |
| SNDR, 125 kHz band, -6 dBFS | at least 64 dB | 64.16 dB (signoff sim of the model bench on db53ea3) | ss_cold (64.19 to 64.96 elsewhere) | model | met |
| SNDR stretch, 500 kHz band | 67 dB | 64.09 dB (signoff sim on db53ea3) | ff_hot; 66.7 dB with noise and mismatch off | model | out of reach by design |
| Model against transistors, 128-clock average | at most 0.5 % | 0.098 % (CI run of a9539df, every corner and speed) | | model and schematic | met |
| Converts, DC input of a quarter of full scale | error at most 2 % | 0.098 % | | schematic, extracted first integrator | met |
| Power at 16 MHz | at most 7 mW | 2.43 mW | tt | schematic, extracted first integrator | met |
| Power at 4 MHz, quarter bias (stretch) | at most 1.5 mW | 0.80 mW | tt | schematic, extracted first integrator | met |
| First integrator phase margin | at least 55 deg | 73.7 deg (CI run of a9539df) | ss_cold | extracted | met |
| Second integrator phase margin | at least 55 deg | 83.1 deg | ff_hot, quarter bias | schematic | met |
| Residue amplifier phase margin, differential and common mode | at least 55 and 45 deg | 73.2 and 58.0 deg | ff_hot | schematic | met |
| Residue amplifier settling in its window | at most 0.5 % | 0.142 % at -40 C and 0.141 % at 105 C (signoff sim of the residue bench on 3ab4fcc, the same in the CI run of 3aa375b) | ss, 1.62 V (0.024 to 0.083 % at tt and ff) | schematic | met |
| Coarse comparator offset, sigma of 30 samples | at most 8 mV | 4.89 mV (CI run of 131c444, after the bench's start-up fix) | tt | schematic | met |
| Bias start-up after a 1 us ramp | at most 10 us | 0 us | every corner | schematic | met |

Rows of the project's own:

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| Integrator OTA start-up after a 1 us ramp | at most 10 us | 5.28 us at ss_hot in quarter bias (0.17 us and less elsewhere) | schematic | met |
| Units at VREFP against the code, every clock | 0 | 0, except one bubble at clock 2 at ss_cold in quarter bias, after the second integrator's clear | schematic with the logic | open |
| Rotation: units are the run that starts where the last ended | 0 | 0 on the DC input | schematic with the logic | met |
| Quantizer error e2 | at most 1.5 LSB | 1.25 LSB | schematic | met |
| Second integrator's fitted step | at most 5 % | 11.07 % at ss_cold, 16 MHz, on the DC input, 18.15 % on the ramp (3.44 % and less in quarter bias and at tt) | schematic | open |
| V2 settling | at most 2 % | 7.24 % at ss_cold, 16 MHz (0.80 % and less elsewhere) | schematic | open |
| Model against transistors on the ramp, running sums | at most 4 LSB | 4 LSB at tt in quarter bias, 2 LSB elsewhere (CI run of a9539df) | model and schematic | met |
| Logic bench, failures, and reset test, unknown outputs | 0 and 0 | 0 and 0 | RTL in Icarus | met |
| Routed logic: violations; setup and hold slack, slow and fast, 5 % derate | 0; at least 0 ns | 0 violations; setup 0.340 and 3.370 ns, hold 0.764 and 0.209 ns | OpenROAD flow | met |

On the ramp across every coarse threshold (converter_ramp, every corner and
speed) the units were right at every clock, with 0 unit-count and rotation
errors and e2 at most 1.07 LSB. The model's running sum stayed within 2 to 4
sixteenths of the transistors', and its own e2 was at most 1.00 LSB, wherever
the comparison finished. At 16 MHz the second integrator's fitted step reads
18.2 % at ss_cold and 13.2 % at ss_hot, and V2 settling 9.5 % and 7.2 %, as on
the DC input. In the same run the model comparison in the post script of the
runs at ss_cold in quarter bias did not finish: its block run for the first
integrator's gain found no operating point in 30 minutes. The deck now guides
the operating point (commit after ed12899), and in the CI run of a9539df the
comparison finished at every corner and speed.

signoff/pending lists every row that is not met, with its figure and
reason. The CI run of a9539df (`.ci/run` on a clean clone, 8535 s of wall
time) ended in SIGNOFF FAIL on three items, fixed in 1ab1341:

- Two pending rows had nothing left under them, sndr_500k and the planted
  fault integrator2_c3_doubled: the 500 kHz row was met at every corner
  (64.30 dB at ff_hot) and the doubled C3 fails it (46.24 dB at tt). Both
  rows are removed.
- The planted fault integrator1_bias_open gave no value at tt and ss_cold in
  quarter bias instead of a failing one: the loop benches' new secant steps
  on the held balance chased the 0.25 V miss of an unbiased OTA into an
  operating point that ngspice could not find. The steps now correct only a
  first miss under 150 mV (leakage gives up to 75 mV), by at most 1 mV on the
  hold. With that change `signoff sim` of integrator1_loop meets every row at
  all four corners in both speeds, integrator2_loop likewise, and with the
  fault patched into a copy it prints failing values with no voided run at tt
  and ss_cold, the two corners that CI voided.

The same run confirmed what the commits before it changed. The first
integrator's loop bench meets every row at every corner in both speeds
(73.7 deg and more), and the model bench, which takes the OTA noise across
the input units in P2 (0.21 to 0.32 mV per sample), gave 64.30 dB and more in
the 500 kHz band but 63.92 dB at ff_hot in the 125 kHz band. Every other
failing row of the run is one that signoff/pending lists.

Commit db53ea3 corrects the model's first integrator. Its characterisation had
read a start-up offset after the clear as a settling error of 1.1 to 3.3 %,
which the model's second integrator then sampled at every clock. The deck now
reads the step, the droop of V1 in P2 (0.32 to 0.43 % of V1) and the true
settling (under 0.25 %) against a reference copy that takes no step
(doc/design_notes.rst, Model SNDR). `signoff sim` of the model bench on that
commit meets both SNDR rows at every corner, at 64.09 dB and more in the
500 kHz band and 64.16 dB and more in the 125 kHz band. The margin is thin:
the worst of six seeds is taken, and their spread at one corner is about
1 dB. The converter's model comparison, rerun on the codes of the CI run of
a9539df with the new parameters, gives the same averages and running sums
within the rows. The CI run of 1e92a1e (`.ci/run` on a clean clone, 6797 s)
read the same eight SNDR figures and the same comparisons, caught all four
planted faults, and ended SIGNOFF OPEN on both configurations, with exactly the
rows of signoff/pending failing.

A whole `signoff run signoff/ovadsm.toml` of a70b89c on eight idle cores took
2648 s and about 15600 s of CPU, with the same verdict and the same failing
rows. The eight 128-clock converter runs took a third of the CPU (620 to 840 s
each), and no simulator option cut them without moving V2 or a code
(doc/design_notes.rst, Converter CPU). The loop benches and the comparator
bench were cut since (Bench CPU, Comparator searches from the nominal
threshold): the planted open bias costs about 180 s of CPU (`signoff sim` of
integrator1_loop on a patched copy) instead of about 925 s, and the
comparator's 30-sample offset sigma now reads 4.89 mV, without the start-up
decision that had held six samples at -0.18 mV. The bubble at clock 2 at
ss_cold in quarter bias comes from the second integrator's clear, which leaves
V2 0.37 V above VCM, and holding V2 at VCM removes it, but that change waits
for a gain deck that finds its operating point with it (Second integrator
leaves its clear 0.37 V high). The same experiments showed that the worst of
the model's six seeds moves by up to 0.8 dB for changes with no effect on the
loop, more than the 0.09 dB by which the 500 kHz row is met at ff_hot (Model
SNDR spread). The CI run of 131c444 (`.ci/run` on a clean clone) ended SIGNOFF
OPEN on both configurations with exactly the rows of signoff/pending failing,
caught all four planted faults in 324 s (516 s before), and read the
comparator sigma of 4.89 mV. Its wall time of 3855 s includes about 45 minutes
in which an earlier CI run shared the eight cores, so it is no measure of the
cut.

Runs outside CI, on earlier commits unless named:

| Run | Result |
|---|---|
| `make model-ideal` (ed12899) | 66.68 dB at 16 MHz, 66.70 dB at 4 MHz, noise and mismatch off |
| `make model-pointer` (ed12899) | 60.3 dB with a pointer that never moves and 16.7 dB with one that wraps at 16, against 64.7 dB, on the budget parameters |
| `make model-overload` (ed12899) | no trip at +-13/16; converting again 18 clocks after a 100-clock burst of 1.2 of full scale |
| `make model-stf` (652ec53) | signal transfer 1.000, 1.014, 1.196, 2.486 and 4.971 at 0.1, 1, 2, 4 and 7.9 MHz, as the half-clock skew predicts |
| `make model-twotone` (f14ae06) | -6 dBFS tone in band with a -12 dBFS adjacent tone, ideal channel: 67.16 dB at 1 MHz and 66.24 dB at 2 MHz (V1 and V2 peaks under 0.32 and 0.38 V); at 7.9 MHz the transfer of 5 overloads the loop, e2 reaches 14 LSB and the SNDR 51.07 dB, while a -24 dBFS tone there keeps 67.30 dB |
| `make comparator-offset-300` | sigma 4.70 mV at tt and 4.58 mV at ss_cold over 300 samples |
| `make clear-release` | V2 restarts at U/2 after a clear at +-0.75 of full scale |
| `make crossings` | saturation margins of 25.8 mV (OTA) and -10 mV (residue amplifier) at ff, 105 C, 1.62 V: open |
| `make overload-burst`, `make converter-mismatch`, `make residue-mismatch` | not run yet |

A 128-clock converter run costs 620 to 840 s of CPU on an idle core with the
extracted first integrator, and a whole sign-off about 15600 s of CPU (a70b89c),
against the 30-minute aim for CI, which stays open (dr7-converter-time in
signoff/pending).

## Tools you need

The project needs the sign-off command `signoff`, which judges every row of the
specification from the project's own benches at every corner. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints. It also needs the
SKY130 kit in `$PDK_ROOT`, ngspice 45 with its XSPICE code models and
`vlnggen`, Verilator and g++ (the logic runs inside the converter benches
through d_cosim), xschem, Magic, Tcl 8.6, Icarus Verilog (the model, the logic
bench and the reset test), Python 3 with numpy (the SNDR script) and pytest
(its tests), and for the logic's flow Yosys with read_slang, OpenROAD, OpenSTA
and OpenROAD-flow-scripts in `$FLOW_HOME`. .ci/run installs pytest in a
virtual environment of its own.

## Commands

Run the whole sign-off of the channel and of the drawn first integrator:

    make signoff

Run the project's tests (the converter check's script tests and the SNDR
script's pytest tests; CI calls this):

    make test

Other targets:

| Target | Run |
|---|---|
| `make build` | xschem netlists, the first integrator's layout and the co-simulated logic |
| `make converter` | the whole channel for 128 clocks at tt in both speeds |
| `make bench-NAME CORNER=C` | one bench at one corner |
| `make logic`, `make flow` | the logic's testbench and reset test; its OpenROAD flow with slack at the slow and fast corners |
| `make model MODEL_PARAMS=FILE` | the model's SNDR over six seeds for a parameter file |
| `make model-ideal`, `model-dr3`, `model-twotone`, `model-stf`, `model-sweep`, `model-overload`, `model-pointer`, `model-slips` | the recorded model runs (doc/model.rst) |
| `make characterise CORNER=C` | the model bench (block runs, then the model) at one corner in both speeds |
| `make plots` | the datasheet's spectra, SNDR against amplitude and layout picture |
| `make overload-burst` | the 1.2 full-scale burst on transistors at ss_cold |
| `make crossings`, `make converter-mismatch`, `make comparator-offset-300`, `make residue-mismatch` | runs outside CI at the crossings and with mismatch |
| `make clear-release` | release from a clear at +-0.75 of full scale |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: OTAs, StrongARM comparator, bias, ladder, switches, clock driver |
| blocks/ | SPICE blocks above them, one a file; blocks/ovadsm.spice is the top |
| benches/ | ngspice benches, one for each figure that signoff judges; benches/model holds the model's block runs |
| rtl/ | the channel logic in SystemVerilog: rotation, overload detector, output code and decimator, and its d_cosim wrapper |
| model/ | the timed real-number model of the channel |
| flow/ | the logic's OpenROAD flow configuration, constraints and sign-off timing script |
| layout/ | the Magic Tcl script that draws the first integrator |
| scripts/ | the converter check, the model's characterisation, runner and comparison, the SNDR script and plots |
| tests/ | tests of the scripts, the logic's testbenches (tests/logic), their cases, and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, model guide, design review and design notes |
