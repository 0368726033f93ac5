integrator1 step and settling for the model

.param tclk = {62.5n*(1 + 3*lowpower)}
.param tedge = 150p
.param t0 = 2n
.param vdiff = 0.1
.param vstep = {2*(vdiff - 0.8/16)}
.param vzero = {0.8/16}
.csparam tclk = {tclk}
.csparam t0 = {t0}
.csparam vstep = {vstep}

* supplies, levels and bias
vdd VDD 0 {vdd}
vss VSS 0 0
vlp LOWPOWER 0 {lowpower*vdd}
vcm VCMS 0 {vcm}
rcm VCMS VCM 100
vrp VREFPS 0 {vrefp}
rrp VREFPS VREFP 100
vrn VREFNS 0 {vrefn}
rrn VREFNS VREFN 100
xbias LOWPOWER IB1 IB_INT2 IB_RES VCMI VDD VSS bias
vbi2 IB_INT2 VSS 0
vbres IB_RES VSS 0

* differential input of 0.1 V about VCM
vinp INPS 0 {vcm + vdiff/2}
vinn INNS 0 {vcm - vdiff/2}
rinp INPS INP 100
rinn INNS INN 100

* phases, 1 ns apart, the early copies opening 0.5 ns ahead
vp1 P1S 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tclk/2 - 1n - tedge} {tclk})
vp1b P1BS 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tclk/2 - 1n - tedge} {tclk})
vp1e P1ES 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tclk/2 - 1.5n - tedge} {tclk})
vp1eb P1EBS 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tclk/2 - 1.5n - tedge} {tclk})
vp2 P2S 0 pulse(0 {vdd} {t0 + tclk/2} {tedge} {tedge} {tclk/2 - 1n - tedge} {tclk})
vp2b P2BS 0 pulse({vdd} 0 {t0 + tclk/2} {tedge} {tedge} {tclk/2 - 1n - tedge} {tclk})
vp2e P2ES 0 pulse(0 {vdd} {t0 + tclk/2} {tedge} {tedge} {tclk/2 - 1.5n - tedge} {tclk})
vp2eb P2EBS 0 pulse({vdd} 0 {t0 + tclk/2} {tedge} {tedge} {tclk/2 - 1.5n - tedge} {tclk})
rp1 P1S P1 100
rp1b P1BS P1B 100
rp1e P1ES P1E 100
rp1eb P1EBS P1EB 100
rp2 P2S P2 100
rp2b P2BS P2B 100
rp2e P2ES P2E 100
rp2eb P2EBS P2EB 100

* clear for three clocks, released in the middle of P1
vclr CLRS 0 pwl(0 {vdd} {t0 + 3.25*tclk} {vdd} {t0 + 3.25*tclk + tedge} 0)
vclrb CLRBS 0 pwl(0 0 {t0 + 3.25*tclk} 0 {t0 + 3.25*tclk + tedge} {vdd})
rclr CLRS CLR 100
rclrb CLRBS CLRB 100

* Code +1/16: units 0 to 7 take VREFP on the P side and VREFN on the N side in P2,
* units 8 to 14 the other way round, unit 15 parks at VCM
rph0 P2B PHB0 100
rph1 P2B PHB1 100
rph2 P2B PHB2 100
rph3 P2B PHB3 100
rph4 P2B PHB4 100
rph5 P2B PHB5 100
rph6 P2B PHB6 100
rph7 P2B PHB7 100
rph8 VDD PHB8 100
rph9 VDD PHB9 100
rph10 VDD PHB10 100
rph11 VDD PHB11 100
rph12 VDD PHB12 100
rph13 VDD PHB13 100
rph14 VDD PHB14 100
rpl0 VSS PL0 100
rpl1 VSS PL1 100
rpl2 VSS PL2 100
rpl3 VSS PL3 100
rpl4 VSS PL4 100
rpl5 VSS PL5 100
rpl6 VSS PL6 100
rpl7 VSS PL7 100
rpl8 P2 PL8 100
rpl9 P2 PL9 100
rpl10 P2 PL10 100
rpl11 P2 PL11 100
rpl12 P2 PL12 100
rpl13 P2 PL13 100
rpl14 P2 PL14 100
rnl0 P2 NL0 100
rnl1 P2 NL1 100
rnl2 P2 NL2 100
rnl3 P2 NL3 100
rnl4 P2 NL4 100
rnl5 P2 NL5 100
rnl6 P2 NL6 100
rnl7 P2 NL7 100
rnl8 VSS NL8 100
rnl9 VSS NL9 100
rnl10 VSS NL10 100
rnl11 VSS NL11 100
rnl12 VSS NL12 100
rnl13 VSS NL13 100
rnl14 VSS NL14 100
rnh0 VDD NHB0 100
rnh1 VDD NHB1 100
rnh2 VDD NHB2 100
rnh3 VDD NHB3 100
rnh4 VDD NHB4 100
rnh5 VDD NHB5 100
rnh6 VDD NHB6 100
rnh7 VDD NHB7 100
rnh8 P2B NHB8 100
rnh9 P2B NHB9 100
rnh10 P2B NHB10 100
rnh11 P2B NHB11 100
rnh12 P2B NHB12 100
rnh13 P2B NHB13 100
rnh14 P2B NHB14 100

