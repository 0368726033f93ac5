coarse flash thresholds for the model

* Clock s of a run decides on the V2 set during the P2 before it. Each binary search is
* a 1 pF integrator: in the P1 after its decision a current window moves it by the step
* of that clock, down if D was high, and V2 takes the next search's value at 0.34 clock.
.param tclk = {62.5n*(1 + 3*lowpower)}
.param t0 = 2n
.param tv = {t0 + 0.34*tclk}
.param tu = {t0 + 0.12*tclk}
.param wu = {0.16*tclk}
.param area = {1p/(wu + 1n)}
.param half = {vdd/2}
.param tstep = {t0 + tclk}

* searches of the first run: count comparators from first, steps each; eight steps resolve 0.4 mV
.param steps = 8
.param count = 6 first = 0
.param nmain = {steps*count}
.param cycle = {max(count, 1)*tclk}
* decision timing after the searches, 1 in the nominal run
.param timing = 0
* common-mode run: 1 for the two searches of the worst comparator at VCM +30 and -30 mV
.param cm = 0 nomw = 0
.param w0 = 0 w1 = 0 w2 = 0 w3 = 0 w4 = 0 w5 = 0
.csparam tclk = {tclk}
.csparam nsteps = {steps}
.csparam mismatch = {MC_MM_SWITCH}

* supplies, the flash on its own source for its power
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vlp lowpowers 0 {lowpower*vdd}
rlp lowpowers lowpower 100

* reference and common mode through 10 Ohm
vrefp vrefps 0 {vrefp}
rrefp vrefps vrefp 10
vrefn vrefns 0 {vrefn}
rrefn vrefns vrefn 10
vcm vcms 0 {vcm}
rcm vcms vcm 10

* bias, ladder and phases; the integrator bias outputs sink into diodes as in their OTAs
xbias lowpower ib1 ib2 ibres vcmi vdd 0 bias
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 reference_ladder
vclk clks 0 pulse(0 {vdd} {t0} 150p 150p {tclk/2 - 150p} {tclk})
rclk clks clk 100
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clock_generator

* windows of the search, the all-low clock and the timing clocks
vws ws 0 pwl(0 1 {tv + nmain*tclk - 500p} 1 {tv + nmain*tclk + 500p} 0)
vwp wp 0 pwl(0 0 {tv + nmain*tclk - 500p} 0 {tv + nmain*tclk + 500p} {timing} {tv + (nmain + 1)*tclk - 500p} {timing} {tv + (nmain + 1)*tclk + 500p} 0)
vwc wc 0 pwl(0 0 {tv - 500p} 0 {tv + 500p} {cm} {tv + 2*steps*tclk - 500p} {cm} {tv + 2*steps*tclk + 500p} 0)

* slot of each comparator in the search, and its update window in the P1 after the decision
vs0 s0 0 pulse(0 1 {(0 >= first && 0 < first + count) ? tv + (0 - first)*tclk - 500p : 1} 1n 1n {min(tclk - 1n, cycle - 3n)} {cycle})
vs1 s1 0 pulse(0 1 {(1 >= first && 1 < first + count) ? tv + (1 - first)*tclk - 500p : 1} 1n 1n {min(tclk - 1n, cycle - 3n)} {cycle})
vs2 s2 0 pulse(0 1 {(2 >= first && 2 < first + count) ? tv + (2 - first)*tclk - 500p : 1} 1n 1n {min(tclk - 1n, cycle - 3n)} {cycle})
vs3 s3 0 pulse(0 1 {(3 >= first && 3 < first + count) ? tv + (3 - first)*tclk - 500p : 1} 1n 1n {min(tclk - 1n, cycle - 3n)} {cycle})
vs4 s4 0 pulse(0 1 {(4 >= first && 4 < first + count) ? tv + (4 - first)*tclk - 500p : 1} 1n 1n {min(tclk - 1n, cycle - 3n)} {cycle})
vs5 s5 0 pulse(0 1 {(5 >= first && 5 < first + count) ? tv + (5 - first)*tclk - 500p : 1} 1n 1n {min(tclk - 1n, cycle - 3n)} {cycle})
vu0 u0 0 pulse(0 {area} {(0 >= first && 0 < first + count) ? tu + (1 - first)*tclk - 500p : 1} 1n 1n {wu} {cycle})
vu1 u1 0 pulse(0 {area} {(1 >= first && 1 < first + count) ? tu + (2 - first)*tclk - 500p : 1} 1n 1n {wu} {cycle})
vu2 u2 0 pulse(0 {area} {(2 >= first && 2 < first + count) ? tu + (3 - first)*tclk - 500p : 1} 1n 1n {wu} {cycle})
vu3 u3 0 pulse(0 {area} {(3 >= first && 3 < first + count) ? tu + (4 - first)*tclk - 500p : 1} 1n 1n {wu} {cycle})
vu4 u4 0 pulse(0 {area} {(4 >= first && 4 < first + count) ? tu + (5 - first)*tclk - 500p : 1} 1n 1n {wu} {cycle})
vu5 u5 0 pulse(0 {area} {(5 >= first && 5 < first + count) ? tu + (6 - first)*tclk - 500p : 1} 1n 1n {wu} {cycle})

