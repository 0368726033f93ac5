integrator gain, feedback factor and noise for the model

.param tclk = {62.5n*(1 + 3*lowpower)}
.csparam band = {1/(32*tclk)}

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

* The noise analysis needs an input source with an ac value; this one drives nothing.
vnin NIN 0 dc 0 ac 1
rnin NIN 0 1k noisy=0

* inputs at VCM
rinp VCM INP 100
rinn VCM INN 100

* phases held static, phase = 1 (P1) or 2 (P2)
.param phase=2 p1on='phase == 1' p2on='phase == 2'
vp1 P1S 0 {p1on*vdd}
vp1b P1BS 0 {(1-p1on)*vdd}
vp2 P2S 0 {p2on*vdd}
vp2b P2BS 0 {(1-p2on)*vdd}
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

* first integrator, a source between each output and its feedback net for the ac runs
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
vprn OUTN FBN dc 0 ac 0
iprp 0 OUTP dc 0 ac 0
iprn 0 OUTN dc 0 ac 0

* second integrator with its own loop closed
xi2 OUTP OUTN INP INN V2P V2N V2P V2N VCM VCMI IB_INT2 LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB VDD VSS integrator2

* Hold every node that only capacitors define through 1 TOhm, as the loop benches do:
* the first operating point drives each resistor from a high-gain copy of the
* switched-capacitor balance with the outputs at zero, the second ties it to those
* values. The resistors are kept out of the noise analysis.
.param dcfix=0
.param faph=0.35 fanh=0.35 fach=0.6 fbph=0.35 fbnh=0.35 fbch=0.6
.param fapl=0 fanl=0 facl=0 fbpl=0 fbnl=0 fbcl=0
bhap HAP 0 v = dcfix ? faph + fapl : v(S1P) + 1e6*(v(VCMI) - (v(S1P) + v(S1N))/2) + 1e6*(v(OUTP) - v(OUTN))
bhan HAN 0 v = dcfix ? fanh + fanl : v(S1N) + 1e6*(v(VCMI) - (v(S1P) + v(S1N))/2) - 1e6*(v(OUTP) - v(OUTN))
bhac HAC 0 v = dcfix ? fach + facl : v(C1) + 1e4*((v(OUTP) + v(OUTN))/2 - v(VCM) - v(C1) + v(B1))
bhbp HBP 0 v = dcfix ? fbph + fbpl : v(xi2.sump) + 1e3*(v(VCMI) - (v(xi2.sump) + v(xi2.sumn))/2) + 1e3*(v(V2P) - v(V2N))
bhbn HBN 0 v = dcfix ? fbnh + fbnl : v(xi2.sumn) + 1e3*(v(VCMI) - (v(xi2.sump) + v(xi2.sumn))/2) - 1e3*(v(V2P) - v(V2N))
bhbc HBC 0 v = dcfix ? fbch + fbcl : v(xi2.cmca) + 1e4*((v(V2P) + v(V2N))/2 - v(VCM) - v(xi2.cmca) + v(xi2.vbpa))
rhap HAP S1P 1e12 noisy=0
rhan HAN S1N 1e12 noisy=0
rhac HAC C1 1e12 noisy=0
rhbp HBP xi2.sump 1e12 noisy=0
rhbn HBN xi2.sumn 1e12 noisy=0
rhbc HBC xi2.cmca 1e12 noisy=0

* charge of the input units of each side, as the mean unit voltage
bqp QP 0 v = (v(xi1.bp0) + v(xi1.bp1) + v(xi1.bp2) + v(xi1.bp3) + v(xi1.bp4) + v(xi1.bp5) + v(xi1.bp6) + v(xi1.bp7) + v(xi1.bp8) + v(xi1.bp9) + v(xi1.bp10) + v(xi1.bp11) + v(xi1.bp12) + v(xi1.bp13) + v(xi1.bp14) + v(xi1.bp15))/16 - v(xi1.topp)
bqn QN 0 v = (v(xi1.bn0) + v(xi1.bn1) + v(xi1.bn2) + v(xi1.bn3) + v(xi1.bn4) + v(xi1.bn5) + v(xi1.bn6) + v(xi1.bn7) + v(xi1.bn8) + v(xi1.bn9) + v(xi1.bn10) + v(xi1.bn11) + v(xi1.bn12) + v(xi1.bn13) + v(xi1.bn14) + v(xi1.bn15))/16 - v(xi1.topn)

