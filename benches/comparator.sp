coarse flash thresholds, offset and decision time

* Clock s of a run decides on the V2 set during the P2 before it. Each binary search is
* a 1 pF integrator: in the P1 after its decision a current window moves it by the step
* of that clock, down if D was high, and V2 takes the next search's value at 0.34 clock.
* The clock starts in P1 and gives a P2 and a decision on V2 = 0 before the searches. A
* first decision straight out of the operating point left a code whose residue DAC
* pulled tap T9 about 20 mV low through the next P1, and spoilt that P1's reference.
.param tclk = {62.5n*(1 + 3*lowpower)}
.param t0 = {2n + tclk/2}
.param tv = {t0 + 0.34*tclk}
.param tu = {t0 + 0.12*tclk}
.param wu = {0.16*tclk}
.param area = {1p/(wu + 1n)}
.param half = {vdd/2}
.param tstep = {t0 + tclk}

* Each search starts at its nominal threshold and spans +-lsb*2^steps. Every search then
* decides on the grid of a 9-step search over +-100 mV and ends on its 0.2 mV points.
.param lsb = {0.1/512}
.param steps = {MC_MM_SWITCH > 0 ? 6 : 5}
.param span = {lsb*pow(2, steps)}

* searches of the first run: count comparators from first; a mismatch sample needs the
* +50 mV comparator alone
.param count = {MC_MM_SWITCH > 0 ? 1 : 6}
.param first = {MC_MM_SWITCH > 0 ? 3 : 0}
.param nmain = {steps*count}
.param cycle = {max(count, 1)*tclk}
* decision timing after the searches, 1 in the nominal run
.param timing = {MC_MM_SWITCH > 0 ? 0 : 1}

* Common-mode searches of the worst comparator at VCM +30 and -30 mV follow the timing
* clocks, each from the grid point just below that comparator's threshold. The circuit
* picks the comparator itself (pick = 1); pick = 0 takes w0 to w5 and nomw instead.
.param cm = {MC_MM_SWITCH > 0 ? 0 : 1}
.param cmsteps = 3
.param cmspan = {lsb*pow(2, cmsteps)}
.param ncm = {nmain + 13*timing}
.param pick = 1 nomw = 0
.param w0 = 0 w1 = 0 w2 = 0 w3 = 0 w4 = 0 w5 = 0
.csparam tclk = {tclk}
.csparam t0 = {t0}
.csparam lsb = {lsb}
.csparam cmsteps = {cmsteps}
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
vclk clks 0 pulse({vdd} 0 2n 150p 150p {tclk/2 - 150p} {tclk})
rclk clks clk 100
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clock_generator

* windows of the search, the all-low clock and the timing clocks
vws ws 0 pwl(0 1 {tv + nmain*tclk - 500p} 1 {tv + nmain*tclk + 500p} 0)
vwp wp 0 pwl(0 0 {tv + nmain*tclk - 500p} 0 {tv + nmain*tclk + 500p} {timing} {tv + (nmain + 1)*tclk - 500p} {timing} {tv + (nmain + 1)*tclk + 500p} 0)
vwc wc 0 pwl(0 0 {tv + ncm*tclk - 500p} 0 {tv + ncm*tclk + 500p} {cm} {tv + (ncm + 2*cmsteps)*tclk - 500p} {cm}
+ {tv + (ncm + 2*cmsteps)*tclk + 500p} 0)

* slot of each comparator in the search, and its update window in the P1 after the decision;
* a lone search holds its slot throughout
vs0 s0 0 pulse(0 1 {(0 >= first && 0 < first + count) ? tv + (0 - first)*tclk - 500p : 1} 1n 1n {count > 1 ? min(tclk - 1n, cycle - 3n) : 1} {count > 1 ? cycle : 2})
vs1 s1 0 pulse(0 1 {(1 >= first && 1 < first + count) ? tv + (1 - first)*tclk - 500p : 1} 1n 1n {count > 1 ? min(tclk - 1n, cycle - 3n) : 1} {count > 1 ? cycle : 2})
vs2 s2 0 pulse(0 1 {(2 >= first && 2 < first + count) ? tv + (2 - first)*tclk - 500p : 1} 1n 1n {count > 1 ? min(tclk - 1n, cycle - 3n) : 1} {count > 1 ? cycle : 2})
vs3 s3 0 pulse(0 1 {(3 >= first && 3 < first + count) ? tv + (3 - first)*tclk - 500p : 1} 1n 1n {count > 1 ? min(tclk - 1n, cycle - 3n) : 1} {count > 1 ? cycle : 2})
vs4 s4 0 pulse(0 1 {(4 >= first && 4 < first + count) ? tv + (4 - first)*tclk - 500p : 1} 1n 1n {count > 1 ? min(tclk - 1n, cycle - 3n) : 1} {count > 1 ? cycle : 2})
vs5 s5 0 pulse(0 1 {(5 >= first && 5 < first + count) ? tv + (5 - first)*tclk - 500p : 1} 1n 1n {count > 1 ? min(tclk - 1n, cycle - 3n) : 1} {count > 1 ? cycle : 2})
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
vsc0 sc0 0 pulse(0 1 {cm > 0 ? tv + ncm*tclk - 500p : 1} 1n 1n {tclk - 1n} {2*tclk})
vsc1 sc1 0 pulse(0 1 {cm > 0 ? tv + (ncm + 1)*tclk - 500p : 1} 1n 1n {tclk - 1n} {2*tclk})
vuc0 uc0 0 pulse(0 {area} {cm > 0 ? tu + (ncm + 1)*tclk - 500p : 1} 1n 1n {wu} {2*tclk})
vuc1 uc1 0 pulse(0 {area} {cm > 0 ? tu + (ncm + 2)*tclk - 500p : 1} 1n 1n {wu} {2*tclk})

