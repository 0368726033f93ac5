fine flash thresholds for the model

* Comparator k is searched in clocks k*steps to (k + 1)*steps - 1. Each search is a 1 pF
* integrator: after each decision a current window in P2 moves it by that clock's step,
* down if F was high, and R takes the new value before the next P1.
.param tclk = {62.5n*(1 + 3*lowpower)}
.param t0 = 2n
.param steps = 8
.param first = 0.025
.param tu = {t0 + 0.6*tclk}
.param wu = {0.1*tclk}
.param area = {1p/(wu + 1n)}
.csparam tclk = {tclk}
.csparam nsteps = {steps}
.csparam first = {first}

* supplies, reference and common mode
vdd VDD 0 {vdd}
vss VSS 0 0
vrp VREFPS 0 {vrefp}
rrp VREFPS VREFP 10
vrn VREFNS 0 {vrefn}
rrn VREFNS VREFN 10
vcm VCMS 0 {vcm}

* ladder and phases, P1 while CLK is high
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS reference_ladder
vclk CLKS 0 pulse(0 {vdd} {t0} 150p 150p {tclk/2 - 150p} {tclk})
rclk CLKS CLK 100
xclock CLK P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS clock_generator

* slot of each search and its update windows
vs0 S0 0 pulse(0 1 {t0 - 0.3*tclk} 1n 1n {steps*tclk - 1n} 1)
vs1 S1 0 pulse(0 1 {t0 + (steps - 0.3)*tclk} 1n 1n {steps*tclk - 1n} 1)
vs2 S2 0 pulse(0 1 {t0 + (2*steps - 0.3)*tclk} 1n 1n {steps*tclk - 1n} 1)
vu U 0 pulse(0 {area} {tu} 1n 1n {wu} {tclk})
bstep STEP 0 v = first*pow(2, -floor((time - t0)/tclk) + steps*floor(floor((time - t0)/tclk)/steps))

* search states
bm0 0 M0 i = v(S0)*v(U)*v(STEP)*(v(F0) > {vdd/2} ? -1 : 1)
bm1 0 M1 i = v(S1)*v(U)*v(STEP)*(v(F1) > {vdd/2} ? -1 : 1)
bm2 0 M2 i = v(S2)*v(U)*v(STEP)*(v(F2) > {vdd/2} ? -1 : 1)
cm0 M0 0 1p
cm1 M1 0 1p
cm2 M2 0 1p
rm0 M0 0 1e12
rm1 M1 0 1e12
rm2 M2 0 1e12

* R about VCM from the searches, behind the residue amplifier's output resistance
br RD 0 v = v(S0)*(-0.2 + v(M0)) + v(S1)*v(M1) + v(S2)*(0.2 + v(M2))
erp RPS VCMS RD 0 0.5
ern RNS VCMS RD 0 -0.5
rrpo RPS RP 1k
rrno RNS RN 1k

* fine flash
xfine RP RN T6 T8 T10 P1 P1B P1E P1EB F0 F1 F2 FR0 FR1 FR2 VDD VSS fine_flash

.options klu

.control
set num_threads=1
save M0 M1 M2 RP RN
let limit = 2*first - 2*first/2^nsteps
let tstop = 2e-9 + (3*nsteps + 0.3)*tclk
tran 10p $&tstop 0 2n
set failed = 0
if length(v(M0)) < 10
  echo "the transient did not run"
  set failed = 1
end
let m = vector(3)
let m[0] = v(M0)[length(v(M0)) - 1]
let m[1] = v(M1)[length(v(M1)) - 1]
let m[2] = v(M2)[length(v(M2)) - 1]
let k = 0
while k < 3
  let nominal = 0.2*(k - 1)
  let threshold = nominal + m[k]
  let mv = 1000*m[k]
  echo "fine comparator $&k: threshold $&threshold V, $&mv mV from nominal"
  if abs(m[k]) >= limit - 1e-5
    echo "fine comparator $&k: the search ended at its limit"
    set failed = 1
  end
  let k = k + 1
end
let fine_threshold0_v = -0.2 + m[0]
let fine_threshold1_v = m[1]
let fine_threshold2_v = 0.2 + m[2]
if $failed > 0
  let fine_threshold0_v = 1e3
  let fine_threshold1_v = 1e3
  let fine_threshold2_v = 1e3
end
echo "fine_threshold0_v = $&fine_threshold0_v"
echo "fine_threshold1_v = $&fine_threshold1_v"
echo "fine_threshold2_v = $&fine_threshold2_v"
.endc
