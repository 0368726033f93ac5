* converter overload: whole channel, 1.2 of full scale for 100 clocks, then a -6 dBFS tone

.param clocks = 140
.param burst = 100
.param tone = {1 / (64 * 62.5n * (1 + 3 * lowpower))}

* differential burst of 0.96 V, then a 0.4 V peak tone at a 64th of the clock,
* through 200 Ohm a side
vinp inp_b 0 pwl(0 {vcm} {2.5 * period} {vcm} {2.5 * period + 1n} {vcm + 0.48}
+ {(burst + 2.5) * period} {vcm + 0.48} {(burst + 2.5) * period + 1n} {vcm})
vtonep inp_s inp_b sin(0 0.2 {tone} {(burst + 2.5) * period + 1n})
rinp inp_s inp 200
vinn inn_b 0 pwl(0 {vcm} {2.5 * period} {vcm} {2.5 * period + 1n} {vcm - 0.48}
+ {(burst + 2.5) * period} {vcm - 0.48} {(burst + 2.5) * period + 1n} {vcm})
vtonen inn_s inn_b sin(0 -0.2 {tone} {(burst + 2.5) * period + 1n})
rinn inn_s inn 200

.include $ROOT/benches/converter.inc
.end