* step of each search clock, halving from half the span
bstep step 0 v = span*pow(2, -1 - floor((time - tstep)/cycle))
bstepc stepc 0 v = cmspan*pow(2, -1 - floor((time - tstep - ncm*tclk)/(2*tclk)))

* search states
bm0 0 m0 i = v(ws)*v(u0)*v(step)*(v(d0) > half ? -1 : 1)
bm1 0 m1 i = v(ws)*v(u1)*v(step)*(v(d1) > half ? -1 : 1)
bm2 0 m2 i = v(ws)*v(u2)*v(step)*(v(d2) > half ? -1 : 1)
bm3 0 m3 i = v(ws)*v(u3)*v(step)*(v(d3) > half ? -1 : 1)
bm4 0 m4 i = v(ws)*v(u4)*v(step)*(v(d4) > half ? -1 : 1)
bm5 0 m5 i = v(ws)*v(u5)*v(step)*(v(d5) > half ? -1 : 1)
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

* worst comparator, the first of equals, and its grid point below the threshold
ba0 a0 0 v = abs(v(m0))
ba1 a1 0 v = abs(v(m1))
ba2 a2 0 v = abs(v(m2))
ba3 a3 0 v = abs(v(m3))
ba4 a4 0 v = abs(v(m4))
ba5 a5 0 v = abs(v(m5))
bsel0 sel0 0 v = w0 + pick*((v(a0) >= v(a1) && v(a0) >= v(a2) && v(a0) >= v(a3) && v(a0) >= v(a4) && v(a0) >= v(a5)) ? 1 : 0)
bsel1 sel1 0 v = w1 + pick*((v(a1) > v(a0) && v(a1) >= v(a2) && v(a1) >= v(a3) && v(a1) >= v(a4) && v(a1) >= v(a5)) ? 1 : 0)
bsel2 sel2 0 v = w2 + pick*((v(a2) > v(a0) && v(a2) > v(a1) && v(a2) >= v(a3) && v(a2) >= v(a4) && v(a2) >= v(a5)) ? 1 : 0)
bsel3 sel3 0 v = w3 + pick*((v(a3) > v(a0) && v(a3) > v(a1) && v(a3) > v(a2) && v(a3) >= v(a4) && v(a3) >= v(a5)) ? 1 : 0)
bsel4 sel4 0 v = w4 + pick*((v(a4) > v(a0) && v(a4) > v(a1) && v(a4) > v(a2) && v(a4) > v(a3) && v(a4) >= v(a5)) ? 1 : 0)
bsel5 sel5 0 v = w5 + pick*((v(a5) > v(a0) && v(a5) > v(a1) && v(a5) > v(a2) && v(a5) > v(a3) && v(a5) > v(a4)) ? 1 : 0)
bnw nw 0 v = nomw + pick*(v(sel0)*(-0.25 + 2*lsb*floor(v(m0)/(2*lsb))) + v(sel1)*(-0.15 + 2*lsb*floor(v(m1)/(2*lsb)))
+ + v(sel2)*(-0.05 + 2*lsb*floor(v(m2)/(2*lsb))) + v(sel3)*(0.05 + 2*lsb*floor(v(m3)/(2*lsb)))
+ + v(sel4)*(0.15 + 2*lsb*floor(v(m4)/(2*lsb))) + v(sel5)*(0.25 + 2*lsb*floor(v(m5)/(2*lsb))))
bdw dw 0 v = v(sel0)*v(d0) + v(sel1)*v(d1) + v(sel2)*v(d2) + v(sel3)*v(d3) + v(sel4)*v(d4) + v(sel5)*v(d5)

