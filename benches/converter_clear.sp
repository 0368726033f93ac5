* converter clear release: whole channel released from a clear with a DC input of {level} of full scale

.param clocks = 44
.param level = 0.75

* differential input of level x 0.8 V through 200 Ohm a side, present through the clear
vinp inp_s 0 {vcm + 0.4 * level}
rinp inp_s inp 200
vinn inn_s 0 {vcm - 0.4 * level}
rinn inn_s inn 200

.include $ROOT/benches/converter.inc
.end