* timing clocks: comparator k at its threshold +5 mV, then -5 mV, so D rises and falls
vt0 e0 0 pulse(0 {timing} {tv + (nmain + 1)*tclk - 500p} 1n 1n {2*tclk - 1n} 1)
vt1 e1 0 pulse(0 {timing} {tv + (nmain + 3)*tclk - 500p} 1n 1n {2*tclk - 1n} 1)
vt2 e2 0 pulse(0 {timing} {tv + (nmain + 5)*tclk - 500p} 1n 1n {2*tclk - 1n} 1)
vt3 e3 0 pulse(0 {timing} {tv + (nmain + 7)*tclk - 500p} 1n 1n {2*tclk - 1n} 1)
vt4 e4 0 pulse(0 {timing} {tv + (nmain + 9)*tclk - 500p} 1n 1n {2*tclk - 1n} 1)
vt5 e5 0 pulse(0 {timing} {tv + (nmain + 11)*tclk - 500p} 1n 1n {2*tclk - 1n} 1)
vod od 0 pulse(0.005 -0.005 {tv + (nmain + 2)*tclk - 500p} 1n 1n {tclk - 1n} {2*tclk})

* common-mode searches, alternating clocks
vsc0 sc0 0 pulse(0 1 {tv - 500p} 1n 1n {tclk - 1n} {2*tclk})
vsc1 sc1 0 pulse(0 1 {tv + tclk - 500p} 1n 1n {tclk - 1n} {2*tclk})
vuc0 uc0 0 pulse(0 {area} {tu + tclk - 500p} 1n 1n {wu} {2*tclk})
vuc1 uc1 0 pulse(0 {area} {tu + 2*tclk - 500p} 1n 1n {wu} {2*tclk})

* step of each search clock, halving from 50 mV
bstep step 0 v = 0.1*pow(2, -1 - floor((time - tstep)/cycle))
bstepc stepc 0 v = 0.1*pow(2, -1 - floor((time - tstep)/(2*tclk)))

* search states
bm0 0 m0 i = v(ws)*v(u0)*v(step)*(v(d0) > half ? -1 : 1)
bm1 0 m1 i = v(ws)*v(u1)*v(step)*(v(d1) > half ? -1 : 1)
bm2 0 m2 i = v(ws)*v(u2)*v(step)*(v(d2) > half ? -1 : 1)
bm3 0 m3 i = v(ws)*v(u3)*v(step)*(v(d3) > half ? -1 : 1)
bm4 0 m4 i = v(ws)*v(u4)*v(step)*(v(d4) > half ? -1 : 1)
bm5 0 m5 i = v(ws)*v(u5)*v(step)*(v(d5) > half ? -1 : 1)
bdw dw 0 v = w0*v(d0) + w1*v(d1) + w2*v(d2) + w3*v(d3) + w4*v(d4) + w5*v(d5)
bmc0 0 mc0 i = v(wc)*v(uc0)*v(stepc)*(v(dw) > half ? -1 : 1)
bmc1 0 mc1 i = v(wc)*v(uc1)*v(stepc)*(v(dw) > half ? -1 : 1)
cm0 m0 0 1p
cm1 m1 0 1p
cm2 m2 0 1p
cm3 m3 0 1p
cm4 m4 0 1p
cm5 m5 0 1p
cmc0 mc0 0 1p
cmc1 mc1 0 1p
rm0 m0 0 1e12
rm1 m1 0 1e12
rm2 m2 0 1e12
rm3 m3 0 1e12
rm4 m4 0 1e12
rm5 m5 0 1e12
rmc0 mc0 0 1e12
rmc1 mc1 0 1e12

