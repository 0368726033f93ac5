residue amplifier settling within its window

* Every clock gives P2 half a period and then holds P1 for 150 ns (600 ns in quarter bias).
* The error is read where the fine flash fires in a clock of half a period, against the end
* of the same P1, so both readings share the sampled V2, the flash's code and the
* amplifier's history.
.param period = {62.5n*(1 + 3*lowpower)}
.param low = {period/2}
.param hold = {150n*(1 + 3*lowpower)}
.param clock = {low + hold}
.csparam period = {period}
.csparam hold = {hold}
.csparam clock = {clock}
.csparam supply = {vdd}

* supplies, reference and common mode through their source resistance
vdd VDDS 0 {vdd}
rdd VDDS VDD 0.5
vss VSS 0 0
vlp LOWPOWER 0 {lowpower*vdd}
vcm VCMS 0 {vcm}
rcm VCMS VCM 10
vrp VREFPS 0 {vrefp}
rrp VREFPS VREFP 10
vrn VREFNS 0 {vrefn}
rrn VREFNS VREFN 10

* clock with 150 ps edges
vclk CLKS 0 pulse(0 {vdd} {low} 150p 150p {hold - 150p} {clock})
rclk CLKS CLK 50

* V2 for each case, stepped a period into the P1 before it, after that P1's window, so it has
* settled long before the flash and the amplifier sample it. Clocks 0 and 1 warm up on the
* first case.
*   case  V2      code  residue
*   1     +0.04    0    +0.16
*   2     -0.04    0    -0.16
*   3     +0.06   +1    -0.16
*   4     -0.06   -1    +0.16
*   5     +0.14   +1    +0.16
*   6     -0.14   -1    -0.16
*   7     +0.24   +2    +0.16
*   8     -0.24   -2    -0.16
*   9     +0.34   +3    +0.16
*   10    -0.34   -3    -0.16
*   11    +0.40   +3    +0.40
*   12    -0.40   -3    -0.40
.param warm = 2
.param ahead = {clock - low - period}
.csparam warm = {warm}
.param v1 = 0.04 v2 = -0.04 v3 = 0.06 v4 = -0.06 v5 = 0.14 v6 = -0.14
.param v7 = 0.24 v8 = -0.24 v9 = 0.34 v10 = -0.34 v11 = 0.40 v12 = -0.40
vdiff DIFF 0 pwl(0 {v1}
+ {(warm + 1)*clock - ahead} {v1} {(warm + 1)*clock - ahead + 150p} {v2}
+ {(warm + 2)*clock - ahead} {v2} {(warm + 2)*clock - ahead + 150p} {v3}
+ {(warm + 3)*clock - ahead} {v3} {(warm + 3)*clock - ahead + 150p} {v4}
+ {(warm + 4)*clock - ahead} {v4} {(warm + 4)*clock - ahead + 150p} {v5}
+ {(warm + 5)*clock - ahead} {v5} {(warm + 5)*clock - ahead + 150p} {v6}
+ {(warm + 6)*clock - ahead} {v6} {(warm + 6)*clock - ahead + 150p} {v7}
+ {(warm + 7)*clock - ahead} {v7} {(warm + 7)*clock - ahead + 150p} {v8}
+ {(warm + 8)*clock - ahead} {v8} {(warm + 8)*clock - ahead + 150p} {v9}
+ {(warm + 9)*clock - ahead} {v9} {(warm + 9)*clock - ahead + 150p} {v10}
+ {(warm + 10)*clock - ahead} {v10} {(warm + 10)*clock - ahead + 150p} {v11}
+ {(warm + 11)*clock - ahead} {v11} {(warm + 11)*clock - ahead + 150p} {v12})
rdiff DIFF 0 1
bv2p V2PS 0 v = {vcm} + v(DIFF)/2
bv2n V2NS 0 v = {vcm} - v(DIFF)/2
rv2p V2PS V2P 100
rv2n V2NS V2N 100

* clock, bias and ladder as in the channel
xclock CLK P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS clock_generator
xbias LOWPOWER IB_INT1 IB_INT2 IB_RES VCMI VDD VSS bias
vbi1 IB_INT1 VSS 0
vbi2 IB_INT2 VSS 0
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS reference_ladder