* first integrator, its outputs joined to its feedback nets as the channel joins them
xi1 INP INN V1P V1N V1P V1N SUMP SUMN CMC VBP VREFP VREFN VCM VCMI IB1 LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB
+ PHB0 PHB1 PHB2 PHB3 PHB4 PHB5 PHB6 PHB7 PHB8 PHB9 PHB10 PHB11 PHB12 PHB13 PHB14
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14
+ NL0 NL1 NL2 NL3 NL4 NL5 NL6 NL7 NL8 NL9 NL10 NL11 NL12 NL13 NL14
+ NHB0 NHB1 NHB2 NHB3 NHB4 NHB5 NHB6 NHB7 NHB8 NHB9 NHB10 NHB11 NHB12 NHB13 NHB14 VDD VSS integrator1

* the second integrator's input capacitors as the load, C2 and C3 a side
cl2p V1P VCMI 100f
cl2n V1N VCMI 100f

* A reference copy whose input equals the code, so that it takes no step. After the
* clear both copies carry the same start-up offset, which decays over some ten clocks
* and which the differences below take out.
xbiasr LOWPOWER IB1R IB_INT2R IB_RESR VCMIR VDD VSS bias
vbi2r IB_INT2R VSS 0
vbresr IB_RESR VSS 0
vinpr INPRS 0 {vcm + vzero/2}
vinnr INNRS 0 {vcm - vzero/2}
rinpr INPRS INPR 100
rinnr INNRS INNR 100
xr1 INPR INNR V1RP V1RN V1RP V1RN SUMRP SUMRN CMCR VBPR VREFP VREFN VCM VCMIR IB1R LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB
+ PHB0 PHB1 PHB2 PHB3 PHB4 PHB5 PHB6 PHB7 PHB8 PHB9 PHB10 PHB11 PHB12 PHB13 PHB14
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14
+ NL0 NL1 NL2 NL3 NL4 NL5 NL6 NL7 NL8 NL9 NL10 NL11 NL12 NL13 NL14
+ NHB0 NHB1 NHB2 NHB3 NHB4 NHB5 NHB6 NHB7 NHB8 NHB9 NHB10 NHB11 NHB12 NHB13 NHB14 VDD VSS integrator1
cl2rp V1RP VCMIR 100f
cl2rn V1RN VCMIR 100f

* Guide the operating point to the OTAs' working cascode bias. Without it the
* operating point of this deck did not converge in 30 minutes at ss, -40 C and
* quarter bias. The name without a dot is the extracted first integrator's.
.nodeset v(xi1.xota.vcn)=1.0 v(xi1.xota_vcn)=1.0 v(xr1.xota.vcn)=1.0 v(xr1.xota_vcn)=1.0

.options klu

.control
set num_threads=1
set failed = 0
save V1P V1N V1RP V1RN
let tmax = t0 + 5.5*tclk
let most = tclk/125
tran 50p $&tmax 0 $&most
if length(v(V1P)) < 10
  echo "the transient did not run"
  set failed = 1
end

* V1 of the stepping copy less that of the reference, held late in P1 of clocks 4
* and 5, and in the last 6 ns before the top plates open at the end of P2 in clock 4
let v1 = v(V1P) - v(V1N) - v(V1RP) + v(V1RN)
let v1r = v(V1RP) - v(V1RN)
let held4 = 1e3
let held5 = 1e3
let edge4 = 1e3
let late_a = 1e3
let late_b = 1e3
let t4 = t0 + 4.5*tclk - 2n
let t5 = t0 + 5.5*tclk - 2n
let te = t0 + 5*tclk - 1.7n
meas tran held4 find v1 at=$&t4
meas tran held5 find v1 at=$&t5
meas tran edge4 find v1 at=$&te
let tx = te - 6n
meas tran late_a find v1 at=$&tx
let tx = te - 3n
meas tran late_b find v1 at=$&tx
meas tran ref_held5 find v1r at=$&t5
meas tran ref_edge4 find v1r at=$&te
if (abs(held4) > 10) | (abs(held5) > 10) | (abs(edge4) > 10) | (abs(late_a) > 10) | (abs(late_b) > 10)
  echo "a value of V1 was not measured"
  set failed = 1
end

* Step against 2 x (U - Y). During P2 the OTA holds V1 a little below the value it
* holds in P1, by the share of V1 that its finite gain leaves on the summing node at
* P2's lower feedback factor. That droop scales with V1, not with the step.
let step = held5 - held4
let int1_gain = step/vstep
let int1_held_ratio = held4/vstep
let int1_droop = (held5 - edge4)/held5

* What V1 still lacks at the edge, from the last two 3 ns intervals as an exponential
let last = edge4 - late_b
let before = late_b - late_a
let ratio = 0
if abs(before) > 1e-9
  let ratio = last/before
end
let remainder = last
if (ratio > 0) & (ratio < 0.9)
  let remainder = last*ratio/(1 - ratio)
end
let int1_settle = remainder/step
let held_mv = 1000*held5
let step_mv = 1000*step
let ref_offset_mv = 1000*(ref_held5 - ref_edge4)
echo "V1 held $&held_mv mV after a step of $&step_mv mV; the reference moves $&ref_offset_mv mV after P2"
if $failed > 0
  let int1_gain = 1e3
  let int1_held_ratio = 1e3
  let int1_droop = 1e3
  let int1_settle = 1e3
end
echo "int1_gain = $&int1_gain"
echo "int1_held_ratio = $&int1_held_ratio"
echo "int1_droop = $&int1_droop"
echo "int1_settle = $&int1_settle"
.endc
.end
