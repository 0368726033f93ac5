* Converter testbench body, shared by the converter benches

.param period = {62.5n * (1 + 3 * lowpower)}
.param tstop = {(clocks + 4) * period}
.csparam tperiod = {period}
.csparam tclocks = {clocks}

* supply, reference and common mode from the bench, each with its source resistance
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.5
vrefp vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 10

* clock with 150 ps edges, first rising edge half a period in
vclk clk_s 0 pulse(0 {vdd} {period/2} 150p 150p {period/2 - 150p} {period})
rclk clk_s clk 50

* reset for two clocks, released in the P2 half of the second clock
vrst rst_s 0 pwl(0 0 {2.25 * period} 0 {2.25 * period + 200p} {vdd})
rrst rst_s reset_n 50
vlp lowpower 0 {lowpower * vdd}


.include $ROOT/blocks/ovadsm.spice
xdut inp inn vrefp vrefn vcm clk lowpower reset_n
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2
+ y0 y1 y2 y3 y4 overload valid vdd 0 ovadsm

* KLU, and a largest step of a fortieth of the clock so both speeds cost alike. A relative
* tolerance of 2e-3 saves a fifth of the CPU and gives the same codes.
.options klu reltol=2e-3
.tran {period/40} {tstop}

.control
set num_threads=1

* Keep the truncation tolerance at its default of 7. ngspice lowers it to 1 for any
* XSPICE device, which costs 2.5 times the time points here for the same codes, because
* the logic reaches the circuit only through bridges with edges of their own.
set xtrtol=7
save i(vdd) i(vrefp) i(vrefn) i(vcm) v(vdd_s) v(vrefp_s) v(vrefn_s) v(vcm_s)
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 inp inn y0 y1 y2 y3 y4 overload
+ xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.rp xdut.rn xdut.p1e xdut.p2e
+ xdut.xint1.bp0 xdut.xint1.bp1 xdut.xint1.bp2 xdut.xint1.bp3 xdut.xint1.bp4 xdut.xint1.bp5 xdut.xint1.bp6 xdut.xint1.bp7 xdut.xint1.bp8 xdut.xint1.bp9 xdut.xint1.bp10 xdut.xint1.bp11 xdut.xint1.bp12 xdut.xint1.bp13 xdut.xint1.bp14
run
rusage totiter traniter tranpoints time
* supply power over the converting clocks
let period = tperiod
let t_from = 2.5 * period
let t_to = (tclocks + 2.5) * period
meas tran idd avg i(vdd) from=$&t_from to=$&t_to
meas tran irefp avg i(vrefp) from=$&t_from to=$&t_to
meas tran irefn avg i(vrefn) from=$&t_from to=$&t_to
meas tran icm avg i(vcm) from=$&t_from to=$&t_to
meas tran vdd_v avg v(vdd_s) from=$&t_from to=$&t_to
meas tran vrefp_v avg v(vrefp_s) from=$&t_from to=$&t_to
meas tran vrefn_v avg v(vrefn_s) from=$&t_from to=$&t_to
meas tran vcm_v avg v(vcm_s) from=$&t_from to=$&t_to
let power_mw = -1e3 * (vdd_v * idd + vrefp_v * irefp + vrefn_v * irefn + vcm_v * icm)
print power_mw

* codes, integrator outputs and the P-side unit bottom plates for the post script
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
let r = v(xdut.rp) - v(xdut.rn)
let u = v(inp) - v(inn)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let unit0 = v(xdut.xint1.bp0)
let unit1 = v(xdut.xint1.bp1)
let unit2 = v(xdut.xint1.bp2)
let unit3 = v(xdut.xint1.bp3)
let unit4 = v(xdut.xint1.bp4)
let unit5 = v(xdut.xint1.bp5)
let unit6 = v(xdut.xint1.bp6)
let unit7 = v(xdut.xint1.bp7)
let unit8 = v(xdut.xint1.bp8)
let unit9 = v(xdut.xint1.bp9)
let unit10 = v(xdut.xint1.bp10)
let unit11 = v(xdut.xint1.bp11)
let unit12 = v(xdut.xint1.bp12)
let unit13 = v(xdut.xint1.bp13)
let unit14 = v(xdut.xint1.bp14)
set wr_singlescale
set wr_vecnames
wrdata codes.txt coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 v1 v2 r u p1e p2e
+ y0 y1 y2 y3 y4 overload unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14
.endc
