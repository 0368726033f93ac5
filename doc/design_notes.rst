Design notes
============

Each note records a design failure met while building the channel, its cause
and the fix. Every figure in these notes is a schematic figure from the
single-corner runs made while the fix was found (scratch ngspice decks with the
kit's models, or `signoff sim` of the named bench), unless the note names the
whole `signoff run`.

Bias start-up pull-up has no slow-corner model
   A single pfet_01v8 of W 0.42 um and L 20 um stopped ngspice at ss with a
   negative Pclm in its model bin. The start-up pull-up is three L = 4 um
   devices in series.

Quarter bias leaked at ff and 105 C
   The LOWPOWER switches were lvt pfets. At ff and 105 C their leakage at zero
   gate drive let 0.44 of the full current through instead of 0.25. The
   switches are regular-threshold pfets with L = 0.5 um.

VCMI followed temperature
   VCMI was first the core current into a res_high_po resistor and moved from
   0.27 to 0.45 V between -40 and 105 C, because both the constant-gm current
   and the resistor rise with temperature. VCMI is now 0.19 of the supply from
   a res_high_po divider (0.30 to 0.37 V over the corners).

Clock gap was too long
   With a buffer after each gap delay the non-overlap was 1.6 ns at tt. The
   delay cell drives the latch directly, and single-device phase drivers give
   1.1 ns at tt.

Converter run far over its time budget
   The first whole-channel run took 28 s a clock on one core (about an hour
   for 132 clocks): the sparse solver, a largest step of a 250th of the clock,
   and kit inverters of 16 fingers on every phase. KLU, a largest step of a
   40th of the clock and single-device phase drivers cut it to about a third.

Integrator OTA bias devices in triode
   The first folded-cascode OTA biased its cascodes from stacks in which some
   devices sat in triode, which the saturation check of the loop benches
   cannot accept. The cascode gates now come from weak diodes, so every bias
   device is saturated.

Integrator PMOS cascodes out of headroom
   Regular-threshold pfet cascodes needed about 1.25 V of gate drive and pushed
   the nfet mirror that biases them into triode. The cascodes are lvt.

Integrator output common mode 0.1 V low
   Bias mirrors of 1 um fingers copied 2 um ones with about 10 % error, and
   the current imbalance moved the output common mode. Every nfet mirror uses
   1 um fingers and the top pfet source was resized.

Integrator loop benches without a true operating point
   A plain 1 TOhm resistor from a capacitor-only node to a fixed source lost
   against picoamp switch leakage and left the CMFB node 1 V off. Left in the
   ac runs, high-gain DC paths also cut the measured loop gain by 22 dB at
   10 kHz. The benches solve a first operating point with the switched-
   capacitor balance enforced through 1 TOhm, then freeze those source values
   for the ac runs.

Loop bench printed a margin after a failed analysis
   An unsunk bias output made every analysis fail while the deck still
   printed 180 degrees. The benches count completed analyses and print -1
   unless all of them ran.

First integrator settling and gain
   43 fF CMFB capacitors gave a 0.125 % settling error, and a 0.5 um nfet
   cascode limited the loop gain in P2 to 54 dB. 28 fF capacitors and a 1 um
   cascode give 0.08 % and 58 dB.

Residue amplifier CMFB slow to start
   A switched-capacitor CMFB on the two-stage OTA started with the output
   common mode at 1.6 V and needed about 15 clocks, because its control node is
   held only by capacitors. The residue amplifier uses a continuous CMFB with
   two sense pairs acting on half of the second-stage loads.

Residue amplifier first stage out of headroom
   Plain nfet loads put the first-stage output at 0.72 V, leaving the PMOS
   input pair 0.11 V, and plain pfet sources needed 1.2 V of gate drive. lvt
   nfet loads and second stage, and lvt pfet sources at L = 1 um, fix both.

Residue amplifier gain
   An input pair at L = 0.35 um with 3:4 cross-coupled loads gave 40 dB. L =
   0.5 um, W = 16 um and 7:8 cross-coupling give 52 dB.

Residue bench read the switch spike
   Reading R at the 50 % point of P1 falling caught about 10 mV of switch
   feedthrough for 0.3 ns. The bench reads R at the falling clock edge, just
   before the switches move.

Residue bench time step
   A PWL breakpoint off the 10 ps grid stopped ngspice with "timestep too
   small", and a 10 ps largest step ran past the bench time limit. Every edge
   is on the grid and the largest step is a fraction of the clock period.

Converter power figure voided the run
   Values from .meas cards were used in a .control expression, where they do
   not exist, and the error voided the whole converter run. The converter
   measures power in the .control block, with its window taken from the run.

StrongARM latch with memory
   A NAND SR latch hung directly on the StrongARM's outputs loaded one side
   more than the other and gave about 13 mV of hysteresis. Inverters on both
   outputs drive a NOR latch, so both sides see the same load in reset.

Thresholds collapsed under kickback
   Six comparators firing together pulled undecoupled ladder taps down by
   about 250 mV during the decision, and every threshold moved toward zero by
   more than 100 mV. Each tap that a comparator or the residue DAC uses
   carries 1 pF in the ladder.

Comparator offset over its target
   A W = 3 um input pair with W = 1 um latch nfets gave 6.1 mV sigma over 90
   samples, above the 6 mV design target. The latch nfets count 0.31 against
   the input, so W = 4 um inputs and W = 2 um latch nfets give about 5 mV.

Coarse thresholds expanded
   The coarse reference pairs sit at VCM + 25 mV because the ladder steps are
   50 mV, so the reference pair has more gain than the signal pair, and every
   threshold lands about 12 % further from zero (+-30 mV at +-250 mV). This
   takes most of the +-50 mV redundancy and is still open: a narrower
   reference pair or a 25 mV ladder would fix it.

Comparator bench settings lost after reset
   Vectors made with let vanish with their plot after reset and tran, so later
   measures of the binary search failed. The search keeps its values in set
   variables.

Residue amplifier too slow at ss and -40 C
   The first whole `signoff run` missed the residue settling row at ss and 1.62 V,
   -40 C, with 0.79 % against 0.5 %, while tt gave 0.08 %. The bias block now
   gives the residue amplifier 15 uA instead of 10 uA, which gives 0.27 % at
   that corner (`signoff sim` of the residue bench, and the whole
   `signoff run` of commit 1be7b28).

Integrator common mode slow to settle
   With the CMFB refresh capacitor at half the sense capacitor, the integrator
   output common mode took about 10 clocks to settle from the operating point.
   Equal refresh and sense capacitors bring it to about 4 clocks.

Comparator decision time read from the start-up
   In one mismatch sample the latch settling out of the operating point counted
   as the output's first rise and gave a negative decision_ns. The bench looks
   at the output only after the first clock.

Comparator bench stopped at a source edge
   ngspice stopped with "timestep too small" at a source edge half a 10 ps
   step off the step grid. Every source edge of the bench sits on the grid.

Loop bench did not see the bias mode
   signoff reported that an early loop bench never used {lowpower}, because
   the expression was written with spaces inside the braces. The loop benches
   write {lowpower*vdd} without spaces.

Folding nodes tracked the bias current too strongly
   The rebuilt folded-cascode OTA sets its folding nodes at the unit current
   times a resistor. With an ideal resistor the folds rose from 0.21 V at ss
   and -40 C to 0.55 V at ff and 105 C, and the PMOS cascodes went 117 mV into
   triode at +-0.4 V of output. With the kit's res_high_po, which is lower at
   ff and higher at ss, the fold stays between 1.8 and 2.2 times the sinks'
   Vdsat, because the constant-gm current scales with the same poly (scratch
   operating-point sweep of the OTA at the four corners).

Tail current 8 % high moved the output common mode
   The branch that makes VBP sank its current through an uncascoded nfet at
   0.65 V while the unit sink sat at the 0.33 V fold, so VBP carried 10.7 uA
   instead of 10.2 uA and the tail 65.9 uA instead of 61.2 uA. The loads then
   had to carry less, and the outputs settled 12 mV above VCM at tt. A cascode
   in that branch brings the error to 2.4 mV.

Loop bench lost its operating point at ff and 105 C
   The 1 TOhm holding paths carry about 11 pA of switch leakage at 105 C, so
   each holding source sits about 11 V above its node. alterparam passes six
   digits, and the frozen operating point moved the output 19 mV off its
   target. The held values are now split into a coarse and a fine part.

Subcircuit multiplier stopped ngspice
   A second integrator with its OTA instance at m=2 stopped ngspice with
   "unknown subckt" on a delay cell in the same block, because signoff writes
   the OTA cell once for each block that uses it and ngspice mishandles m on an
   instance once a subcircuit has been redefined (reproduced in a 20-line
   deck). The second integrator now has two OTA cells in parallel.

Second integrator too slow for the new samplers
   With one OTA cell and 350 fF more on each side of V2, as the flash's own
   sampling capacitors add, V2 was 5.9 mV from its final value at the residue
   sampling edge at ss and 105 C (`integrator2_settling` with the extra load,
   scratch copy). Two OTA cells give 1.1 mV.

OTA out of headroom at the crossings
   The first crossing run left the PMOS cascode 0.4 mV into triode at ff,
   105 C and 1.62 V with +-0.4 V of output, and the cascode of the VBP branch
   28 mV short of its margin at ss and 105 C with low resistors, where VBP is
   only 0.52 V. lvt loads raised VBP but put the load replica's cascode into
   triode at ff (lvt Vsg is below the load drop plus a Vdsat), and without
   that cascode the output common-mode error reached 20 mV. The loads stay
   regular-Vth at a third of their density, the PMOS cascodes are twice as
   wide, and in quarter bias the folds drop to three quarters, which keeps
   every device 69 mV or more from triode at the four corners and the four
   crossings (`make crossings` for ota_saturation).

Second integrator's gates nearly off at ss and -40 C
   The switched unit of the second integrator and its input path used
   regular-Vth transmission gates. At ss, -40 C and 1.62 V a gate passing
   about 0.9 V barely conducts, and the unit's bottom plate reached 0.815 V of
   0.91 V after 30 ns. V2 then stepped 124 mV instead of 150 mV
   (`integrator2_settling` at ss_cold). lvt gates sized as the first
   integrator's give a step of 149.5 mV and 1.56 mV at the sampling edge.

Settling bench measured the common-mode start-up
   `integrator2_settling` released the clear 0.75 clock before the step, while
   the common-mode feedback was still pulling the outputs from 120 mV above
   VCM. The bench now clears for two clocks and steps ten clocks later.

Integrators slewed at ss and -40 C
   With the lvt gates the channel still missed its second-integrator rows at
   ss_cold: a step error of 9.7 % and v2_settle_pct of 7.3 % over 128 clocks
   (12.3 % and 8.4 % on the ramp), the same over clocks 85 to 128, so not a
   start-up effect. A 24-clock probe of the ramp with the summing nodes saved
   showed the second OTA's input still 2 mV off at the end of P2 and V2 moving
   2 to 5 mV after P2E fell, while V1 crept through P2. The constant-gm bias
   gives 11.5 uA at ss_cold against 19.6 uA at tt (`bias` bench), because
   mobility rises at -40 C and res_high_po is high, so both OTAs slew. Raising
   the integrator bias by half brought the probe's steps after P2E down two to
   three times, but pushed the PMOS cascodes 70 mV into triode at ff_hot with
   +-0.4 V of output, because the fold and cascode drops are the unit current
   times a resistor. With the bias raised by half and the four bias resistors
   of the OTA cut to two thirds (RC1 8 um, RC2 16 um, RP1 7 um, RP2 14 um),
   the drops are unchanged and the least saturation margin is 57.7 mV
   (ss_cold), 86 mV at ff_hot (`ota_saturation`). The ramp at ss_cold then
   gives a step error of 4.2 % and v2_settle_pct of 3.3 %, still over its 2 %.

Converter CPU
   A 24-clock converter run at tt took 330 s. A relative tolerance of 2e-3
   takes 271 s with the same codes and V2 within 2 mV after 20 clocks; a
   transient tolerance of 14 took 236 s but changed the code from the first
   clock and was dropped; a largest step of a twentieth of the clock saved
   3 % more and was not taken. The comparator searches were cut from 12 to 9
   steps (0.2 mV resolution), a quarter less CPU for each sample.

   A whole `signoff run signoff/ovadsm.toml` on eight idle cores took 2648 s
   and about 15600 s of CPU, a third of it in the eight 128-clock converter
   runs (620 to 840 s each). In a 12-clock copy of the tt run deck, the
   transistor models' evaluation took 51 s of the 75 s, at 122 time points a
   clock (about 32 of them set by the largest step) and 5.4 iterations a
   point. No simulator option cut that safely. Device bypass saved 16 % of the
   CPU but moved V2 by up to 8 mV; a charge tolerance of 1e-13 saved 10 % but
   flipped a code at the fourth clock; absolute tolerances of 1e-10 A and
   10 uV saved 1 %; a largest step of a twentieth of the clock saved 4 % and
   moved V2 by 1 mV. The converter keeps its settings, and the shorter
   benches were cut instead (Bench CPU).

Bench CPU
   The loop benches changed their phase, targets and held values with
   alterparam and a reset, which re-parses the deck and costs as much as an
   operating point. They now set sources with alter, which also keeps the held
   values to full precision, start each operating point at gmin stepping
   (the plain Newton start never converged with the 1 TOhm holds and added
   100 iterations to every point), and stop at the first failed analysis,
   since every figure then prints as failing. The tt run in full bias took
   41 to 45 s of CPU instead of 63 s, and the planted open bias about 180 s
   over its eight runs (`signoff sim` of integrator1_loop on a patched copy)
   instead of about 925 s in the full sign-off of a70b89c, each still printing its failing
   margin. Phase margins moved by at most 0.05 deg and gains by 0.004 dB over
   the four corners and both speeds. The common-mode error moved by up to
   0.38 mV (ss_hot, quarter bias, 2.71 mV against the 10 mV row), because the
   held operating point in P2 lands anywhere within about 0.5 mV of common
   mode depending on Newton's path: one unconnected resistor added to the
   old deck moved it by 0.08 mV.

   The residue bench runs one transient of 14 clocks, each with P1 held for
   150 ns, and took 197 s of CPU at tt and 105 C on an idle core (`signoff
   sim` on 3ab4fcc). In a copy of its `signoff sim` deck at ss and -40 C, run with
   ngspice alone, a largest step of 0.125 ns instead of 0.25 ns moved the
   figure by 0.0002 %, and 0.1 ns stopped the transient with a time step too
   small.

First integrator layout
   The first cut of the Magic script met these faults before it was clean.
   The GDS top cell took the path as its name until the script set the cell
   name before saving. Every well floated, because the bulk wire started just
   past the end of the tap's metal1, and resistor ends were open for the same
   reason at the poly contacts. The current sinks came out at half width,
   because the generator's width is per finger. 1021 via1 enclosure errors
   came from metal1 that stopped at the via centre, and MIM spacing errors
   from metal3 within 1.2 um of a plate. On the extracted block the
   integration step was 20.8 % off, because the P2 line ran beside the TOPN
   spine (6.3 fF) and added charge to one side at every step; moving the
   top-plate spines to the far edge gave 3.5 %, and reordered buses, spare
   tracks and a wider column pitch gave 0.14 % at tt.

Wire loads of the first integrator were estimated five to nine times too low
   The extracted first integrator (`signoff run signoff/integrator1.toml`,
   total wiring capacitance of each net, the part to VSS in brackets) carries
   far more than its schematic's estimated wire loads:

   ========== ================== ==========
   Net        Extracted (fF)     Estimate
   ========== ================== ==========
   SUMP/SUMN  94 (16) / 92 (18)  10
   TOPP/TOPN  107 (32) / 106 (32) 25
   OUTP/OUTN  98 (10) / 101 (12) 15
   FBP/FBN    96 (21) / 98 (21)  10
   INP/INN    220 (59) / 208 (42) 40
   ========== ================== ==========

   Most of it is coupling between the nets of one side: FBP to SUMP 23 fF,
   SUMP to SUMN 25 fF, TOPP to TOPN 24 fF, and about 2.7 fF between each
   input unit's plates. The estimates counted only capacitance to VSS. The
   loop bench (`integrator1_loop`, 16 MHz) shows the effect:

   ======= ============================== =========================
   Corner  Schematic with estimated loads Extracted
   ======= ============================== =========================
   tt      73.0 deg, 89 MHz, 48.6 dB      74.6 deg, 56 MHz, 53.6 dB
   ss_hot  74.4 deg, 63 MHz, 46.2 dB      75.1 deg, 45 MHz, 49.0 dB
   ======= ============================== =========================

   The phase margin holds, but the crossover falls by about a third, which
   slows the first integrator inside the loop and adds to the second
   integrator's settling misses at the slow corners.

   The other blocks still carry their first estimates, which were made the
   same way and are likely low by a similar factor; their figures will move
   when each is drawn.

COARSE pins took a race at ff and 105 C
   In the matrix run the converter at ff_hot in quarter bias had a bubble in
   the COARSE pins at clocks 71 and 86, while the units, driven from the same
   registered code, were right. A probe of that run with D, DR and the pins
   saved showed why: the comparators fire as P2 falls, and the register that
   holds D1 was clocked by P2, so D changed within the flip-flop's falling
   edge. With P2's slow edge the new decision raced through the flip-flop, DR
   held it through P1, and the pin register copied it as P1 rose. The coarse
   register now takes P2E, which falls a delay before the comparators fire,
   and the COARSE and FINE pin registers take P1E, which falls a buffer and a
   decision before the fine code can change. The 128-clock converter at
   ff_hot in quarter bias then gives no bubble, but the CI run of 77bbfb3
   still shows one on the ramp there (clock 33), so the race is not fully
   gone and stays open.

Comparator bench's first mismatch decision
   A one-slice offset bench (benches/comparator_offset.sp) was written for the
   300-sample runs, because the full flash bench costs about 58 s a sample.
   Against it, 6 of the full bench's 30 mismatch samples ended at -0.18 mV,
   the value its search reaches when only the first decision is high. A probe
   showed tap T9 about 20 mV low through the first P1, while the reference
   was sampled, so the first decision saw +19.8 mV where +1.4 mV was due. The
   30-sample sigma reads 4.56 mV with those samples and 5.10 mV without them;
   the slice bench gives 4.56 mV over 30 and 4.70 mV over 300 samples at tt.
   The full bench is not changed yet.

Second-integrator rows moved with the residue amplifier
   With the residue amplifier's bias raised by half (its settling at ss and
   -40 C went from 0.75 % to 0.62 %), the ramp's second-integrator step error
   at 16 MHz fell from 5.4 % to 3.6 % at ss_cold, because the residue
   amplifier's sampling capacitors on V2 settle sooner.