* V2 from the searches. A B-source loaded by the circuit slows every time step to a
* crawl here, so the differential and common-mode values reach V2 through E-sources.
bv2 v2d 0 v = v(ws)*(v(s0)*(-0.25 + v(m0)) + v(s1)*(-0.15 + v(m1)) + v(s2)*(-0.05 + v(m2))
+ + v(s3)*(0.05 + v(m3)) + v(s4)*(0.15 + v(m4)) + v(s5)*(0.25 + v(m5)))
+ - 0.4*v(wp)
+ + v(e0)*(-0.25 + v(m0) + v(od)) + v(e1)*(-0.15 + v(m1) + v(od)) + v(e2)*(-0.05 + v(m2) + v(od))
+ + v(e3)*(0.05 + v(m3) + v(od)) + v(e4)*(0.15 + v(m4) + v(od)) + v(e5)*(0.25 + v(m5) + v(od))
+ + v(wc)*(nomw + v(sc0)*v(mc0) + v(sc1)*v(mc1))
bcm v2c 0 v = 0.03*v(wc)*(v(sc0) - v(sc1))
ecm v2m vcms v2c 0 1
ev2p v2ps v2m v2d 0 0.5
ev2n v2ns v2m v2d 0 -0.5

* V2 behind the second integrator's closed-loop output resistance
rv2p v2ps v2p 2k
rv2n v2ns v2n 2k

* coarse flash, and the residue amplifier on V2 and D as in the channel
xdut v2p v2n t6 t7 t8 t9 t10 t11 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 dr0 dr1 dr2 dr3 dr4 dr5 c0 c1 c2 c3 c4 c5 vddf 0 coarse_flash
xres v2p v2n rp rn rp rn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 t4 t8 t12 vcm vcmi ibres
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 residue_amplifier

.options klu

.control
set num_threads=1
save v(m0) v(m1) v(m2) v(m3) v(m4) v(m5)
set failed = 0
let limit = 0.1 - 0.2/2^nsteps

* Keep the largest step at 6.25 ns in both speeds, as the comparator bench does, so that
* the floating gates keep their charge.
let tmax = 6.25e-9
let tstop = 2e-9 + (6*nsteps + 0.35)*tclk
tran 10p $&tstop 0 $&tmax
if length(v(m0)) < 10
  echo "the transient did not run"
  set failed = 1
end
let error = vector(6)
let error[0] = v(m0)[length(v(m0)) - 1]
let error[1] = v(m1)[length(v(m1)) - 1]
let error[2] = v(m2)[length(v(m2)) - 1]
let error[3] = v(m3)[length(v(m3)) - 1]
let error[4] = v(m4)[length(v(m4)) - 1]
let error[5] = v(m5)[length(v(m5)) - 1]
let threshold = vector(6)
let k = 0
while k < 6
  let threshold[k] = 0.1*(k - 2.5) + error[k]
  let mv = 1000*error[k]
  let v = threshold[k]
  echo "coarse comparator $&k: threshold $&v V, $&mv mV from nominal"
  if abs(error[k]) >= limit - 1e-5
    echo "coarse comparator $&k: the search ended at its limit"
    set failed = 1
  end
  let k = k + 1
end
if $failed > 0
  let threshold = 1e3 + 0*threshold
end
let coarse_threshold0_v = threshold[0]
let coarse_threshold1_v = threshold[1]
let coarse_threshold2_v = threshold[2]
let coarse_threshold3_v = threshold[3]
let coarse_threshold4_v = threshold[4]
let coarse_threshold5_v = threshold[5]
echo "coarse_threshold0_v = $&coarse_threshold0_v"
echo "coarse_threshold1_v = $&coarse_threshold1_v"
echo "coarse_threshold2_v = $&coarse_threshold2_v"
echo "coarse_threshold3_v = $&coarse_threshold3_v"
echo "coarse_threshold4_v = $&coarse_threshold4_v"
echo "coarse_threshold5_v = $&coarse_threshold5_v"
.endc