* V2 from the searches. A B-source loaded by the circuit slows every time step to a
* crawl here, so the differential and common-mode values reach V2 through E-sources.
bv2 v2d 0 v = v(ws)*(v(s0)*(-0.25 + v(m0)) + v(s1)*(-0.15 + v(m1)) + v(s2)*(-0.05 + v(m2))
+ + v(s3)*(0.05 + v(m3)) + v(s4)*(0.15 + v(m4)) + v(s5)*(0.25 + v(m5)))
+ - 0.4*v(wp)
+ + v(e0)*(-0.25 + v(m0) + v(od)) + v(e1)*(-0.15 + v(m1) + v(od)) + v(e2)*(-0.05 + v(m2) + v(od))
+ + v(e3)*(0.05 + v(m3) + v(od)) + v(e4)*(0.15 + v(m4) + v(od)) + v(e5)*(0.25 + v(m5) + v(od))
+ + v(wc)*(v(nw) + v(sc0)*v(mc0) + v(sc1)*v(mc1))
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
save v(vdd) v(p1) v(xdut.clkc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(mc0) v(mc1) v(nw)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) i(vddf)

* Fail loudly: every figure starts at a failing value and is overwritten only when its
* search ended inside its range and its measures succeeded.
set offset_mv = 1000
set threshold_error_mv = 1000
set decision_ns = 1000
set d_after_p1_ns = 1000
set power_uw = 1e6
let period = tclk

* Keep the largest step at 6.25 ns in both speeds. With 25 ns steps at 4 MHz the floating
* gates lost charge to integration error and thresholds moved by up to 2 mV.
let tmax = 6.25e-9

* A search that ends at the edge of its span runs again over +-100 mV (9 steps), and
* fails only if it ends at the edge of that span too.
if mismatch > 0
  set steps = 6
  repeat 2
    echo mismatch sample: searching the +50 mV comparator alone, $steps steps
    let tstop = t0 + ($steps + 0.1)*period
    set tstop = $&tstop
    tran 10p $tstop 0 $&tmax

    * take the last step from D, which is valid well before its update window
    let last = length(time) - 1
    let m = v(m3)[last] + lsb*(v(d3)[last] lt v(vdd)[0]/2) - lsb*(v(d3)[last] gt v(vdd)[0]/2)
    let limit = lsb*(2^$steps - 2)
    let reached = time[length(time) - 1] gt ($tstop - 1e-12)
    if (abs(m) < limit) | ($steps = 9)
      break
    end
    echo search +50 mV ended at the edge of its span
    set steps = 9
    alterparam steps = 9
    reset
  end
  let mmv = 1000*m
  echo search +50 mV ended $&mmv mV from nominal
  if (abs(m) < limit) & reached
    set offset_mv = $&mmv
  end
  echo offset_mv = $offset_mv