Integration-step bench fed a fixed current
   The first integrator's own step bench fed IBIAS from a fixed 20 uA, then
   30 uA, source. With 30 uA the extracted block gave 101 % at ss_cold,
   because the OTA's fold drop is the bench current times res_high_po and the
   real constant-gm bias gives only 16.5 uA there. The bench now takes the
   bias block's current at each corner from the configuration's corner
   parameters, which gives 1.10 % at ss_cold (`signoff run
   signoff/integrator1.toml`).

Unit select missed its time at the slow corner
   The first rotation took count from the codes through adders and compared it
   with each unit's offset from the pointer. After routing, the path from
   COARSE to UNIT_SELECT took 6.8 ns at ss, 100 C and 1.60 V, and missed the
   40 ns after CLK by 2.05 ns (`make flow`). Each unit is now an AND-OR of
   the decoded pointer and the levels of the codes, with the fine levels in the
   last gate, and the coarse levels come from its two halves of three bits
   through OR, majority and AND gates. The select is the same for every code
   and pointer, bubbles included (all 512 codes at all 15 pointers were
   compared in Icarus), and the routed setup slack at the slow corner is
   0.32 ns (`signoff sim signoff/ovadsm.toml flow`).

Integrator OTA without a start-up
   The folded-cascode OTA biases its cascodes through a loop of its own: MPC
   feeds the VCN diode, VCN opens MCV, and MCV sets VBP, which drives MPC. With
   VCN at zero the loop carries no current, MCB is off and IBIAS rises to the
   supply. The model's block runs met this state at ss and -40 C, where the
   first integrator stepped by -1.3 mV instead of 99 mV. On a 1 us supply ramp
   with the bias block driving it, the OTA cell stayed there at ss_cold (IBIAS
   at 1.62 V, VCN at 0.23 V, 119 uA from the supply), while the bias block
   itself started. The converter benches never showed it because their
   operating point lands in the working state. MSU (nfet, W 0.42, L 4) now
   pulls VBP towards NB while IBIAS is high. In operation its gate sits one
   cascode drop above its source, below threshold. The same ramp now starts
   the OTA within 0.04 us at 16 MHz and 0.17 us in quarter bias at ss_cold
   (`signoff sim signoff/ovadsm.toml ota_startup --corner ss_cold`), and the
   new ota_startup row holds it at every corner. The drawn first integrator
   carries MSU in its bias cascode row.

