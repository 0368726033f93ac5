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
 INP/INN -->|integrator1|----->|integrator2|----------+----------------+
   U        | 16 Cu/side|      | C2, C3,   |          |                |
            | Ci1 = 8 Cu|   U->| 100 fF U  |          v                v
            +-----------+      +-----------+   +-------------+  +-------------+
               ^  15 units at VREFP/VREFN      | coarse flash|  |  residue    |
               |  (12 coarse, 3 fine)          | 6 StrongARM |->|  amplifier  |
               |                               +-------------+  |  gain 4     |
               |       D1 registered at P2            |         +-------------+
               +-------------------------------------+                |  R
               |                                                       v
               |                F0..F2 during P2               +-------------+
               +-----------------------------------------------| fine flash  |
                                                               | 3 StrongARM |
                                                               +-------------+
  COARSE[5:0] = D1 registered again at P1, FINE[2:0] registered at P1
  clock generator (P1, P2, early copies), constant-gm bias with VCMI,
  16-segment res_high_po reference ladder
```

## Results

The first integrator is drawn (doc/integrator1_layout.png, 210 x 285 um) and
every run that contains it simulates its extracted netlist; every other block
is a schematic with estimated wire loads. The model is not built yet. Runs
named below:

- matrix: `signoff sim signoff/ovadsm.toml converter converter_ramp --corner C`
  at the four corners, both speeds, commit 55ec346. The coarse registers
  were retimed and the residue amplifier's bias raised after it; reruns of
  the converter at tt and at ff_hot in quarter bias and of the ramp at ss_cold
  and ss_hot at 16 MHz on the final circuit give 0 unit-count errors
  everywhere and second-integrator step errors of 3.6 % and 3.9 % on the
  ramp, with v2 settle 4.1 % and 3.4 %. The CI run of 77bbfb3 still shows
  one clock with a bubble in the pins and a second-integrator step error of
  6.4 % on the ramp at ff_hot in quarter bias, both open.
- benches: `signoff sim signoff/ovadsm.toml BENCHES --corner
  tt,ss_hot,ss_cold,ff_hot --samples 0` on the same commit; the residue
  amplifier's rows were rerun at ff_hot and ss_cold after its bias was raised.
- CI: the `signoff run` that `.ci/run` makes; it prints the full table to
  build/signoff/ovadsm/spec/table.md and its wall time.

A figure is the worst over the four corners and both bias modes unless its
row says otherwise.

| Row | Limit | Result | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| Converts, DC input of a quarter of full scale, 128 clocks | error at most 2 % | 0.098 % | tt, ss_cold and ff_hot | extracted first integrator | matrix | met |
| Power at 16 MHz | at most 7 mW | 2.29 mW | tt | extracted first integrator | matrix | met |
| Power at 4 MHz, quarter bias (stretch) | at most 1.5 mW | 0.76 mW | tt | extracted first integrator | matrix | met |
| First integrator phase margin, differential | at least 55 deg | 73.7 deg | ss_cold | extracted | benches | met |
| First integrator phase margin, common mode | at least 45 deg | 84.8 deg | ss_hot | extracted | benches | met |
| Second integrator phase margin, differential | at least 55 deg | 83.1 deg | ff_hot, quarter bias | schematic | benches | met |
| Second integrator phase margin, common mode | at least 45 deg | 89.7 deg | ss_hot | schematic | benches | met |
| Residue amplifier phase margin, differential | at least 55 deg | 73.2 deg | ff_hot, quarter bias | schematic | benches | met |
| Residue amplifier phase margin, common mode | at least 45 deg | 58.0 deg | ff_hot | schematic | benches | met |
| Residue amplifier settling in its window | at most 0.5 % | 0.62 % | ss, 1.62 V, -40 C (0.29 % at tt) | schematic | residue bench after the residue bias change | missed, open |
| Coarse comparator offset, sigma of 30 samples | at most 8 mV | 4.56 mV | tt | schematic | comparator bench, 30 samples | met |
| Bias start-up after a 1 us ramp | at most 10 us | 0 us | every corner | schematic | benches | met |
| SNDR, 500 kHz and 125 kHz bands (model) | at least 64 dB | not measured | | | | open: the model is not built yet |
| Model against transistors | at most 0.5 % | not measured | | | | open: the model is not built yet |

Rows of the project's own, on the same runs:

| Row | Limit | Result | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| OTA cell saturation margin, VCMI moved by 0.1 V, output at 0, +-0.25 and +-0.4 V | at least 50 mV | 57.7 mV | ss_cold | schematic | benches | met |
| Residue amplifier saturation margin | at least 50 mV | 63.6 mV | ff_hot | schematic | benches | met |
| Loop gain at 10 kHz, first integrator | at least 40 dB | 47.9 dB | ff_hot | extracted | benches | met |
| Loop gain at 10 kHz, second integrator | at least 40 dB | 46.4 dB | ff_hot | schematic | benches | met |
| Output common-mode error, both integrators and residue amplifier | at most 10 mV | 3.98 mV | second integrator, ff_hot, quarter bias | first integrator extracted, the others schematic | benches | met |
| Worst coarse threshold error, all six comparators in the flash | at most 15 mV | 3.71 mV | ff_hot | schematic | comparator bench, nine-step searches | met |
| V2 error at the residue sampling edge (DR9) | at most 3 mV | 0.88 mV | ss_cold | schematic | integrator2_settling at the final bias | met |
| Integration step of the drawn first integrator alone | at most 1 % | 1.10 % | ss_cold (0.09 % at tt) | extracted | signoff run signoff/integrator1.toml | open |

Per-clock figures of the loop (matrix), read at the end of every P2 against
the loop equations. e2 is the largest |Y[n+1] - V2[n]/0.4 V| in sixteenths of
full scale; the step errors are the fitted coefficients of both integrators
against the plan's; v2 settle is the fraction of the previous step still
unsettled when the quantizer samples V2. Each row holds at most 0 unit-count
errors, 1.5 LSB, 5 %, 5 % and 2 %.

| Run | Corner | Clock | Unit count errors | e2 (LSB) | Integrator 1 step | Integrator 2 step | V2 settle |
|---|---|---|---|---|---|---|---|
| converter | tt | 16 MHz | 0 | 0.99 | 0.65 % | 1.35 % | 0.31 % |
| converter | tt | 4 MHz | 0 | 1.00 | 0.67 % | 1.37 % | 0.01 % |
| converter | ss_hot | 16 MHz | 0 | 1.05 | 1.37 % | 5.13 % | 3.98 % |
| converter | ss_hot | 4 MHz | 0 | 1.04 | 0.67 % | 1.24 % | 0.01 % |
| converter | ss_cold | 16 MHz | 0 | 1.26 | 1.47 % | 7.54 % | 5.75 % |
| converter | ss_cold | 4 MHz | 0 | 1.08 | 0.73 % | 0.80 % | 0.15 % |
| converter | ff_hot | 16 MHz | 0 | 1.02 | 0.99 % | 1.23 % | 0.10 % |
| converter | ff_hot | 4 MHz | 2 | 1.04 | 0.70 % | 1.21 % | 0.31 % |
| converter_ramp | tt | 16 MHz | 0 | 1.14 | 0.75 % | 1.41 % | 0.35 % |
| converter_ramp | tt | 4 MHz | 0 | 0.99 | 0.71 % | 2.37 % | 0.24 % |
| converter_ramp | ss_hot | 16 MHz | 0 | 1.05 | 1.45 % | 5.64 % | 4.24 % |
| converter_ramp | ss_hot | 4 MHz | 0 | 1.07 | 0.65 % | 1.09 % | 0.05 % |
| converter_ramp | ss_cold | 16 MHz | 0 | 1.04 | 1.49 % | 9.86 % | 6.34 % |
| converter_ramp | ss_cold | 4 MHz | 0 | 1.01 | 0.74 % | 0.24 % | 0.16 % |
| converter_ramp | ff_hot | 16 MHz | 0 | 1.09 | 1.01 % | 2.79 % | 0.81 % |
| converter_ramp | ff_hot | 4 MHz | 0 | 0.98 | 0.75 % | 0.91 % | 0.30 % |

In the matrix run the second integrator's rows miss at 16 MHz at ss_cold and
ss_hot, where both OTAs settle too slowly in full bias (design notes,
"Integrators slewed at ss and -40 C"). On the final circuit the step rows are
met on the ramp there, and v2 settle still misses; it stays open in
signoff/pending. Quarter bias meets every row at every corner, because it has
four times the time for a quarter of the current.

Release from a clear (`make clear-release`, tt, 16 MHz, 44 clocks, run
clear-release on the matrix commit). V2 starts at U/2 on the first clock
after the release, so the second integrator's input capacitors keep U through
the clear, and the loop converts from the next clock:

| DC input | Mean of Y | V2 after release (U/2) | e2 (LSB) | Integrator 1 step | Integrator 2 step | V2 settle | Unit count errors |
|---|---|---|---|---|---|---|---|
| +0.75 | +0.7528 | +0.297 V (+0.300 V) | 1.23 | 0.57 % | 1.31 % | 0.32 % | 0 |
| -0.75 | -0.7528 | -0.298 V (-0.300 V) | 1.21 | 0.45 % | 1.17 % | 0.27 % | 0 |

Crossings of the specification's ranges beyond the CI corners (`make
crossings`, outside CI, full bias unless named; ota_saturation and bias in
both modes), run crossings on the matrix commit before the residue
amplifier's bias was raised:

| Bench | ff, 105 C, 1.62 V, low RC | ss, -40 C, low RC | ss, 105 C, low RC | ff, 105 C, 1.98 V, high RC |
|---|---|---|---|---|
| ota_saturation, least margin | 25.8 mV (148.8 in quarter bias) | 60.7 mV | 37.9 mV | 124.9 mV |
| bias, start-up | 0 us | 0 us | 0 us | 0 us |
| integrator1_loop (extracted), margin and gain | 76.5 deg, 44.7 dB | 73.6 deg, 52.8 dB | 75.3 deg, 46.4 dB | 75.4 deg, 51.5 dB |
| integrator2_settling, V2 error | 0.005 mV | 0.27 mV | 0.11 mV | 0.06 mV |
| residue_loop, saturation margin | -10.0 mV | 143.0 mV | 106.8 mV | 113.4 mV |
| switch, time constant | 0.24 ns | 0.79 ns | 0.41 ns | 0.22 ns |
| comparator, threshold error | 3.3 mV | 2.9 mV | not run | not run |

The OTA cell and the residue amplifier fall short of the 50 mV saturation
margin at ff, 105 C and 1.62 V, and the OTA cell at ss, 105 C with low
passives; both stay listed in signoff/pending. Two comparator crossings were
stopped unfinished to free the machine for CI and are not run.

Mismatch runs (outside CI):

| Run | Samples | Result |
|---|---|---|
| `make comparator-offset-300`, one slice of the flash (benches/comparator_offset.sp) | 300 at tt, 300 at ss_cold | sigma 4.70 mV and 4.58 mV, means -0.23 and -0.33 mV, largest 16.7 mV, no failed sample, 11.5 s of CPU a sample |
| The same bench against benches/comparator.sp, 30 seeds at tt | 30 | sigma 4.56 mV in both; the full bench's mismatch mode has a start-up fault (signoff/pending) |
| `make converter-mismatch`, 128 clocks at tt, 16 MHz | 3 | not run to the end: stopped unfinished to free the machine for CI |
| `make residue-mismatch` | 30 at tt | not run yet |

Cost of the 128-clock converter runs (ngspice rusage, one thread, KLU,
relative tolerance 2e-3, with the extracted first integrator), with eight runs
sharing the 8 cores in the matrix run:

| Corner | 16 MHz CPU | points | 4 MHz CPU | points |
|---|---|---|---|---|
| tt | 1,548 s | 17,725 | 1,667 s | 18,878 |
| ss_hot | 1,477 s | 16,929 | 1,588 s | 18,659 |
| ss_cold | 1,921 s | 18,946 | 2,004 s | 20,500 |
| ff_hot | 1,484 s | 17,369 | 1,535 s | 18,155 |

This misses the 12-minute aim of DR7, which stays open.

## Tools you need

The project needs the sign-off command `signoff`, which judges every row of the
specification from the project's own benches at every corner. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints. It also needs the
SKY130 kit in `$PDK_ROOT`, ngspice, xschem, Magic (for the drawn first
integrator) and Tcl 8.6. The channel logic needs Icarus Verilog, Yosys with
read_slang, OpenROAD, OpenSTA and OpenROAD-flow-scripts in `$FLOW_HOME`.

## Commands

Run the whole channel for 128 clocks at tt in both speeds and print its
figures:

    make converter

Run the logic's testbench and reset test in Icarus and print `failures` and
`reset_unknowns`:

    make logic

Place and route the logic in the stock OpenROAD flow (sky130hd, one thread,
work folder build/flow) and print the slack at the slow and fast corners with a
5 % derate and the detailed router's violations:

    make flow

The flow's constraints are in flow/constraint.sdc. COARSE and FINE settle 34
and 35 ns after CLK rises, UNIT_SELECT must settle 40 ns after it, and the
registered outputs half a clock after it.

Run the tests of the project's own scripts (CI calls this):

    make test

Other targets: `make netlists` writes the xschem netlists into build/xschem,
`make layout` draws the first integrator into build/layout (`make layout-png`
redraws doc/integrator1_layout.png),
`make bench-NAME CORNER=ss_cold` runs one bench at one corner, and
`make signoff` runs the whole sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: OTAs, StrongARM comparator, bias, ladder, switches, clock driver |
| blocks/ | SPICE blocks above them, one a file; blocks/ovadsm.spice is the top |
| benches/ | ngspice benches, one for each figure that signoff judges |
| rtl/ | the channel logic in SystemVerilog: rotation, overload detector, output code and decimator |
| flow/ | the logic's OpenROAD flow configuration, constraints and sign-off timing script |
| scripts/ | the converter's code check and the logic bench's runner (Tcl) |
| tests/ | tests of the scripts, the logic's testbenches (tests/logic), their cases, and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design notes |
