* Loop gain and margins of an integrator OTA, shared by the integrator loop
* benches. The deck sets sump and sumn (the summing nodes), swing (the differential
* output swing to reach) and held (the nodes held through 1 TOhm) first.

* Go straight to gmin stepping, because the plain Newton start never converges
* with the 1 TOhm holds and only adds its 100 iterations to each operating point.
.options noopiter

.control
set num_threads=1
set dm_worst = 1000
set cm_worst = 1000
set gain_worst = 1000
set fc_worst = 1e12
set cmerr_worst = 0
set done = 0
set expected = 0

foreach ph 1 2
  * Set the phase with alter, not alterparam, because a reset re-parses the
  * whole deck and costs as much as an operating point.
  let high = @vdd[dc]
  if $ph = 1
    alter vp1 dc = high
    alter vp1b dc = 0
    alter vp2 dc = 0
    alter vp2b dc = high
  else
    alter vp1 dc = 0
    alter vp1b dc = high
    alter vp2 dc = high
    alter vp2b dc = 0
  end

  foreach shift 0 -0.1 0.1
    foreach target 0 $swing -$swing
      * Stop at the first failed analysis, because every figure then prints
      * as failing.
      if $done < $expected
        break
      end

      let count = $expected + 1
      set expected = "$&count"
      alter vdcm dc = $shift
      alter vvt dc = $target
      alter vtrim dc = 0
      alter vfix dc = 0

      op

      * Hold each node at its value, kept to full precision by alter.
      foreach node $held
        let held = v(H{$node})
        alter vhold{$node} dc = held
      end

      * Tie the holds to their values.
      alter vfix dc = 1
      op

      * At 105 C about 10 pA leak from each summing node through its 1 TOhm hold,
      * and the fixed hold then lands the output up to 17 mV from where the
      * controlled one had it. Secant steps on the held difference, from a 1 uV
      * trial and at most four more, bring it back; misses of up to 75 mV were
      * seen at ss_hot in quarter bias. Only a first miss under 150 mV is
      * corrected, by at most 1 mV on the hold: a larger one is a circuit that
      * does not reach its target, and is printed as a miss.
      let miss = v(OUTP) - v(OUTN) - ($target)
      set m0 = "$&miss"
      set p0 = 0
      set p1 = 1e-6
      set steps = 0
      if abs(miss) >= 0.15
        set steps = 5
      end
      while (abs(miss) > 0.002) & (abs($p1) < 1e-3) & ($steps < 5)
        alter vtrim dc = $p1
        op
        let miss = v(OUTP) - v(OUTN) - ($target)
        let next = $p1 - miss*($p1 - $p0)/(miss - $m0)
        set m0 = "$&miss"
        set p0 = $p1
        set p1 = "$&next"
        let count = $steps + 1
        set steps = "$&count"
      end
      let vout = v(OUTP) - v(OUTN)
      let vocm = (v(OUTP) + v(OUTN))/2
      let vicm = (v({$sump}) + v({$sumn}))/2
      let cmerr = 1000*abs(vocm - v(VCM))

      echo "P$ph, input common mode $&vicm V (shift $shift), output $&vout V, output common mode error $&cmerr mV"

      * Count the point only if the output reached its target.
      if abs(vout - ($target)) < 0.01
        let count = $done + 1
        set done = "$&count"
      else
        echo "  output missed its target of $target V"
      end
      if ($shift = 0) & ($target = 0)
        let worst = $cmerr_worst
        if cmerr > worst
          set cmerr_worst = "$&cmerr"
        end

        * differential loop, equal and opposite injection
        let count = $expected + 2
        set expected = "$&count"
        alter vprp acmag = 1
        alter vprn acmag = 1
        alter vprn acphase = 180
        alter iprp acmag = 0
        alter iprn acmag = 0
        ac dec 20 1e4 1e10
        let va = (v(OUTP) - v(OUTN))/2
        let ia = (i(vprp) - i(vprn))/2
        set plota = $curplot
        alter vprp acmag = 0
        alter vprn acmag = 0
        alter iprp acmag = 1
        alter iprn acmag = 1
        alter iprn acphase = 180
        ac dec 20 1e4 1e10
        let vb = (v(OUTP) - v(OUTN))/2
        let ib = (i(vprp) - i(vprn))/2
        let loop = -1/(1 - 1/(2*({$plota}.ia*vb - {$plota}.va*ib) + {$plota}.va + ib))
        let gain = db(loop)
        let phi = 180*cph(loop)/pi
        let phi = phi - 360*floor(phi[0]/360 + 0.5)
        let crossings = 0
        let k = 0
        let kc = -1
        while k < length(gain) - 1
          if (gain[k] >= 0) & (gain[k+1] < 0)
            let crossings = crossings + 1
            let kc = k
          end
          if (gain[k] < 0) & (gain[k+1] >= 0)
            let crossings = crossings + 1
          end
          let k = k + 1
        end
        let g0 = gain[0]
        let pm = -1
        let fc = 0
        if (crossings = 1) & (kc >= 0) & (g0 > 20)
          let pm = 180 + phi[kc] + (phi[kc+1] - phi[kc])*gain[kc]/(gain[kc] - gain[kc+1])
          let fc = real(frequency[kc])
          if (pm < 0) | (pm > 180)
            let pm = -1
          else
            let count = $done + 1
            set done = "$&count"
          end
        end
        echo "  differential margin $&pm degrees at $&fc Hz, $&crossings crossings, loop gain $&g0 dB at 10 kHz"
        let worst = $dm_worst
        if pm < worst
          set dm_worst = "$&pm"
        end
        let worst = $gain_worst
        if g0 < worst
          set gain_worst = "$&g0"
        end
        let worst = $fc_worst
        if fc < worst
          set fc_worst = "$&fc"
        end

        * common-mode loop, equal injection
        alter iprp acmag = 0
        alter iprn acmag = 0
        alter iprn acphase = 0
        alter vprp acmag = 1
        alter vprn acmag = 1
        alter vprn acphase = 0
        ac dec 20 1e4 1e10
        let va = (v(OUTP) + v(OUTN))/2
        let ia = (i(vprp) + i(vprn))/2
        set plota = $curplot
        alter vprp acmag = 0
        alter vprn acmag = 0
        alter iprp acmag = 1
        alter iprn acmag = 1
        ac dec 20 1e4 1e10
        let vb = (v(OUTP) + v(OUTN))/2
        let ib = (i(vprp) + i(vprn))/2
        let loop = -1/(1 - 1/(2*({$plota}.ia*vb - {$plota}.va*ib) + {$plota}.va + ib))
        let gain = db(loop)
        let phi = 180*cph(loop)/pi
        let phi = phi - 360*floor(phi[0]/360 + 0.5)
        let crossings = 0
        let k = 0
        let kc = -1
        while k < length(gain) - 1
          if (gain[k] >= 0) & (gain[k+1] < 0)
            let crossings = crossings + 1
            let kc = k
          end
          if (gain[k] < 0) & (gain[k+1] >= 0)
            let crossings = crossings + 1
          end
          let k = k + 1
        end
        let g0 = gain[0]
        let pm = -1
        if (crossings = 1) & (kc >= 0) & (g0 > 20)
          let pm = 180 + phi[kc] + (phi[kc+1] - phi[kc])*gain[kc]/(gain[kc] - gain[kc+1])
          let fcc = real(frequency[kc])
          if (pm < 0) | (pm > 180)
            let pm = -1
          else
            let count = $done + 1
            set done = "$&count"
          end
        end
        echo "  common-mode margin $&pm degrees, $&crossings crossings, loop gain $&g0 dB at 10 kHz"
        let worst = $cm_worst
        if pm < worst
          set cm_worst = "$&pm"
        end
        alter iprp acmag = 0
        alter iprn acmag = 0
      end
    end
  end
end

* Report failing figures unless every operating point and loop came through.
let dm_pm = $dm_worst
let cm_pm = $cm_worst
let gain_10k_db = $gain_worst
let crossover_mhz = $fc_worst/1e6
let cm_error_mv = $cmerr_worst
if $done < $expected
  echo "only $done of $expected analyses completed"
  let dm_pm = -1
  let cm_pm = -1
  let gain_10k_db = -1
  let crossover_mhz = 0
  let cm_error_mv = 1000
end
echo "dm_pm_deg = $&dm_pm"
echo "cm_pm_deg = $&cm_pm"
echo "gain_10k_db = $&gain_10k_db"
echo "crossover_mhz = $&crossover_mhz"
echo "cm_error_mv = $&cm_error_mv"
.endc
