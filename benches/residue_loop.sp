residue amplifier loop gain with Tian's probe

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
xbias LOWPOWER IB_INT1 IB_INT2 IB_RES VCMIB VDD VSS bias
vbi1 IB_INT1 VSS 0
vbi2 IB_INT2 VSS 0
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS reference_ladder

* input common mode moved by shift
.param shift=0
vshift VCMI VCMIB dc {shift}

* phases held static, phase = 1 (P1) or 2 (P2)
.param phase=1 p1on='phase == 1' p2on='phase == 2'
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

* middle coarse code, every DAC unit on T8
rhigh VDD HIGH 100
rlow VSS LOW 100

* V2 at VCM behind the second integrator's output resistance
rinp VCM INP 200
rinn VCM INN 200

* residue amplifier, probes between its outputs and its feedback nets
xres INP INN OUTP OUTN FBP FBN HIGH HIGH HIGH LOW LOW LOW LOW LOW LOW HIGH HIGH HIGH T4 T8 T12
+ VCM VCMI IB_RES P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS residue_amplifier
vprp OUTP FBP dc 0 ac 0
iprp 0 OUTP dc 0 ac 0
vprn OUTN FBN dc 0 ac 0
iprn 0 OUTN dc 0 ac 0

* fine flash as the load, tracking in P1 and latched in P2
xfine OUTP OUTN T6 T8 T10 P1 P1B P1E P1EB F0 F1 F2 FINE0 FINE1 FINE2 VDD VSS fine_flash

* Hold the summing nodes, which only capacitors define in P1, through 1 TOhm. The first
* operating point drives each resistor from a high-gain copy of the wanted state (input
* common mode at VCMI, differential output at swing); the resistors are then tied to fixed
* sources at those values, so the ac runs see only the resistors. In P2 the reset switches
* hold the summing nodes and the resistors go to VCMI.
.param dcfix=0 swing=0 fixp=0.35 fixn=0.35
bhp HP 0 v = dcfix ? fixp : (phase == 1 ? v(xres.sump) + 1e3*(v(VCMI) - (v(xres.sump) + v(xres.sumn))/2)
+ + 1e3*(v(OUTP) - v(OUTN) - swing) : v(VCMI))
bhn HN 0 v = dcfix ? fixn : (phase == 1 ? v(xres.sumn) + 1e3*(v(VCMI) - (v(xres.sump) + v(xres.sumn))/2)
+ - 1e3*(v(OUTP) - v(OUTN) - swing) : v(VCMI))
rhp HP xres.sump 1e12
rhn HN xres.sumn 1e12

.control
set num_threads=1
set sat_worst = 1000
set cm_worst = 0
set dm_pm = 1000
set cm_pm = 1000
set gain_worst = 1000
set cm_gain_worst = 1000
set crossover_worst = 1e12
set done = 0
set failed = 0

