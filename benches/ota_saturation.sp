integrator OTA saturation

* supply, levels and bias
vdd VDD 0 {vdd}
vss VSS 0 0
vlp LOWPOWER 0 {lowpower*vdd}
vcm VCMS 0 {vcm}
rcm VCMS VCM 100
xbias LOWPOWER IB_INT1 IB_INT2 IB_RES VCMI VDD VSS bias
vbi2 IB_INT2 VSS 0
vbres IB_RES VSS 0

* phases held in P2, which sets nothing at DC
rp1 VSS P1 100
rp1b VDD P1B 100
rp2 VDD P2 100
rp2b VSS P2B 100

* The inputs sit at VCMI plus shift and steer the output to its target vt; CMC
* sits where the switched-capacitor feedback balances, VBP plus the output
* common-mode error. These bench-only sources stand in for the loop around the
* OTA, which leaves nothing else to set its operating point at DC.
.param shift=0 vt=0
bip INP 0 v = v(VCMI) + shift - 1e3*(v(OUTP) - v(OUTN) - vt)
bin INN 0 v = v(VCMI) + shift + 1e3*(v(OUTP) - v(OUTN) - vt)
bcm CMC 0 v = v(VBP) + (v(OUTP) + v(OUTN))/2 - v(VCM)

* the integrator OTA cell, with its outputs loaded by the second integrator's C3
xota INP INN OUTP OUTN OUTP OUTN VCM IB_INT1 LOWPOWER CMC VBP VSS VDD P1 P1B P2 P2B VDD VSS ota_folded_cascode
cl1 OUTP VSS 100f
cl2 OUTN VSS 100f

.control
set num_threads=1
set worst = 1000
set done = 0
set expected = 0
foreach shift 0 -0.1 0.1
  foreach target 0 0.25 -0.25 0.4 -0.4
    let count = $expected + 1
    set expected = "$&count"
    alterparam shift = $shift
    alterparam vt = $target
    reset
    op
    let vout = v(OUTP) - v(OUTN)

    * least Vds - Vdsat over the amplifier and its bias devices
    let satmin = 1
    set weakest = none
    foreach dev xmsb xmcb xmsv xmcv xmsp xmcr xmsnp xmsnn xmcp xmcn
      let margin = @m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      if margin < satmin
        let satmin = margin
        set weakest = $dev
      end
    end
    foreach dev xmpc xmlr xmt xmlp xmln
      let margin = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
      if margin < satmin
        let satmin = margin
        set weakest = $dev
      end
    end
    foreach dev xmqr xmq2 xmip xmin xmqp xmqn
      let margin = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      if margin < satmin
        let satmin = margin
        set weakest = $dev
      end
    end
    let vicm = (v(INP) + v(INN))/2
    echo "input common mode $&vicm V (shift $shift), output $&vout V: least margin $&satmin V ($weakest)"
    if abs(vout - ($target)) < 0.01
      let count = $done + 1
      set done = "$&count"
    else
      echo "  output missed its target of $target V"
    end
    let least = $worst
    if satmin < least
      set worst = "$&satmin"
    end
  end
end

* Report a failing figure unless every operating point reached its target.
let sat_mv = 1000*$worst
if $done < $expected
  echo "only $done of $expected operating points reached their targets"
  let sat_mv = -1000
end
echo "sat_margin_mv = $&sat_mv"
.endc

.end
