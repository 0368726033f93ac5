coarse flash comparator offset, one slice

* Clock s decides on the V2 of the P2 before it. In the P1 after each decision a current
* window moves a 1 pF search state by the step of that clock, down if D was high, so V2
* walks to the threshold of the +50 mV comparator in halving steps from 50 mV.
.param tclk = {62.5n*(1+3*lowpower)}
.param t0 = 2n
.param tu = {t0 + 0.12*tclk}
.param wu = {0.16*tclk}
.param area = {1p/(wu + 1n)}
.param half = {vdd/2}
.param tstep = {t0 + tclk}
.param steps = 10
.csparam tclk = {tclk}
.csparam nsteps = {steps}

* supply, common mode and clock
vdd VDD 0 {vdd}
vss VSS 0 0
vcm vcms 0 {vcm}
rcm vcms VCM 10
vclk clks 0 pulse(0 {vdd} {t0} 150p 150p {tclk/2 - 150p} {tclk})
rclk clks clk 100
xclock clk P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS clock_generator

* Load the phases with the gates that the rest of the flash and the residue amplifier
* hang on them in benches/comparator.sp, so that the edges keep their speed.
cl1 P1 VSS 50f
cl1b P1B VSS 28f
cl2 P2 VSS 40f
cl2b P2B VSS 70f
cl2e P2E VSS 14f
cl2eb P2EB VSS 15f

* ladder taps behind the ladder's own resistance and decoupling
vt8 t8s 0 {vrefn + 8*(vrefp - vrefn)/16}
rt8 t8s T8 1.5k
ct8 T8 VSS 1p
vt9 t9s 0 {vrefn + 9*(vrefp - vrefn)/16}
rt9 t9s T9 1.5k
ct9 T9 VSS 1p

* search state and its halving step
bstep step 0 v = 0.1*pow(2, -1 - floor((time - tstep)/tclk))
vu u 0 pulse(0 {area} {tu + tclk - 500p} 1n 1n {wu} {tclk})
bm 0 m i = v(u)*v(step)*(v(D3) > half ? -1 : 1)
cm m 0 1p
rm m 0 1e12

* V2 about VCM, set through E-sources because a loaded B-source slows every time step
bv2 v2d 0 v = 0.05 + v(m)
ev2p v2ps vcms v2d 0 0.5
ev2n v2ns vcms v2d 0 -0.5

* V2 behind the second integrator's closed-loop output resistance
rv2p v2ps INP 2k
rv2n v2ns INN 2k

* Copy the clock logic and the +50 mV slice of blocks/coarse_flash.spice line for line.
cwinp INP VSS 20f
cwinn INN VSS 20f

xwin1 P1 VSS VSS VDD VDD PD1 sky130_fd_sc_hd__dlygate4sd3_1
xwin2 PD1 VSS VSS VDD VDD PD sky130_fd_sc_hd__dlygate4sd3_1
xdone P2 DONEB VSS VSS VDD VDD DONE sky130_fd_sc_hd__nor2_1
xdoneb PD DONE VSS VSS VDD VDD DONEB sky130_fd_sc_hd__nor2_1

xclk P2 DONE VSS VSS VDD VDD CLKC sky130_fd_sc_hd__nor2_4
cwclk CLKC VSS 20f

xrsb P1E DONE VSS VSS VDD VDD RSB sky130_fd_sc_hd__nand2_2
xrs RSB VSS VSS VDD VDD RS sky130_fd_sc_hd__inv_2
xbrb P1 DONE VSS VSS VDD VDD BRB sky130_fd_sc_hd__nand2_2
xbr BRB VSS VSS VDD VDD BR sky130_fd_sc_hd__inv_2
cwrs RS VSS 15f
cwrsb RSB VSS 15f
cwbr BR VSS 15f
cwbrb BRB VSS 15f

xs3p INP B3P P2E P2EB VDD VSS sampling_switch
xr3p T9 B3P BR BRB VDD VSS reference_switch
xg3p VCM G3P RS RSB VDD VSS reference_switch
xc3p G3P B3P sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xh3p B3P VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
cwg3p G3P VSS 2f
cwb3p B3P VSS 3f
xs3n INN B3N P2E P2EB VDD VSS sampling_switch
xr3n T8 B3N BR BRB VDD VSS reference_switch
xg3n VCM G3N RS RSB VDD VSS reference_switch
xc3n G3N B3N sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xh3n B3N VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
cwg3n G3N VSS 2f
cwb3n B3N VSS 3f
xa3 G3P G3N CLKC Q3 QB3 VDD VSS strongarm

xd3 Q3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
xdb3 QB3 VSS VSS VDD VDD DB3 sky130_fd_sc_hd__buf_2

* Stand in for the five other comparators on the shared clocks. Each slice hangs one
* StrongARM clock input, and two reference-switch gates on each of RS, RSB, BR and BRB.
cclk CLKC VSS 35f
crs RS VSS 18f
crsb RSB VSS 70f
cbr BR VSS 18f
cbrb BRB VSS 70f

* registers and decoder on D and DB
cd3 D3 VSS 5f
cdb3 DB3 VSS 5f

.options klu

.control
set num_threads=1
save v(m) v(D3)

* Fail loudly: the offset stays at 1000 unless the search ends inside its range.
set offset_mv = 1000
let period = tclk
let limit = 0.1 - 0.2/2^nsteps

* keep the largest time step at 6.25 ns so that the floating gates hold their charge
let tmax = 6.25e-9

* run the search
echo searching the +50 mV comparator in $&nsteps steps
let tstop = 2e-9 + (nsteps + 0.35)*period
tran 10p $&tstop 0 $&tmax

* read the threshold, and keep the failing value if the transient stopped early
let last = length(v(m)) - 1
let tend = time[last]
let m = v(m)[last]
let mmv = 1000*m
let thr = 50 + mmv
echo threshold $&thr mV, $&mmv mV from +50 mV
if tend < tstop - 1e-12
  echo transient stopped at $&tend s
else
  if abs(m) < limit
    set offset_mv = $&mmv
  else
    echo search ended at its limit
  end
end
echo offset_mv = $offset_mv
.endc
.end