else
  * run the six searches, the timing clocks and the common-mode searches
  set steps = 5
  repeat 2
    echo first run: six threshold searches of $steps steps, the timing clocks, then the common mode
    let tstop = t0 + (6*$steps + 13 + 2*cmsteps + 0.3)*period
    set tstop = $&tstop
    tran 10p $tstop 0 $&tmax
    let reached = time[length(time) - 1] gt ($tstop - 1e-12)
    let limit = lsb*(2^$steps - 2)
    let error = vector(6)
    let error[0] = v(m0)[length(v(m0)) - 1]
    let error[1] = v(m1)[length(v(m1)) - 1]
    let error[2] = v(m2)[length(v(m2)) - 1]
    let error[3] = v(m3)[length(v(m3)) - 1]
    let error[4] = v(m4)[length(v(m4)) - 1]
    let error[5] = v(m5)[length(v(m5)) - 1]
    let inside = reached
    let k = 0
    while k < 6
      let thr = 1000*(0.1*(k - 2.5) + error[k])
      let err = 1000*error[k]
      echo comparator $&k threshold $&thr mV, error $&err mV
      if abs(error[k]) >= limit
        echo comparator $&k search ended at the edge of its span
        let inside = 0
      end
      let k = k + 1
    end
    if (inside = 1) | ($steps = 9)
      break
    end
    echo searching all six again over +-100 mV
    set steps = 9
    alterparam steps = 9
    reset
  end
  let last = length(time) - 1
  let worst = v(sel1)[last] + 2*v(sel2)[last] + 3*v(sel3)[last] + 4*v(sel4)[last] + 5*v(sel5)[last]
  let largest = abs(error[worst])
  let offset = 1000*error[3]
  let half = v(vdd)[0]/2
  set half = $&half

  * time D from the comparator clock and from P1, rising at +5 mV and falling at -5 mV
  let slowest = 0
  let latest = -1
  let measured = 0
  let k = 0
  while k < 6
    let tdec = t0 + (6*$steps + 2 + 2*k)*period
    let j = 0
    while j < 2
      let tfrom = tdec + j*period - 2e-9
      let tto = tdec + j*period + 0.3*period
      set tfrom = $&tfrom
      set tto = $&tto
      let tclock = 0
      let tphase = 0
      let tedge = 1
      meas tran tclock when v(xdut.clkc)=$half rise=1 from=$tfrom to=$tto
      meas tran tphase when v(p1)=$half rise=1 from=$tfrom to=$tto
      set tfrom = $&tclock
      if j = 0
        set direction = rise
      else
        set direction = fall
      end
      if k = 0
        meas tran tedge when v(d0)=$half $direction=1 from=$tfrom to=$tto
      end
      if k = 1
        meas tran tedge when v(d1)=$half $direction=1 from=$tfrom to=$tto
      end
      if k = 2
        meas tran tedge when v(d2)=$half $direction=1 from=$tfrom to=$tto
      end
      if k = 3
        meas tran tedge when v(d3)=$half $direction=1 from=$tfrom to=$tto
      end
      if k = 4
        meas tran tedge when v(d4)=$half $direction=1 from=$tfrom to=$tto
      end
      if k = 5
        meas tran tedge when v(d5)=$half $direction=1 from=$tfrom to=$tto
      end
      let fromclock = 1e9*(tedge - tclock)
      let fromp1 = 1e9*(tedge - tphase)
      echo comparator $&k, D $direction: $&fromclock ns after its clock, $&fromp1 ns after P1 rises
      if fromclock > 0 & fromclock < 10
        let measured = measured + 1
      end
      let slowest = max(slowest, fromclock)
      let latest = max(latest, fromp1)
      let j = j + 1
    end
    let k = k + 1
  end
  if measured = 12
    set decision_ns = $&slowest
    set d_after_p1_ns = $&latest
  end

  * flash supply power over one clock of the search
  let pfrom = t0 + 2*period
  let pto = t0 + 3*period
  meas tran iflash avg i(vddf) from=$&pfrom to=$&pto
  let power = -1e6*iflash*v(vdd)[0]
  set power_uw = $&power

  * common-mode searches, run again alone over +-100 mV if one ended at the edge of its span
  let nominal = 0.1*(worst - 2.5)
  let nomw = v(nw)[last]
  let up = v(mc0)[last]
  let down = v(mc1)[last]
  let limit = lsb*(2^cmsteps - 2)
  echo common mode: comparator $&worst from $&nomw V, $&cmsteps steps
  if (abs(up) >= limit) | (abs(down) >= limit)
    echo common-mode search ended at the edge of its span
    set worst = $&worst
    set nominal = $&nominal
    set largest = $&largest
    set offset = $&offset
    set inside = $&inside
    alterparam count = 0
    alterparam timing = 0
    alterparam pick = 0
    alterparam w$worst = 1
    alterparam nomw = $nominal
    alterparam cmsteps = 9
    reset
    let tstop = t0 + (2*9 + 0.3)*period
    set tstop = $&tstop
    tran 10p $tstop 0 $&tmax
    let reached = time[length(time) - 1] gt ($tstop - 1e-12)
    let inside = $inside & reached
    let last = length(time) - 1
    let up = v(mc0)[last]
    let down = v(mc1)[last]
    let limit = lsb*(2^9 - 2)
    let nominal = $nominal
    let nomw = $nominal
    let largest = $largest
    let offset = $offset
  end
  let upmv = 1000*(nomw + up)
  let downmv = 1000*(nomw + down)
  echo common mode +30 mV: threshold $&upmv mV, -30 mV: threshold $&downmv mV
  if (abs(up) >= limit) | (abs(down) >= limit)
    echo common-mode search ended at its limit
    let inside = 0
  end
  let largest = max(largest, max(abs(nomw + up - nominal), abs(nomw + down - nominal)))
  if inside = 1
    set offset_mv = $&offset
    let errmv = 1000*largest
    set threshold_error_mv = $&errmv
  end
  echo offset_mv = $offset_mv
  echo threshold_error_mv = $threshold_error_mv
  echo decision_ns = $decision_ns
  echo d_after_p1_ns = $d_after_p1_ns
  echo power_uw = $power_uw
end
.endc
.end
