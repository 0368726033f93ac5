* converter ramp: whole channel, 44 clocks with an input ramp across every coarse threshold

.param clocks = 44

* differential input from -0.75 to +0.75 of full scale between the release of
* the reset and the last clock, through 200 Ohm a side
vinp inp_s 0 pwl(0 {vcm - 0.3} {2.5 * period} {vcm - 0.3} {(clocks + 2.5) * period} {vcm + 0.3})
rinp inp_s inp 200
vinn inn_s 0 pwl(0 {vcm + 0.3} {2.5 * period} {vcm + 0.3} {(clocks + 2.5) * period} {vcm - 0.3})
rinn inn_s inn 200

.include $ROOT/benches/converter.inc
.end