foreach ph 1 2
  * P2 shorts the outputs, so its differential output is always near zero
  if $ph = 1
    set swings = ( 0 0.4 -0.4 )
  else
    set swings = ( 0 )
  end
  foreach sh -0.1 0 0.1
    foreach sw $swings
      echo "phase P$ph, input common mode shifted by $sh V, output at $sw V"
      alterparam phase = $ph
      alterparam shift = $sh
      alterparam swing = $sw
      alterparam dcfix = 0
      reset
      op
      let fp = v(HP)
      let fn = v(HN)
      alterparam fixp = $&fp
      alterparam fixn = $&fn
      alterparam dcfix = 1
      reset
      op
      if length(v(OUTP)) > 0
        let count = $done + 1
        set done = "$&count"
      end
      let vout = v(OUTP) - v(OUTN)
      let vocm = (v(OUTP) + v(OUTN))/2
      let vicm = (v(xres.sump) + v(xres.sumn))/2
      let cmerr = 1000*abs(vocm - v(VCM))
      echo "  output $&vout V differential, common mode $&cmerr mV from VCM, input common mode $&vicm V"

      * fail a state that the hold did not reach
      let miss = abs(vout - $sw)
      if miss > 0.02
        echo "  the output missed its swing by $&miss V"
        let bad = $failed + 1
        set failed = "$&bad"
      end

      * least saturation margin over the amplifier and its bias devices, without the P2
      * reset switch MSH, which is off in P1 and in triode in P2 by design
      let satmin = 1
      foreach dev xmb0.msky130_fd_pr__nfet_01v8_lvt xmb1.msky130_fd_pr__nfet_01v8_lvt xmb2.msky130_fd_pr__pfet_01v8_lvt xmt.msky130_fd_pr__pfet_01v8_lvt xmrt.msky130_fd_pr__pfet_01v8_lvt xmri.msky130_fd_pr__pfet_01v8_lvt xminp.msky130_fd_pr__pfet_01v8_lvt xminn.msky130_fd_pr__pfet_01v8_lvt xmlp.msky130_fd_pr__nfet_01v8_lvt xmln.msky130_fd_pr__nfet_01v8_lvt xmn2p.msky130_fd_pr__nfet_01v8_lvt xmn2n.msky130_fd_pr__nfet_01v8_lvt xmp2p.msky130_fd_pr__pfet_01v8_lvt xmp2n.msky130_fd_pr__pfet_01v8_lvt xmcd.msky130_fd_pr__nfet_01v8_lvt xmet.msky130_fd_pr__nfet_01v8_lvt xmes.msky130_fd_pr__nfet_01v8_lvt xmer.msky130_fd_pr__nfet_01v8_lvt
        let margin = abs(@m.xres.xota.{$dev}[vds]) - abs(@m.xres.xota.{$dev}[vdsat])
        if margin < satmin
          let satmin = margin
          set least = $dev
        end
      end
      echo "  least saturation margin $&satmin V in $least"
      let worst = $sat_worst
      if satmin < worst
        set sat_worst = "$&satmin"
      end
      let worst = $cm_worst
      if cmerr > worst
        set cm_worst = "$&cmerr"
      end
    end
  end

  * loops around the unshifted state at zero output
  alterparam shift = 0
  alterparam swing = 0
  alterparam dcfix = 0
  reset
  op
  let fp = v(HP)
  let fn = v(HN)
  alterparam fixp = $&fp
  alterparam fixn = $&fn
  alterparam dcfix = 1
  reset
  op
  if length(v(OUTP)) > 0
    let count = $done + 1
    set done = "$&count"
  end

  * mode 1 injects equal and opposite on both sides, mode 2 equal
  foreach mode 1 2
    set side = 180
    if $mode = 2
      set side = 0
    end
    alter vprp acmag = 1
    alter vprn acmag = 1
    alter vprn acphase = $side
    ac dec 20 1e3 1e10
    if length(v(OUTP)) > 0
      let count = $done + 1
      set done = "$&count"
    end
    if $mode = 1
      let va = (v(OUTP) - v(OUTN))/2
      let ia = (i(vprp) - i(vprn))/2
    else
      let va = (v(OUTP) + v(OUTN))/2
      let ia = (i(vprp) + i(vprn))/2
    end
    set plota = $curplot
    alter vprp acmag = 0
    alter vprn acmag = 0
    alter vprn acphase = 0
    alter iprp acmag = 1
    alter iprn acmag = 1
    alter iprn acphase = $side
    ac dec 20 1e3 1e10
    if length(v(OUTP)) > 0
      let count = $done + 1
      set done = "$&count"
    end
    if $mode = 1
      let vb = (v(OUTP) - v(OUTN))/2
      let ib = (i(vprp) - i(vprn))/2
    else
      let vb = (v(OUTP) + v(OUTN))/2
      let ib = (i(vprp) + i(vprn))/2
    end
    alter iprp acmag = 0
    alter iprn acmag = 0
    alter iprn acphase = 0
    let loop = -1/(1 - 1/(2*({$plota}.ia*vb - {$plota}.va*ib) + {$plota}.va + ib))
    let gain = db(loop)
    let phi = 180*cph(loop)/pi
    let phi = phi - 360*floor(phi[0]/360 + 0.5)

    * count the crossings of 0 dB and keep the last one
    let n = length(gain)
    let k = 1
    let crossings = 0
    let last = 0
    while k < n
      if (gain[k] < 0) & (gain[k-1] >= 0)
        let crossings = crossings + 1
        let last = k - 1
      end
      if (gain[k] >= 0) & (gain[k-1] < 0)
        let crossings = crossings + 1
      end
      let k = k + 1
    end
    let g0 = gain[0]
    let g10k = gain[20]
    let peak = vecmax(gain)

    * P2 has no differential loop: Cf is off the output and the outputs are shorted
    if ($ph = 2) & ($mode = 1)
      echo "  no differential loop in P2, largest gain $&peak dB"
      if peak >= 0
        echo "  a differential loop gain above 0 dB in P2"
        let bad = $failed + 1
        set failed = "$&bad"
      end
    else
      let k = last
      let pm = 180 + phi[k] + (phi[k+1] - phi[k])*gain[k]/(gain[k] - gain[k+1])
      let fc = frequency[k]*(frequency[k+1]/frequency[k])^(gain[k]/(gain[k] - gain[k+1]))
      let fcm = real(fc)/1e6
      echo "  mode $mode: margin $&pm degrees at $&fcm MHz, $&g0 dB at 1 kHz, $&g10k dB at 10 kHz, $&crossings crossings"

      * a margin counts only for a working loop
      if (g0 < 20) | (crossings <> 1) | (pm < 0) | (pm > 180)
        echo "  no valid margin in P$ph mode $mode"
        let pm = -1
      end
      if $mode = 1
        let worst = $dm_pm
        if pm < worst
          set dm_pm = "$&pm"
        end
        let worst = $gain_worst
        if g10k < worst
          set gain_worst = "$&g10k"
        end
        let worst = $crossover_worst
        if fcm < worst
          set crossover_worst = "$&fcm"
        end
      else
        let worst = $cm_pm
        if pm < worst
          set cm_pm = "$&pm"
        end
        let worst = $cm_gain_worst
        if g10k < worst
          set cm_gain_worst = "$&g10k"
        end
      end
    end
  end
end

* Report failing figures unless all 14 operating points and 8 ac runs completed.
let dm_pm_deg = $dm_pm
let cm_pm_deg = $cm_pm
let sat_margin_mv = 1000*$sat_worst
let gain_10k_db = $gain_worst
let cm_gain_10k_db = $cm_gain_worst
let crossover_mhz = $crossover_worst
let cm_error_mv = $cm_worst
if ($done < 22) | ($failed > 0)
  echo "$done of 22 analyses completed, $failed states failed"
  let dm_pm_deg = -1
  let cm_pm_deg = -1
  let sat_margin_mv = -1
  let gain_10k_db = -1
  let cm_gain_10k_db = -1
  let crossover_mhz = -1
  let cm_error_mv = 1e3
end
echo "dm_pm_deg = $&dm_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "sat_margin_mv = $&sat_margin_mv"
echo "gain_10k_db = $&gain_10k_db"
echo "cm_gain_10k_db = $&cm_gain_10k_db"
echo "crossover_mhz = $&crossover_mhz"
echo "cm_error_mv = $&cm_error_mv"
.endc

.end
