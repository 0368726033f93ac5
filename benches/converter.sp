* converter: whole channel, 128 clocks with a DC input of a quarter of full scale

.param clocks = 128

* differential input of +0.2 V through 200 Ohm a side
vinp inp_s 0 {vcm + 0.1}
rinp inp_s inp 200
vinn inn_s 0 {vcm - 0.1}
rinn inn_s inn 200

.include $ROOT/benches/converter.inc
.end