* Use the default solver, because KLU breaks .noise.
* Guide the operating point to the OTAs' working cascode bias. Without it the
* operating point of this deck did not converge in 30 minutes at ss, -40 C and
* quarter bias. The name without a dot is the extracted first integrator's.
.nodeset v(xi1.xota.vcn)=1.0 v(xi1.xota_vcn)=1.0 v(xi2.xota.vcn)=1.0

.options itl1=500

.control
set num_threads=1
set failed = 0
set held = ( ap an ac bp bn bc )

foreach ph 2 1
  * operating point with the holds, then with the holds fixed
  alterparam phase = $ph
  alterparam dcfix = 0
  reset
  op
  * a value passed to alterparam keeps six digits, so each is split in two
  foreach node $held
    let held = v(H{$node})
    let coarse = floor(held*1e3)/1e3
    let fine = held - coarse
    alterparam f{$node}h = $&coarse
    alterparam f{$node}l = $&fine
  end
  alterparam dcfix = 1
  reset
  op
  let vout1 = v(OUTP) - v(OUTN)
  let vout2 = v(V2P) - v(V2N)
  let mv1 = 1000*vout1
  let mv2 = 1000*vout2
  echo "P$ph operating point: V1 $&mv1 mV, V2 $&mv2 mV"
  if (abs(vout1) > 0.01) | (abs(vout2) > 0.01)
    echo "P$ph: an output missed zero"
    set failed = 1
  end

  if $ph = 2
    * The first integrator's feedback factor at 1 kHz, from V1 to the summing
    * nodes: a current into the outputs moves V1 and its feedback nets together,
    * so the couplings from the outputs to the summing nodes count as they do
    * for the OTA's noise. (A source between V1 and the feedback nets moves V1
    * some 500 times more than the feedback nets, and 0.5 fF from V1 then
    * reads as a feedback factor of 0.53, above the capacitors' bound of 1/3.)
    alter iprp acmag = 1
    alter iprn acmag = 1
    alter iprn acphase = 180
    ac dec 10 1e3 1e4
    let beta1 = mag((v(S1P) - v(S1N))/(v(OUTP) - v(OUTN)))
    let int1_beta = beta1[0]
    echo "int1_beta = $&int1_beta"
    alter iprp acmag = 0
    alter iprn acmag = 0

    * noise across the input units in P2, the charge they take away, split at
    * the band edge
    noise v(QP, QN) vnin dec 20 1e3 1e12
    setplot previous
    let spectrum = onoise_spectrum^2
    let f = real(frequency)
  else
    * noise of the sampled charge in P1
    noise v(QP, QN) vnin dec 20 1e3 1e12
    setplot previous
    let spectrum = onoise_spectrum^2
    let f = real(frequency)
  end
  let below = 0
  let above = 0
  let excess = 0
  let white = 0
  let k = 0
  while k < length(f) - 1
    let area = (f[k+1] - f[k])*(spectrum[k] + spectrum[k+1])/2
    if f[k+1] <= band
      let below = below + area
    else
      let above = above + area
    end
    if (f[k] <= band) & (f[k+1] > band)
      let white = spectrum[k]
    end
    let k = k + 1
  end
  let k = 0
  while k < length(f) - 1
    if f[k+1] <= band
      let excess = excess + (f[k+1] - f[k])*(max(spectrum[k] - white, 0) + max(spectrum[k+1] - white, 0))/2
    end
    let k = k + 1
  end
  if $ph = 2
    echo "ota_band_v2 = $&below"
    echo "ota_above_v2 = $&above"
    echo "ota_flicker_v2 = $&excess"
  else
    let ktc_v2 = below + above
    echo "ktc_v2 = $&ktc_v2"
  end
  setplot const
end
if $failed > 0
  echo "ota_above_v2 = 1e3"
  echo "ktc_v2 = 1e3"
end
echo "noise_failed = $failed"
.endc
