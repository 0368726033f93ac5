residue amplifier settling within its window

* Each clock starts with P2 for half a period, then holds P1 for stretch times that.
.param period = {62.5n*(1 + 3*lowpower)}
.param stretch = 1
.param low = {period/2}
.param high = {stretch*period/2}
.param clock = {low + high}

* Forced coarse codes change this long after CLK rises, later than the flash at every corner.
.param dlate = 8n
.csparam period = {period}
.csparam supply = {vdd}
.csparam dlate = {dlate}

* supplies, the residue amplifier on its own source for its power
vdd VDD 0 {vdd}
vddr VDDR 0 {vdd}
vss VSS 0 0
vlp LOWPOWER 0 {lowpower*vdd}
vcm VCMS 0 {vcm}
rcm VCMS VCM 100
vrp VREFPS 0 {vrefp}
rrp VREFPS VREFP 100
vrn VREFNS 0 {vrefn}
rrn VREFNS VREFN 100

* bias, ladder and clock, edges on the 10 ps grid
xbias LOWPOWER IB_INT1 IB_INT2 IB_RESS VCMI VDD VSS bias
vbi1 IB_INT1 VSS 0
vires IB_RESS IB_RES 0
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS reference_ladder
vclk CLKS 0 pulse(0 {vdd} {low} 150p 150p {high - 150p} {clock})
rclk CLKS CLK 100
xclock CLK P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS clock_generator

* Clear the second integrator late in every P1, just after U has moved, and release it before
* P2. With V1 at VCM its output is then half of U, which places V2 for each case without the
* drift that an open integrator would collect over the run. Both steps are timed from the
* end of P1, so V2 has the same time to settle when P1 is held longer.
.param uahead = 23n
vclr CLRS 0 pulse(0 {vdd} {clock - uahead + 1n} 150p 150p 4n {clock})
vclrb CLRBS 0 pulse({vdd} 0 {clock - uahead + 1n} 150p 150p 4n {clock})
rclr CLRS CLR 100
rclrb CLRBS CLRB 100
rv1p VCM V1P 100
rv1n VCM V1N 100

* U for clock k steps uahead before clock k starts, after the flash has fired. Clocks 0 to 2
* warm the second integrator up. Cases, with the V2 that U aims at (the integrator does not
* land exactly on it, so the printed V2 and residue are the ones to read):
*   clock  V2      code  source   residue
*   3      +0.20   +1    forced   +0.40
*   4      -0.20   -1    forced   -0.40
*   5      +0.30   +2    forced   +0.40
*   6      -0.30   -2    forced   -0.40
*   7      +0.10    0    forced   +0.40
*   8      -0.10    0    forced   -0.40
*   9      +0.14   +1    flash    +0.16
*   10     -0.245  -2    flash    -0.18
*   11     +0.045   0    flash    +0.18
*   12     -0.14   -1    flash    -0.16
.param u3 = 0.40 u4 = -0.40 u5 = 0.60 u6 = -0.60 u7 = 0.20 u8 = -0.20
.param u9 = 0.28 u10 = -0.49 u11 = 0.09 u12 = -0.28
vu UPS UNS pwl(0 {u3}
+ {4*clock - uahead} {u3} {4*clock - uahead + 150p} {u4}
+ {5*clock - uahead} {u4} {5*clock - uahead + 150p} {u5}
+ {6*clock - uahead} {u5} {6*clock - uahead + 150p} {u6}
+ {7*clock - uahead} {u6} {7*clock - uahead + 150p} {u7}
+ {8*clock - uahead} {u7} {8*clock - uahead + 150p} {u8}
+ {9*clock - uahead} {u8} {9*clock - uahead + 150p} {u9}
+ {10*clock - uahead} {u9} {10*clock - uahead + 150p} {u10}
+ {11*clock - uahead} {u10} {11*clock - uahead + 150p} {u11}
+ {12*clock - uahead} {u11} {12*clock - uahead + 150p} {u12})
bup UPD 0 v = v(VCM) + v(UPS, UNS)/2
bun UND 0 v = v(VCM) - v(UPS, UNS)/2
rup UPD UP 100
run UND UN 100
rus UNS 0 1

