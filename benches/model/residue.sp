residue amplifier gain and settling for the model

* Clocks 2 and 3 amplify V2 = +0.06 and +0.14 V, both on code +1, in the real window;
* clock 3 then holds P1 three times as long for the final value. Clock 1 only warms
* the flash, whose gates take their first tap charge in that P1: at ff and 105 C its
* decision came out as code 3 for V2 = +0.14 V.
.param period = {62.5n*(1 + 3*lowpower)}
.param v2a = 0.14
.param v2b = 0.06
.csparam period = {period}
.csparam supply = {vdd}

* supplies and levels
vdd VDD 0 {vdd}
vss VSS 0 0
vlp LOWPOWER 0 {lowpower*vdd}
vcm VCMS 0 {vcm}
rcm VCMS VCM 100
vrp VREFPS 0 {vrefp}
rrp VREFPS VREFP 100
vrn VREFNS 0 {vrefn}
rrn VREFNS VREFN 100

* bias, ladder and clock, P1 while CLK is high
xbias LOWPOWER IB_INT1 IB_INT2 IB_RES VCMI VDD VSS bias
vbi1 IB_INT1 VSS 0
vbi2 IB_INT2 VSS 0
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS reference_ladder
vclk CLKS 0 pwl(0 0 {period/2} 0 {period/2 + 150p} {vdd} {period} {vdd} {period + 150p} 0
+ {1.5*period} 0 {1.5*period + 150p} {vdd} {2*period} {vdd} {2*period + 150p} 0
+ {2.5*period} 0 {2.5*period + 150p} {vdd} {3*period} {vdd} {3*period + 150p} 0
+ {3.5*period} 0 {3.5*period + 150p} {vdd} {5*period} {vdd} {5*period + 150p} 0)
rclk CLKS CLK 100
xclock CLK P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS clock_generator

* V2 about VCM behind the second integrator's closed-loop output resistance, moved in
* the middle of P1 so that each P2 samples a settled value
vv2 V2D 0 pwl(0 {v2a} {1.75*period} {v2a} {1.75*period + 150p} {v2b}
+ {2.75*period} {v2b} {2.75*period + 150p} {v2a})
rv2d V2D 0 1
ev2p V2PS VCMS V2D 0 0.5
ev2n V2NS VCMS V2D 0 -0.5
rv2p V2PS V2P 2k
rv2n V2NS V2N 2k

* coarse flash, residue amplifier with its feedback nets joined, fine flash as the load
xcoarse V2P V2N T6 T7 T8 T9 T10 T11 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+ D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5
+ DR0 DR1 DR2 DR3 DR4 DR5 C0 C1 C2 C3 C4 C5 VDD VSS coarse_flash
xres V2P V2N RP RN RP RN D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 T4 T8 T12 VCM VCMI IB_RES
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS residue_amplifier
xfine RP RN T6 T8 T10 P1 P1B P1E P1EB FN0 FN1 FN2 FINE0 FINE1 FINE2 VDD VSS fine_flash

.options klu

.control
set num_threads=1
set failed = 0
save RP RN V2P V2N P1 P1E P2E D0 D1 D2 D3 D4 D5
let stop = 5*period + 2n
let most = period/250
tran 10p $&stop 0 $&most
if length(v(RP)) < 10
  echo "the transient did not run"
  set failed = 1
end
let res = v(RP) - v(RN)
let v2 = v(V2P) - v(V2N)
let half = supply/2

* each clock: R as P1E falls, R before P1 rises (the shorted output), V2 as P2E falls,
* and the coarse code
let rwin = vector(4)
let rstart = vector(4)
let v2s = vector(4)
let codes = vector(4)
foreach k 1 2 3
  let tk = $k*period
  let tend = -1
  let tstart = -1
  let tsample = -1
  meas tran tstart when v(P1)=half rise=1 td=$&tk
  meas tran tend when v(P1E)=half fall=1 td=$&tstart
  meas tran tsample when v(P2E)=half fall=1 td=$&tk
  if (tend < 0) | (tstart < 0) | (tsample < 0)
    echo "clock $k: an edge was not found"
    set failed = 1
  end
  if $k = 3
    * the window of clock 3 ends as far after P1 rises as that of clock 1
    let tend = tstart + rwin_offset
  end
  if $k = 1
    let rwin_offset = tend - tstart
  end
  let before = tstart - 0.3n
  let rend = 1e3
  let rbefore = 1e3
  let v2sample = 1e3
  meas tran rend find res at=$&tend
  meas tran rbefore find res at=$&before
  meas tran v2sample find v2 at=$&tsample
  if (abs(rend) > 10) | (abs(rbefore) > 10) | (abs(v2sample) > 10)
    echo "clock $k: a value was not measured"
    set failed = 1
  end
  let code = -3
  foreach line D0 D1 D2 D3 D4 D5
    let level = 0
    meas tran level find v($line) at=$&tend
    if level > half
      let code = code + 1
    end
  end
  let rwin[$k] = rend
  let rstart[$k] = rbefore
  let v2s[$k] = v2sample
  let codes[$k] = code
  echo "clock $k: V2 $&v2sample V, code $&code, R $&rend V at the end of the window"
end

* final value of clock 3 late in its long P1
let tfinal = 5*period - 2n
let rfinal = 1e3
meas tran rfinal find res at=$&tfinal
if abs(rfinal) > 10
  echo "the final value was not measured"
  set failed = 1
end
if (codes[2] <> 1) | (codes[3] <> 1)
  echo "the coarse code was not +1 in clocks 2 and 3"
  set failed = 1
end

let res_gain = (rwin[3] - rwin[2])/(v2s[3] - v2s[2])
let res_settle = (rfinal - rwin[3])/(rfinal - rstart[3])
echo "clock 3: R $&rfinal V at the end of the long P1"
if $failed > 0
  let res_gain = 1e3
  let res_settle = 1e3
end
echo "res_gain = $&res_gain"
echo "res_settle = $&res_settle"
.endc
