* integrator OTA start-up after a 1 us supply ramp

* supply, mode and common mode ramp together from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vddo vddo 0 pwl(0 0 1u {vdd})
vlp lowpower 0 pwl(0 0 1u {lowpower*vdd})
vcm vcm 0 pwl(0 0 1u {vdd/2})

* the bias block's integrator output drives the OTA, the others its own diodes
xbias lowpower ib1 ib2 ib3 vcmi vdd 0 bias
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA held in P1 with its inputs at VCMI and its outputs on its sense pins
xota vcmi vcmi outp outn outp outn vcm ib1 lowpower cmc vbp clr clrb p1 p1b p2 p2b vddo 0 ota_folded_cascode
vp1 p1 0 pwl(0 0 1u {vdd})
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 pwl(0 0 1u {vdd})
vclr clr 0 0
vclrb clrb 0 pwl(0 0 1u {vdd})
cl1 outp 0 500f
cl2 outn 0 500f
cw vcmi 0 200f

.control
set num_threads=1
save i(vddo) v(vcmi)
tran 5n 20u uic

* final supply current of the OTA, then the last time it leaves its 5 % band
meas tran final avg i(vddo) from=19u to=20u
let error = abs(i(vddo)/final - 1)
meas tran last when error=0.05 cross=last
let startup_us = (last - 1u) * 1e6
if startup_us < 0
  let startup_us = 0
end

* an OTA drawing under 2 uA at the end has not started
let ota_ua = -final * 1e6
if ota_ua < 2
  let startup_us = 19
end
print startup_us ota_ua
.endc
.end