* second integrator, its output is V2
xi2 V1P V1N UP UN V2P V2N V2P V2N VCM VCMI IB_INT2 LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB VDD VSS integrator2

* The run that holds P1 longer feeds the flash and the amplifier from a record of the first
* run's V2 instead. The integrator's clear leaves part of the previous V2, so its output
* would differ once P1 is longer, and the final values would belong to other inputs.
.param replay = 0
rlinkp V2P V2A {1m + replay*1e12}
rlinkn V2N V2B {1m + replay*1e12}
vrecp V2PR 0 pwl(0 {vcm} 1 {vcm})
vrecn V2NR 0 pwl(0 {vcm} 1 {vcm})
rrecp V2PR V2A {1e12 - replay*(1e12 - 10)}
rrecn V2NR V2B {1e12 - replay*(1e12 - 10)}

* coarse flash on V2, as in the channel
xcoarse V2A V2B T6 T7 T8 T9 T10 T11 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+ D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5
+ DR0 DR1 DR2 DR3 DR4 DR5 C0 C1 C2 C3 C4 C5 VDD VSS coarse_flash

* Forced codes for clocks 3 to 8: the code steps dlate after CLK rises, so each forced case
* starts P1 with the previous case's code, as the flash's latches would. The selection
* changes in P2, where the decoder ignores the code.
vcode CODE 0 pwl(0 0 {3*clock + low + dlate} 0 {3*clock + low + dlate + 100p} 1
+ {4*clock + low + dlate} 1 {4*clock + low + dlate + 100p} -1
+ {5*clock + low + dlate} -1 {5*clock + low + dlate + 100p} 2
+ {6*clock + low + dlate} 2 {6*clock + low + dlate + 100p} -2
+ {7*clock + low + dlate} -2 {7*clock + low + dlate + 100p} 0)
vforce FORCE 0 pwl(0 0 {3*clock + 5n} 0 {3*clock + 5.15n} 1 {9*clock + 5n} 1 {9*clock + 5.15n} 0)
rcode CODE 0 1
rforce FORCE 0 1

* pick the flash or the forced code for the amplifier, DB as the complement
bf0 F0S 0 v = v(FORCE)*{vdd}/(1 + exp(-20*(v(CODE) + 2.5))) + (1 - v(FORCE))*v(D0)
bf1 F1S 0 v = v(FORCE)*{vdd}/(1 + exp(-20*(v(CODE) + 1.5))) + (1 - v(FORCE))*v(D1)
bf2 F2S 0 v = v(FORCE)*{vdd}/(1 + exp(-20*(v(CODE) + 0.5))) + (1 - v(FORCE))*v(D2)
bf3 F3S 0 v = v(FORCE)*{vdd}/(1 + exp(-20*(v(CODE) - 0.5))) + (1 - v(FORCE))*v(D3)
bf4 F4S 0 v = v(FORCE)*{vdd}/(1 + exp(-20*(v(CODE) - 1.5))) + (1 - v(FORCE))*v(D4)
bf5 F5S 0 v = v(FORCE)*{vdd}/(1 + exp(-20*(v(CODE) - 2.5))) + (1 - v(FORCE))*v(D5)
bg0 G0S 0 v = v(FORCE)*({vdd} - v(F0S)) + (1 - v(FORCE))*v(DB0)
bg1 G1S 0 v = v(FORCE)*({vdd} - v(F1S)) + (1 - v(FORCE))*v(DB1)
bg2 G2S 0 v = v(FORCE)*({vdd} - v(F2S)) + (1 - v(FORCE))*v(DB2)
bg3 G3S 0 v = v(FORCE)*({vdd} - v(F3S)) + (1 - v(FORCE))*v(DB3)
bg4 G4S 0 v = v(FORCE)*({vdd} - v(F4S)) + (1 - v(FORCE))*v(DB4)
bg5 G5S 0 v = v(FORCE)*({vdd} - v(F5S)) + (1 - v(FORCE))*v(DB5)
rf0 F0S F0 100
rf1 F1S F1 100
rf2 F2S F2 100
rf3 F3S F3 100
rf4 F4S F4 100
rf5 F5S F5 100
rg0 G0S G0 100
rg1 G1S G1 100
rg2 G2S G2 100
rg3 G3S G3 100
rg4 G4S G4 100
rg5 G5S G5 100