Overload detector cleared the loop for good
   With the detector tripping after four clocks at an end, a DC input above
   about 0.6 of full scale never converted after a reset or a clear in the
   model (`make model-overload`). A clear leaves V2 at zero, so the first
   step after it takes the whole input, and the start-up transient holds the
   code at an end for up to ten clocks, which trips the detector again. A
   numpy run of the loop equations gave the same threshold (0.61). The
   detector now ignores the 16 clocks after a reset or a clear. No DC input up
   to 13/16 of full scale trips it (the logic bench and the model), and the
   model converts again 18 clocks after the 100-clock burst of 1.2 of full
   scale (`make model-overload`). Recovery within 16 clocks, the plan's figure,
   is not reached.

Icarus under d_cosim stalls
   With the channel logic compiled by Icarus, ngspice's d_cosim stopped
   advancing at the first time point at which more than about eight of the
   logic's 40 outputs changed together (20 ns of a bench with only sources and
   bridges did not finish in a minute, while 8 changing outputs ran in
   0.05 s). The same logic compiled with Verilator through ngspice's vlnggen
   runs 20 us of that bench in 5.5 s of CPU. The converter therefore runs the
   logic through Verilator; the model, the logic bench and the reset test keep
   Icarus, which they run on their own.

   vlnggen's shim passes only the first 32 bits of the output vector. With all
   40 outputs in one vector, units 7 to 14 never rose and unit 6 rose at the
   wrong clocks, so the first converter runs with the logic broke the loop
   (41 unit-count errors and 67 LSB of quantizer error on the tt ramp). The
   co-simulated wrapper now carries the 23 outputs that the channel needs
   (unit selects, clear, OVERLOAD, VALID and Y), and a bench of sources and
   bridges gives the rotation's run at each of ten clocks. DATA[16:0] comes
   from the same RTL but is not brought out of the transistor-level top. A
   delay written in the wrapper (#0.6) also came out only at the next input
   event, so the 1.2 ns from a register or code change to the selects is
   d_cosim's own delay.

XSPICE devices cost time points
   ngspice lowers the transient's truncation tolerance from 7 to 1 whenever
   the circuit holds an XSPICE device. A one-clock converter run with the
   logic's bridges took 1581 time points instead of 640 and 118 s of CPU
   instead of 68 s. The converter benches set xtrtol back to 7, which gave
   655 time points and 63 s.

Model SNDR at ff and in quarter bias
   With parameters measured at each corner the model gave 64.0 to 64.9 dB in
   the 500 kHz band at tt, ss_hot and ss_cold, but 63.85 dB at ff_hot, and in
   the 125 kHz band 63.54 dB at tt and 62.28 dB at ff_hot (CI run of
   ed12899). The largest term was the OTA noise estimate, 0.31 to 0.63 mV per
   sample at the input against the model's 89 to 107 uV for the input sampling.

   Attempt 1, the noise measure. The estimate took the first integrator's
   output noise in a static P2 to the input through a feedback factor of
   0.53, read as the summing nodes over the feedback nets with a source
   between V1 and the feedback nets. That source moves V1 about 500 times
   more than the feedback nets, so about 0.5 fF from V1 to the summing nodes
   read as 0.53, above the capacitors' own bound of 0.4/(0.4 + 0.8) = 1/3.
   The deck now takes the noise across the input units in P2, the charge that
   they take away, and the feedback factor from a current into the outputs,
   which moves V1 and the feedback nets together: 0.26 at ff_hot, so the
   summing node holds about 0.27 pF of parasitic capacitance, counted whole
   through (Cs + Cp)/Cs. The estimate fell to 0.32 and 0.29 mV per sample
   at ff_hot in the two modes (signoff sim of the model bench on 652ec53),
   and the model reads
   64.30 dB at ff_hot in full bias and 63.92 dB in quarter bias, 64.19 dB at
   ss_hot, 64.48 dB at ss_cold and 64.89 dB at tt in quarter bias. The rows
   still miss at ff_hot in quarter bias.

   Read from the model at that corner (scripts/run_model.tcl with the
   plusargs +noise=0 and +mismatch=0, six seeds): 66.63 dB with neither,
   65.16 to 67.10 dB without noise and 64.51 to 66.19 dB without mismatch.
   Without the unit capacitors' mismatch alone the worst seed reads 64.81 dB,
   without the comparators' offsets 63.94 dB. On the ideal channel with noise
   off, the kit's unit mismatch (0.096 %) spreads the six seeds from 65.63 to
   67.99 dB about the 66.68 dB of no mismatch, and ten times that mismatch
   from 64.99 to 67.54 dB. So the mismatch is shaped as data-weighted
   averaging should shape it, and what it and the noise move is the pattern
   of the quantization noise in a 4096-clock record, on both sides of the
   ideal figure; the worst of six seeds takes the low side. No further
   attempt is made in this commit.

   Attempt 2, the first integrator's settling. The same ablation with
   int1_settle set to zero raised every seed at ff_hot in quarter bias by
   0.6 to 0.8 dB (worst 64.65 dB), so the figure of 3.3 % was read again. It
   was the change of V1 from 1.7 ns before the end of P2 to late in the next
   P1, taken as the part of the step still missing. A copy of the deck that
   prints V1 at more times showed V1 flat within 0.1 uV over the last 6 ns of
   P2, so nothing was still settling. Runs at inputs giving steps of 0, 50,
   100 and 200 mV over ten clocks showed two other terms. After the clear,
   every copy moves by the same amount after P2 whatever its step: 3.6, 2.4
   and 1.7 mV in clocks 3 to 5, decaying to 0.6 mV, and the same start-up
   offset also added about 1 mV to the held step that gave int1_gain. The
   rest scales with V1 and not with the step, 0.41 % of V1 at ff_hot in
   quarter bias and 0.30 % at ss_cold: with the input units on the summing
   node the feedback factor is about 0.27 against about 0.55 in P1, so the
   OTA's finite gain holds V1 lower in P2. The model had turned a start-up
   offset into a slow time constant that the second integrator sampled at
   every clock.

   The deck now runs a reference copy whose input equals the code, so that it
   takes no step, and reads every figure from the difference of the two
   copies: the step, the droop in P2 as a fraction of V1 (int1_droop, 0.32 to
   0.43 %), and the settling still missing at the edge, extrapolated from the
   last two 3 ns intervals as an exponential (int1_settle, -0.16 to 0.24 %).
   The characterisation also adds back the leak of the V1 held before the
   step, which the measured step had lost. The model holds V1 in P2 at its
   new value less the droop. signoff sim of the model bench on db53ea3 reads
   64.09 dB at ff_hot, 64.51 dB at ss_hot, 65.19 dB at ss_cold and 65.85 dB
   at tt in full bias, and 64.31, 64.19, 64.16 and 64.96 dB in quarter bias,
   so both rows are met at every corner, by 0.09 dB at the worst, and the CI
   run of 1e92a1e read the same eight figures. The
   converter's comparison on the CI run's codes of a9539df, rerun with the
   new parameters, gives the same averages (0.098 % at most) and running-sum
   differences of 4 sixteenths at most on the ramp (5 on the quarter-scale
   input at ss_cold in quarter bias, as in that CI run), with
   model_e2_max_lsb at most 0.995.
   The figure still rests on the worst of six seeds whose spread at one
   corner is about 1 dB, so its margin is thin. The OTA noise estimate, 0.21
   to 0.32 mV per sample, is well above the architecture's budget of 120 uV
   and is the term to lower next.

First integrator's loop bench at ss_hot
   In the CI run of ed12899 the first integrator's loop bench printed its
   failing values at ss_hot in both bias modes. Four of its 22 operating
   points in P1 ended 10 to 17 mV from their output targets, beyond the
   bench's 10 mV gate, so it reported no margin. The bench finds the balance
   with a high-gain copy of the switched-capacitor equilibrium driving each
   summing node through 1 TOhm, then fixes those drives for the ac runs. At
   105 C about 10.7 pA leak from each summing node, so each drive sits near
   11 V, and the operating point with the drives fixed came back with V1
   off its target, although the first one had met it exactly (read from a
   copy of the run deck that prints both). Tighter tolerances (reltol 1e-6,
   abstol 1e-15) moved the miss from -10 to -15 mV, and tighter still the
   operating point did not converge. The bench now corrects the fixed
   difference of the two drives by secant steps, from a 1 uV trial and at
   most four more, until V1 is within 2 mV of its target. signoff sim of
   integrator1_loop then gives 74.6 to 75.9 degrees, 47.9 dB and more and
   3.0 mV and less at tt, ss_hot, ss_cold and ff_hot in both bias modes, and
   the CI run of a9539df reads the same (73.7 degrees and more).

   In that CI run the planted fault integrator1_bias_open gave no value at tt
   and ss_cold in quarter bias instead of a failing one. With no bias the
   OTA's output stays at zero, 0.25 V from its target, and the secant steps
   asked for a hold of -3e15 V, where ngspice found no operating point and the
   run's log voided it. The steps now correct only a first miss under 150 mV
   (the leakage gives up to 75 mV, at ss_hot in quarter bias), by at most
   1 mV on the hold; a larger miss is printed as the failure it is. A first
   try that stopped the steps whenever a miss exceeded 50 mV left two points
   at ss_hot in quarter bias at 66 and 74 mV.

Characterisation decks without an operating point
   Without a start-up device the characterisation decks were given a
   .nodeset on the OTAs' cascode bias. Once the device was drawn the nodesets
   were taken out, and in the CI run of ed12899 the OTA gain deck found no
   operating point in 30 minutes at ss, -40 C and quarter bias, both in the
   model bench and in the converter's model comparison. With the nodeset back
   the deck converges in seconds there, and the CI run of a9539df finished
   it at every corner.

Model started a clock out of step with the bench
   The model released its reset in P1 of its third clock and integrated the
   code it had made while cleared, so its first clocks sat at -15/16 with V2
   near -1 V on the ramp, where the transistors gave -11/16 with V2 at U/2.
   The first comparison read 1.7 % and a running-sum difference of 26
   sixteenths at tt. The model now releases the reset in the middle of the
   second clock's P2, as the bench does, and a P2 that starts under a clear
   transfers nothing. The same ramp then agrees within 2 sixteenths.

Residue deck's first decision
   The model's residue deck read its gain from its first two clocks. At
   ff_hot and in quarter bias at ss_hot the flash's first decision after
   start-up came out as code 3 for V2 = +0.14 V, because its gates take their
   first tap charge in that P1, so the deck printed its failing value. It now
   reads the gain from clocks 2 and 3 and uses clock 1 only to warm the flash.

Second integrator leaves its clear 0.37 V high
   The converter at ss_cold in quarter bias has a bubble in its pin code at
   clock 2, the first counted clock after the reset. The second integrator's
   clear shorts its outputs together while its common-mode loop is held open
   (CMC tied to VBP), so V2 sits at 1.18 V common mode, 0.37 V above VCM, and
   the sense capacitors keep that charge. The common mode then falls by about
   a third of its excess a clock (1.09 V at clock 2). With the gates of the
   coarse flash that high, kickback turned two decisions against inputs of
   +37 and -36 mV (comparators 3 and 4, V2 = +0.10 V), read in a 4-clock copy
   of the CI run's deck with the flash's inner nodes saved.

   Holding each output at VCM during the clear, through a switch four times the
   short's width, lets the sense capacitors keep VCM - VBP. In the same copy V2
   left the clear at 0.82 V and every decision of the first seven clocks was
   right, and the 128-clock run at ss_cold in quarter bias counted no unit
   error (`signoff sim` of converter). The model bench gave 64.24 to 65.03 dB
   at the other seven corners and speeds. At ss_cold in quarter bias, however,
   the model's gain deck (benches/model/integrator_gain.sp) then found no
   operating point in 23 minutes, in both the model bench and the converter's
   post, and extra node sets for V1 and V2 gave an operating point with a
   first-integrator gain of 0.2. The change is therefore not in the design
   yet. It needs a gain deck whose operating point does not hang on the
   second integrator's clear switches, and the bubble stays open
   (converter_unit_count in signoff/pending).

Capacitor ratios counted twice in the model
   The block runs took the step coefficients against the drawn ratios (16 Cu
   over Ci1 = 2, C3 and C2 over Ci2 = 1/4), and the model applies the netlist
   ratios again, so a doubled C3 read as an integrator gain of 1.66 and the
   characterisation refused it instead of moving the model. The coefficients
   are now referred to the capacitors read from the netlist.

Adjacent tone near half the clock
   The two-tone model run (make model-twotone on f14ae06, ideal channel) puts
   a -12 dBFS tone beside a -6 dBFS tone in the band. At 1 and 2 MHz the
   channel keeps 67.16 and 66.24 dB, but at 7.9 MHz the loop overloads: e2
   reaches 14 LSB, V1 1.2 V and the SNDR 51.07 dB. The cause is the signal
   transfer of the plan's half-clock skew, which is 5.0 near half the clock
   (make model-stf), so the tone arrives at 1.25 of full scale. The loop is
   not changed; at -24 dBFS the same run keeps 67.30 dB, and the datasheet
   bounds an interferer near half the clock to about -24 dBFS beside a
   -6 dBFS tone, which the receiver's filter ahead of the channel must give.

Comparator searches from the nominal threshold
   The comparator bench spent most of its CPU on searches over +-100 mV,
   while every threshold at the four corners lies within 3.8 mV of nominal.
   Each search now starts at its nominal threshold and spans +-6.25 mV
   (+-12.5 mV for a mismatch sample), with the last step of the old search, so
   it decides on the same grid. A search that ends at the edge of its span runs
   again over +-100 mV, and fails if it ends at the edge again. The common-mode
   searches follow the timing clocks in the same transient, each from the grid
   point below the worst comparator's threshold over +-1.56 mV. The clock now
   starts in P1 and gives the flash one decision on V2 = 0 before the
   searches, which removes the start-up decision that left 6 of 30 mismatch
   samples at -0.18 mV. The bench runs about 0.58 of the old time points, and
   threshold_error_mv moved by at most 0.01 mV at the four corners in both
   speeds.

   The same search in the model's coarse deck ran 0.52 of the old time points
   but was not taken. In quarter bias the old 50 mV steps carried up to 0.12 mV
   of integration error into the search, so 4 of the deck's 48 thresholds
   landed one 0.78 mV step away, and the model bench at ff_hot in full bias
   then gave 63.34 dB against 64.09 dB (Model SNDR spread).

Model SNDR spread
   The worst of the model's six seeds moves by up to 0.8 dB when a parameter
   changes by an amount with no effect on the loop's noise. One coarse
   threshold at ff_hot moved by 0.78 mV (a coarse threshold error cancels with
   E1) gave 63.34 dB instead of 64.09 dB in the 500 kHz band, and the second
   integrator's clear held at VCM moved seven of the eight SNDR figures by
   -0.84 to +0.61 dB (`signoff sim` of the model bench; the eighth did not
   finish). The SNDR rows are met by less
   than that spread, at ff_hot by 0.09 dB, so they are not yet robust; the
   OTA noise estimate, the largest term (Model SNDR at ff and in quarter bias),
   is where the margin must come from.