* coarse flash, residue amplifier and fine flash with the channel's instance lines
xcoarse V2P V2N T6 T7 T8 T9 T10 T11 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+ D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5
+ DR0 DR1 DR2 DR3 DR4 DR5 COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 VDD VSS coarse_flash
xres V2P V2N RP RN RP RN D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 T4 T8 T12 VCM VCMI IB_RES
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS residue_amplifier
xfine RP RN T6 T8 T10 P1 P1B P1E P1EB F0 F1 F2 FINE0 FINE1 FINE2 VDD VSS fine_flash

* wire loads of the channel on the same nets
cwp1 P1 VSS 80f
cwp1b P1B VSS 80f
cwp1e P1E VSS 60f
cwp1eb P1EB VSS 60f
cwp2 P2 VSS 80f
cwp2b P2B VSS 80f
cwp2e P2E VSS 60f
cwp2eb P2EB VSS 60f
cwv2p V2P VSS 40f
cwv2n V2N VSS 40f
cwrp RP VSS 15f
cwrn RN VSS 15f

.options klu

.save v(RP) v(RN) v(V2P) v(V2N) v(CLK) v(P1) v(P1E) v(P2E)
+ v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)

.control
set num_threads=1
set failed = 0
set cases = ( 1 2 3 4 5 6 7 8 9 10 11 12 )

let stop = ($&warm + 12)*clock + 2n
let most = period/250
tran 10p $&stop 0 $&most
if length(v(RP)) = 0
  echo "the transient did not run"
  let bad = $failed + 1
  set failed = "$&bad"
end

let res = v(RP) - v(RN)
let v2 = v(V2P) - v(V2N)
let half = supply/2

* In each case read V2 as P2E falls, R where P1E falls in a clock of half a period, and R
* 50 ns and 1 ns before the clock ends P1.
let settle_pct = 0
foreach k $cases
  let tk = ($k + $&warm - 1)*clock
  let tsample = -1
  let tstart = -1
  let tfall = -1
  meas tran tsample when v(P2E)=half fall=1 td=$&tk
  meas tran tstart when v(P1)=half rise=1 td=$&tk
  meas tran tfall when v(P1E)=half fall=1 td=$&tstart
  if (tsample < 0) | (tstart < 0) | (tfall < tstart + hold/2)
    echo "case $k: an edge was not found"
    let bad = $failed + 1
    set failed = "$&bad"
    let tsample = tk + period/2 - 2n
    let tstart = tk + period/2
    let tfall = tstart + hold
  end
  let tedge = tfall - hold + period/2
  let tfinal = tk + clock - 1n
  let tlate = tfinal - 50n
  let v2sample = 1e3
  let rwindow = 1e3
  let rlate = 1e3
  let rfinal = 1e3
  meas tran v2sample find v2 at=$&tsample
  meas tran rwindow find res at=$&tedge
  meas tran rlate find res at=$&tlate
  meas tran rfinal find res at=$&tfinal
  if (abs(v2sample) > 10) | (abs(rwindow) > 10) | (abs(rlate) > 10) | (abs(rfinal) > 10)
    echo "case $k: a value was not measured"
    let bad = $failed + 1
    set failed = "$&bad"
  end

  * coarse code from the thermometer lines that the amplifier decodes
  let code = -3
  foreach line D0 D1 D2 D3 D4 D5
    let level = 0
    meas tran level find v($line) at=$&tedge
    if level > half
      let code = code + 1
    end
  end

  * Error in percent of the final value. The final value must be the residue of the code
  * and must have stopped moving, or a stuck or saturated amplifier would read as settled.
  let ideal = 4*(v2sample - 0.1*code)
  let error = 100*abs(rwindow - rfinal)/(abs(rfinal) + 1e-9)
  let drift = 100*abs(rfinal - rlate)/(abs(rfinal) + 1e-9)
  let window = (tedge - tstart)*1e9
  echo "case $k: V2 $&v2sample V, code $&code, R $&rwindow V at $&window ns into P1, final $&rfinal V (4(V2 - D1) = $&ideal V), off by $&error %"
  if (abs(rfinal) < 0.1) | (abs(rfinal - ideal) > 0.1)
    echo "case $k: the final residue is not the residue of V2 and its code"
    let bad = $failed + 1
    set failed = "$&bad"
  end
  if drift > 0.05
    echo "case $k: R still moved by $&drift % in the last 50 ns"
    let bad = $failed + 1
    set failed = "$&bad"
  end
  if error > settle_pct
    let settle_pct = error
  end
end

if $failed > 0
  echo "$failed checks failed"
  let settle_pct = 1e3
end
echo "settle_pct = $&settle_pct"
.endc

.end