* residue amplifier with its feedback nets joined, and the fine flash as its load
xres V2A V2B RP RN RP RN F0 F1 F2 F3 F4 F5 G0 G1 G2 G3 G4 G5 T4 T8 T12 VCM VCMI IB_RES
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VDDR VSS residue_amplifier
xfine RP RN T6 T8 T10 P1 P1B P1E P1EB FN0 FN1 FN2 FINE0 FINE1 FINE2 VDD VSS fine_flash

* Start the second integrator's switched-capacitor common-mode node near its bias.
.ic v(xi2.cmca)=0.8
.options klu

.save v(RP) v(RN) v(V2P) v(V2N) v(V2A) v(V2B) v(P1) v(P1E) v(P2E) v(CLK)
+ v(F0) v(F1) v(F2) v(F3) v(F4) v(F5) i(vddr) i(vires)

.control
set num_threads=1
set cases = ( 3 4 5 6 7 8 9 10 11 12 )
set codes = ( )
set failed = 0

* Run the real window first, then P1 held twice as long for the final values.
foreach run 1 2
  if $run = 1
    echo "running the 16 MHz window"
  else
    echo "running with P1 held twice as long on the recorded V2"
    alterparam stretch = 2
    alterparam replay = 1
    reset
    alter vrecp pwl = recordp
    alter vrecn pwl = recordn

    * force every case to the code that the amplifier used in the first run, so that a
    * flash decision near a threshold cannot flip on the recorded V2
    let tclock = 1.5*period
    let steps = vector(4 + 4*10)
    let steps[0] = 0
    let steps[1] = 0
    let steps[2] = 3*tclock + period/2 + dlate - 1n
    let steps[3] = 0
    let m = 0
    foreach c $codes
      let tedge = (3 + m)*tclock + period/2 + dlate
      let steps[4 + 4*m] = tedge
      let steps[5 + 4*m] = $c
      let steps[6 + 4*m] = tedge + tclock - 1n
      let steps[7 + 4*m] = $c
      let m = m + 1
    end
    alter vcode pwl = steps
    let forced = vector(6)
    let forced[0] = 0
    let forced[1] = 0
    let forced[2] = 3*tclock + 5n
    let forced[3] = 0
    let forced[4] = 3*tclock + 5.15n
    let forced[5] = 1
    alter vforce pwl = forced
  end
  let tclock = period/2*(1 + $run)
  let stop = 13*tclock + 2n
  let most = period/250
  tran 10p $&stop 0 $&most
  if length(v(RP)) = 0
    echo "transient $run did not run"
    let bad = $failed + 1
    set failed = "$&bad"
  end
  let res = v(RP) - v(RN)
  let v2 = v(V2A) - v(V2B)
  let half = supply/2

  * record V2 with each clock moved to its start in the longer run, dropping repeated times
  if $run = 1
    let points = length(time)
    let kept = 1
    let i = 1
    while i < points
      if time[i] > time[i - 1]
        let kept = kept + 1
      end
      let i = i + 1
    end
    let recordp = vector(2*kept)
    let recordn = vector(2*kept)
    let recordp[1] = v(V2P)[0]
    let recordn[1] = v(V2N)[0]
    let j = 1
    let i = 1
    while i < points
      if time[i] > time[i - 1]
        let recordp[2*j] = time[i] + floor(time[i]/period)*period/2
        let recordp[2*j + 1] = v(V2P)[i]
        let recordn[2*j] = recordp[2*j]
        let recordn[2*j + 1] = v(V2N)[i]
        let j = j + 1
      end
      let i = i + 1
    end
  end

  * Read R as P1E falls (the fine flash's earliest sampling edge), R just before P1
  * rises (the output short of P2), and V2 as P2E falls (the summing nodes open).
  set rends = ( )
  set rstarts = ( )
  set v2s = ( )
  foreach k $cases
    let tk = $k*tclock
    let tp1 = tk + period/2
    let tend = -1
    let tstart = -1
    let tsample = -1
    meas tran tend when v(P1E)=half fall=1 td=$&tp1
    meas tran tstart when v(P1)=half rise=1 td=$&tk
    meas tran tsample when v(P2E)=half fall=1 td=$&tk
    if (tend < 0) | (tstart < 0) | (tsample < 0)
      echo "case $k: an edge was not found"
      let bad = $failed + 1
      set failed = "$&bad"
      let tend = tk + tclock - 1n
      let tstart = tk + period/2
      let tsample = tstart - 2n
    end
    let before = tstart - 0.3n
    let rend = 1e3
    let rstart = 1e3
    let v2sample = 1e3
    meas tran rend find res at=$&tend
    meas tran rstart find res at=$&before
    meas tran v2sample find v2 at=$&tsample
    if (abs(rend) > 10) | (abs(rstart) > 10) | (abs(v2sample) > 10)
      echo "case $k: a value was not measured"
      let bad = $failed + 1
      set failed = "$&bad"
    end
    set rends = ( $rends "$&rend" )
    if $run = 1
      let code = -3
      foreach line F0 F1 F2 F3 F4 F5
        let level = 0
        meas tran level find v($line) at=$&tend
        if level > half
          let code = code + 1
        end
      end
      set codes = ( $codes "$&code" )
    end
    set rstarts = ( $rstarts "$&rstart" )
    set v2s = ( $v2s "$&v2sample" )
    if $run = 1
      let window = (tend - tk - period/2 - dlate)*1e9
      echo "case $k: V2 $&v2sample V, R $&rend V at P1E falling, $&window ns after a forced code"
    end
  end
  if $run = 1
    set shortr = ( $rends )
    set startr = ( $rstarts )
    set shortv2 = ( $v2s )

    * supply power of the block and its bias current over clock 11
    let t0 = 11*tclock
    let t1 = 12*tclock
    meas tran isupply avg i(vddr) from=$&t0 to=$&t1
    meas tran ibias avg i(vires) from=$&t0 to=$&t1
    let power = 1000*supply*(abs(isupply) + abs(ibias))
    set powerset = "$&power"
  else
    set finalr = ( $rends )
    set finalv2 = ( $v2s )
  end
end

* Error at the end of the window against the final value, in percent of the step from the
* output before P1 (the shorted output) to the final value. The final value is moved by four
* times any difference of the sampled V2 between the two runs. A case whose step is under
* 0.1 V is printed but not counted, because its percentage would show offset rather than
* settling; the bench fails unless eight of the ten cases count.
let settle_pct = 0
let counted = 0
let k = 1
foreach c $cases
  let rs = $shortr[$&k]
  let r0 = $startr[$&k]
  let rf = $finalr[$&k] + 4*($shortv2[$&k] - $finalv2[$&k])
  let dv = 1e6*($shortv2[$&k] - $finalv2[$&k])
  let step = abs(rf - r0)
  let error = 100*abs(rs - rf)/step
  if step < 0.1
    echo "case $c: R $&rs V against $&rf V, a step of $&step V, not counted"
  else
    echo "case $c: R $&rs V against $&rf V (V2 apart by $&dv uV), off by $&error %"
    let counted = counted + 1
    if error > settle_pct
      let settle_pct = error
    end
  end
  let k = k + 1
end
if counted < 8
  echo "only $&counted cases had a step of 0.1 V or more"
  let bad = $failed + 1
  set failed = "$&bad"
end

* gain from the two forced cases at V2 = +-0.1 V with the middle code
let residue_gain = ($finalr[5] - $finalr[6])/($finalv2[5] - $finalv2[6])
let power_mw = $powerset
if $failed > 0
  echo "$failed checks failed"
  let settle_pct = 1e3
  let residue_gain = 0
  let power_mw = 1e3
end
echo "settle_pct = $&settle_pct"
echo "residue_gain = $&residue_gain"
echo "power_mw = $&power_mw"
.endc

.end
