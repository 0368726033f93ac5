integrator2 step and settling for the model

.param tclk = {62.5n*(1+3*lowpower)}
.param tstep = {2n + 5.5*tclk}
.param v1step = 0.2
.csparam tclk = {tclk}
.csparam tstep = {tstep}
.csparam supply = {vdd}
.csparam v1step = {v1step}

* supplies, the second integrator on its own source for its power
vdd VDD 0 {vdd}
vdd2 VDD2 0 {vdd}
vss VSS 0 0
vlp LOWPOWER 0 {lowpower*vdd}
vcm VCMS 0 {vcm}
rcm VCMS VCM 100
vrp VREFPS 0 {vrefp}
rrp VREFPS VREFP 100
vrn VREFNS 0 {vrefn}
rrn VREFNS VREFN 100

* bias, ladder and phases
xbias LOWPOWER IB_INT1 IB_INT2 IB_RES VCMI VDD VSS bias
vbi1 IB_INT1 VSS 0
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS reference_ladder
vclk CLKS 0 pulse(0 {vdd} 2n 150p 150p {tclk/2 - 150p} {tclk})
rclk CLKS CLK 100
xclock CLK P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS clock_generator

* clear for two clocks, released in the middle of P1, then four clocks for the CMFB to settle
vclr CLRS 0 pwl(0 {vdd} {2n + 1.75*tclk} {vdd} {2n + 1.75*tclk + 150p} 0)
vclrb CLRBS 0 pwl(0 0 {2n + 1.75*tclk} 0 {2n + 1.75*tclk + 150p} {vdd})
rclr CLRS CLR 100
rclrb CLRBS CLRB 100

* V1 at zero, to -v1step early in the P1 before the step, then to +v1step as P2 begins, U at zero
vv1p V1PS 0 pwl(0 {vcm} {tstep - tclk/2 + 2n} {vcm} {tstep - tclk/2 + 2.15n} {vcm - v1step/2}
+ {tstep} {vcm - v1step/2} {tstep + 150p} {vcm + v1step/2})
vv1n V1NS 0 pwl(0 {vcm} {tstep - tclk/2 + 2n} {vcm} {tstep - tclk/2 + 2.15n} {vcm + v1step/2}
+ {tstep} {vcm + v1step/2} {tstep + 150p} {vcm - v1step/2})
rv1p V1PS V1P 100
rv1n V1NS V1N 100
rup VCM UP 100
run VCM UN 100

* second integrator
xi2 V1P V1N UP UN V2P V2N V2P V2N VCM VCMI IB_INT2 LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB VDD2 VSS integrator2

* coarse flash on V2
xcoarse V2P V2N T6 T7 T8 T9 T10 T11 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+ D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5
+ DR0 DR1 DR2 DR3 DR4 DR5 C0 C1 C2 C3 C4 C5 VDD VSS coarse_flash

* residue amplifier on V2, decoding the flash
xres V2P V2N RP RN RP RN D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 T4 T8 T12 VCM VCMI IB_RES
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS residue_amplifier


* Start the CMFB node near its bias.
.ic v(xi2.cmca)=0.8
* Guide the operating point to the OTAs' working cascode bias. Without it the
* operating point of this deck did not converge in 30 minutes at ss, -40 C and
* quarter bias. The name without a dot is the extracted first integrator's.
.nodeset v(xi2.xota.vcn)=1.0

.options klu

.control
set num_threads=1

* run to one clock and a half past the step
save V2P V2N P2E
let tmax = tstep + 1.5*tclk
let tres = tclk/250
tran $&tres $&tmax

let v2 = v(V2P) - v(V2N)
* Read V2 as the residue amplifier and the coarse flash sample it, 0.2 ns before
* P2E starts to fall and its edge couples through their switches into V2, and
* late in the following P1, where it has settled.
let edge = 0.95*supply
let t_edge = -1
let v2_sample = 1e3
let v2_final = 1e3
let v2_before = 1e3
meas tran t_edge when v(P2E)=edge fall=1 td=$&tstep
let t_sample = t_edge - 200p
let t_final = t_sample + tclk/2 - 2n
meas tran v2_sample find v2 at=$&t_sample
meas tran v2_final find v2 at=$&t_final
meas tran v2_before find v2 at=$&tstep

* V2 step against 0.25 x the V1 step on C3 and 0.25 x V1 integrated on C2
let int2_gain = (v2_final - v2_before)/(0.25*2*v1step + 0.25*v1step)
let int2_settle = (v2_final - v2_sample)/(v2_final - v2_before)
let v2_step = v2_final - v2_before
let v2_step_mv = 1000*v2_step
let v1_step = v1step
echo "V2 stepped by $&v2_step_mv mV"
if (t_edge < 0) | (abs(v2_sample) > 10) | (abs(v2_final) > 10) | (abs(v2_before) > 10)
  echo "a value of V2 was not measured"
  let int2_gain = 1e3
  let int2_settle = 1e3
  let v2_step = 1e3
end
echo "int2_gain = $&int2_gain"
echo "v2_step = $&v2_step"
echo "v1_step = $&v1_step"
echo "int2_settle = $&int2_settle"
.endc

.end
