integrator1 loop gain

* supply, levels and bias
vdd VDD 0 {vdd}
vss VSS 0 0
vlp LOWPOWER 0 {lowpower*vdd}
vcm VCMS 0 {vcm}
rcm VCMS VCM 100
vrp VREFPS 0 {vrefp}
rrp VREFPS VREFP 100
vrn VREFNS 0 {vrefn}
rrn VREFNS VREFN 100
xbias LOWPOWER IB_INT1 IB_INT2 IB_RES VCMI VDD VSS bias
vbres IB_RES VSS 0

* inputs at VCM
rinp VCM INP 100
rinn VCM INN 100

* phases held static, set by the control section
vp1 P1S 0 0
vp1b P1BS 0 {vdd}
vp2 P2S 0 {vdd}
vp2b P2BS 0 0
rp1 P1S P1 100
rp1e P1S P1E 100
rp1b P1BS P1B 100
rp1eb P1BS P1EB 100
rp2 P2S P2 100
rp2e P2S P2E 100
rp2b P2BS P2B 100
rp2eb P2BS P2EB 100
rclr VSS CLR 100
rclrb VDD CLRB 100

* coarse code of +1/16: eight units at VREFP
rsh VDD SELH 100
rsl VSS SELL 100

* first integrator, probes between its outputs and its feedback nets
xdrv P2 P2B SELH SELL SELH SELL SELH SELL SELH SELL SELH SELL SELH SELL SELH SELL SELH
+ PHB0 PHB1 PHB2 PHB3 PHB4 PHB5 PHB6 PHB7 PHB8 PHB9 PHB10 PHB11 PHB12 PHB13 PHB14
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14
+ NL0 NL1 NL2 NL3 NL4 NL5 NL6 NL7 NL8 NL9 NL10 NL11 NL12 NL13 NL14
+ NHB0 NHB1 NHB2 NHB3 NHB4 NHB5 NHB6 NHB7 NHB8 NHB9 NHB10 NHB11 NHB12 NHB13 NHB14 VDD VSS unit_drivers
xi1 INP INN OUTP OUTN FBP FBN S1P S1N C1 B1 VREFP VREFN VCM VCMI IB_INT1 LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB
+ PHB0 PHB1 PHB2 PHB3 PHB4 PHB5 PHB6 PHB7 PHB8 PHB9 PHB10 PHB11 PHB12 PHB13 PHB14
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14
+ NL0 NL1 NL2 NL3 NL4 NL5 NL6 NL7 NL8 NL9 NL10 NL11 NL12 NL13 NL14
+ NHB0 NHB1 NHB2 NHB3 NHB4 NHB5 NHB6 NHB7 NHB8 NHB9 NHB10 NHB11 NHB12 NHB13 NHB14 VDD VSS integrator1
vprp OUTP FBP dc 0 ac 0
iprp 0 OUTP dc 0 ac 0
vprn OUTN FBN dc 0 ac 0
iprn 0 OUTN dc 0 ac 0

* second integrator as the load, with its own loop closed
xi2 OUTP OUTN INP INN V2P V2N V2P V2N VCM VCMI IB_INT2 LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB VDD VSS integrator2

* Hold every node that only capacitors define through 1 TOhm. The first operating
* point drives each resistor from a high-gain copy of the switched-capacitor
* equilibrium, with the output at its target vt; the resistors are then tied to
* fixed sources at those values, so the ac runs see only the resistors.
vfix FIX 0 0
vdcm DCM 0 0
vvt VT 0 0
vtrim TRIM 0 0
vholdap HOLDAP 0 0.35
vholdan HOLDAN 0 0.35
vholdac HOLDAC 0 0.6
vholdbp HOLDBP 0 0.35
vholdbn HOLDBN 0 0.35
vholdbc HOLDBC 0 0.6
bhap HAP 0 v = v(FIX) > 0.5 ? v(HOLDAP) + v(TRIM)/2 : v(S1P) + 1e6*(v(VCMI) + v(DCM) - (v(S1P) + v(S1N))/2) + 1e6*(v(OUTP) - v(OUTN) - v(VT))
bhan HAN 0 v = v(FIX) > 0.5 ? v(HOLDAN) - v(TRIM)/2 : v(S1N) + 1e6*(v(VCMI) + v(DCM) - (v(S1P) + v(S1N))/2) - 1e6*(v(OUTP) - v(OUTN) - v(VT))
bhac HAC 0 v = v(FIX) > 0.5 ? v(HOLDAC) : v(C1) + 1e4*((v(OUTP) + v(OUTN))/2 - v(VCM) - v(C1) + v(B1))
bhbp HBP 0 v = v(FIX) > 0.5 ? v(HOLDBP) : v(xi2.sump) + 1e3*(v(VCMI) - (v(xi2.sump) + v(xi2.sumn))/2) + 1e3*(v(V2P) - v(V2N))
bhbn HBN 0 v = v(FIX) > 0.5 ? v(HOLDBN) : v(xi2.sumn) + 1e3*(v(VCMI) - (v(xi2.sump) + v(xi2.sumn))/2) - 1e3*(v(V2P) - v(V2N))
bhbc HBC 0 v = v(FIX) > 0.5 ? v(HOLDBC) : v(xi2.cmca) + 1e4*((v(V2P) + v(V2N))/2 - v(VCM) - v(xi2.cmca) + v(xi2.vbpa))
rhap HAP S1P 1e12
rhan HAN S1N 1e12
rhac HAC C1 1e12
rhbp HBP xi2.sump 1e12
rhbn HBN xi2.sumn 1e12
rhbc HBC xi2.cmca 1e12

.control
set sump = S1P
set sumn = S1N
set swing = 0.25
set held = ( ap an ac bp bn bc )
.endc
.include $ROOT/benches/integrator_loop.inc

.end
