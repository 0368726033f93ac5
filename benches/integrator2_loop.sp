integrator2 loop gain

* supply, levels and bias
vdd VDD 0 {vdd}
vss VSS 0 0
vlp LOWPOWER 0 {lowpower*vdd}
vcm VCMS 0 {vcm}
rcm VCMS VCM 100
xbias LOWPOWER IB_INT1 IB_INT2 IB_RES VCMI VDD VSS bias
* unused bias output
vbi1 IB_INT1 VSS 0

* first integrator output and input U at VCM
rv1p VCM V1P 100
rv1n VCM V1N 100
rup VCM UP 100
run VCM UN 100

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

* second integrator, probes between its outputs and its feedback nets
xi2 V1P V1N UP UN OUTP OUTN FBP FBN VCM VCMI IB_INT2 LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB VDD VSS integrator2
vprp OUTP FBP dc 0 ac 0
iprp 0 OUTP dc 0 ac 0
vprn OUTN FBN dc 0 ac 0
iprn 0 OUTN dc 0 ac 0

* reference ladder for the flash and the residue amplifier
vrp VREFPS 0 {vrefp}
rrp VREFPS VREFP 100
vrn VREFNS 0 {vrefn}
rrn VREFNS VREFN 100
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS reference_ladder

* coarse flash and residue amplifier on the outputs
xcoarse OUTP OUTN T6 T7 T8 T9 T10 T11 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+ D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5
+ DR0 DR1 DR2 DR3 DR4 DR5 C0 C1 C2 C3 C4 C5 VDD VSS coarse_flash
xres OUTP OUTN RP RN RP RN D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 T4 T8 T12 VCM VCMI IB_RES
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS residue_amplifier

* Hold every node that only capacitors define through 1 TOhm. The first operating
* point drives each resistor from a high-gain copy of the switched-capacitor
* equilibrium, with the output at its target vt; the resistors are then tied to fixed sources at those values, so
* the ac runs see only the resistors. The residue amplifier's summing nodes,
* floating in P1, go to VCMI.
vfix FIX 0 0
vdcm DCM 0 0
vvt VT 0 0
vtrim TRIM 0 0
vholdap HOLDAP 0 0.35
vholdan HOLDAN 0 0.35
vholdac HOLDAC 0 0.6
bhap HAP 0 v = v(FIX) > 0.5 ? v(HOLDAP) + v(TRIM)/2 : v(xi2.sump) + 1e6*(v(VCMI) + v(DCM) - (v(xi2.sump) + v(xi2.sumn))/2) + 1e6*(v(OUTP) - v(OUTN) - v(VT))
bhan HAN 0 v = v(FIX) > 0.5 ? v(HOLDAN) - v(TRIM)/2 : v(xi2.sumn) + 1e6*(v(VCMI) + v(DCM) - (v(xi2.sump) + v(xi2.sumn))/2) - 1e6*(v(OUTP) - v(OUTN) - v(VT))
bhac HAC 0 v = v(FIX) > 0.5 ? v(HOLDAC) : v(xi2.cmca) + 1e4*((v(OUTP) + v(OUTN))/2 - v(VCM) - v(xi2.cmca) + v(xi2.vbpa))
rhap HAP xi2.sump 1e12
rhan HAN xi2.sumn 1e12
rhac HAC xi2.cmca 1e12
rhrp VCMI xres.sump 1e12
rhrn VCMI xres.sumn 1e12

.control
set sump = xi2.sump
set sumn = xi2.sumn
set swing = 0.4
set held = ( ap an ac )
.endc
.include $ROOT/benches/integrator_loop.inc

.end
