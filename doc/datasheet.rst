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
clock and 5.0 near half the clock, so an interferer there must stay below
about −14 dBFS.
