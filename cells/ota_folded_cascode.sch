v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 400 -350 0 1 {name=p1 lab=INP}
C {devices/iopin.sym} 840 -350 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 1100 30 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 100 30 0 1 {name=p4 lab=OUTN}
C {devices/iopin.sym} 1450 -300 0 1 {name=p5 lab=SENP}
C {devices/iopin.sym} 2250 -300 0 1 {name=p6 lab=SENN}
C {devices/iopin.sym} 3100 -340 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} -1450 0 0 0 {name=p8 lab=IBIAS}
C {devices/iopin.sym} -320 -30 0 0 {name=p9 lab=LOWPOWER}
C {devices/iopin.sym} 1500 200 0 1 {name=p10 lab=CMC}
C {devices/iopin.sym} 2000 200 0 1 {name=p11 lab=VBP}
C {devices/iopin.sym} 3100 160 0 0 {name=p12 lab=CLR}
C {devices/iopin.sym} 3100 200 0 0 {name=p13 lab=CLRB}
C {devices/iopin.sym} 3100 240 0 0 {name=p14 lab=P1}
C {devices/iopin.sym} 3100 280 0 0 {name=p15 lab=P1B}
C {devices/iopin.sym} 3100 320 0 0 {name=p16 lab=P2}
C {devices/iopin.sym} 3100 360 0 0 {name=p17 lab=P2B}
C {devices/iopin.sym} -1450 -600 0 0 {name=p18 lab=VDD}
C {devices/iopin.sym} -1450 400 0 0 {name=p19 lab=VSS}
T {Folded-cascode OTA with switched-capacitor common-mode feedback} -1450 -720 0 0 0.4 0.4 {}
T {IBIAS is the unit current Iu (20 uA at tt, quartered by LOWPOWER). Every mirror copies it at one current density per device type.} -1450 -670 0 0 0.25 0.25 {}
N -1450 -600 2900 -600 {lab=VDD}
N -1450 400 2900 400 {lab=VSS}

T {Bias: the folding nodes sit at Iu * RC, which tracks the sinks' Vdsat over the corners because Iu is constant-gm on the same poly} -1450 -560 0 0 0.2 0.2 {}
N -1450 0 -1300 0 {lab=IBIAS}
N -1300 0 -1300 120 {lab=IBIAS}
N -1420 0 -1420 300 {lab=IBIAS}
N -1420 300 -1340 300 {lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -1320 150 0 0 {name=MCB W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1340 150 -1370 150 {lab=VCN}
C {devices/lab_pin.sym} -1370 150 0 0 {name=l1 lab=VCN}
N -1300 150 -1270 150 {lab=VSS}
C {devices/lab_pin.sym} -1270 150 0 1 {name=l2 lab=VSS}
T {cascode replica, Vds of MSB = fold} -1290 110 0 0 0.2 0.2 {}
N -1300 180 -1300 225 {lab=NB}
N -1300 225 -1300 270 {lab=NB}
C {devices/lab_pin.sym} -1300 225 0 1 {name=l103 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} -1320 300 0 0 {name=MSB W=8 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1300 300 -1270 300 {lab=VSS}
C {devices/lab_pin.sym} -1270 300 0 1 {name=l3 lab=VSS}
N -1300 330 -1300 400 {lab=VSS}
T {unit sink, 1 um fingers like every nfet mirror} -1290 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1120 -240 0 0 {name=MPC W=36 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -1100 -600 -1100 -270 {lab=VDD}
N -1140 -240 -1170 -240 {lab=VBP}
C {devices/lab_pin.sym} -1170 -240 0 0 {name=l4 lab=VBP}
N -1100 -240 -1070 -240 {lab=VDD}
C {devices/lab_pin.sym} -1070 -240 0 1 {name=l5 lab=VDD}
T {Iu into the cascode gate} -1090 -280 0 0 0.2 0.2 {}
N -1100 -210 -1100 -30 {lab=VCN}
N -1140 0 -1170 0 {lab=VCN}
N -1170 0 -1170 -100 {lab=VCN}
N -1170 -100 -1100 -100 {lab=VCN}
C {devices/lab_pin.sym} -1170 -100 0 0 {name=l6 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} -1120 0 0 0 {name=MCR W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1100 0 -1070 0 {lab=VSS}
C {devices/lab_pin.sym} -1070 0 0 1 {name=l7 lab=VSS}
T {cascode density} -1060 -20 0 0 0.2 0.2 {}
N -1100 30 -1100 60 {lab=XC}
N -1100 60 -1100 90 {lab=XC}
C {devices/lab_pin.sym} -1100 60 0 1 {name=l105 lab=XC}
C {sky130_fd_pr/res_high_po.sym} -1100 120 0 0 {name=RC1 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
N -1120 120 -1150 120 {lab=VSS}
C {devices/lab_pin.sym} -1150 120 0 0 {name=l8 lab=VSS}
T {fold = Iu * RC1, 0.27 V at tt} -1080 110 0 0 0.2 0.2 {}
N -1100 150 -1100 230 {lab=XC2}
N -1100 190 -900 190 {lab=XC2}
N -900 190 -900 230 {lab=XC2}
C {devices/lab_pin.sym} -900 190 0 1 {name=l106 lab=XC2}
C {sky130_fd_pr/res_high_po.sym} -1100 260 0 0 {name=RC2 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
N -1120 260 -1150 260 {lab=VSS}
C {devices/lab_pin.sym} -1150 260 0 0 {name=l9 lab=VSS}
T {2 RC1, in series for Iu/4: three quarters of the fold, since the sinks need less at low current} -1080 270 0 0 0.2 0.2 {}
N -1100 290 -1100 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -920 260 0 0 {name=SWC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -940 260 -970 260 {lab=LPB}
C {devices/lab_pin.sym} -970 260 0 0 {name=l10 lab=LPB}
N -900 260 -870 260 {lab=VSS}
C {devices/lab_pin.sym} -870 260 0 1 {name=l11 lab=VSS}
N -900 290 -900 400 {lab=VSS}
T {shorts RC2 at full bias} -890 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -720 -240 0 0 {name=MLR W=36 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -700 -600 -700 -270 {lab=VDD}
N -700 -240 -670 -240 {lab=VDD}
C {devices/lab_pin.sym} -670 -240 0 1 {name=l12 lab=VDD}
T {load replica, Vds = Iu * RP1 like the loads} -690 -280 0 0 0.2 0.2 {}
N -700 -210 -700 -160 {lab=YL}
N -700 -160 -700 -110 {lab=YL}
C {devices/lab_pin.sym} -700 -160 0 1 {name=l107 lab=YL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -720 -80 0 0 {name=MQR W=32 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -740 -80 -760 -80 {lab=VCP}
C {devices/lab_pin.sym} -760 -80 0 0 {name=l13 lab=VCP}
N -700 -80 -670 -80 {lab=VDD}
C {devices/lab_pin.sym} -670 -80 0 1 {name=l14 lab=VDD}
N -700 -50 -700 120 {lab=VBP}
N -740 -240 -790 -240 {lab=VBP}
N -790 -240 -790 40 {lab=VBP}
N -790 40 -700 40 {lab=VBP}
C {devices/lab_pin.sym} -790 40 0 0 {name=l15 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} -720 150 0 0 {name=MCV W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -740 150 -770 150 {lab=VCN}
C {devices/lab_pin.sym} -770 150 0 0 {name=l16 lab=VCN}
N -700 150 -670 150 {lab=VSS}
C {devices/lab_pin.sym} -670 150 0 1 {name=l17 lab=VSS}
T {cascoded, so VBP carries exactly Iu} -690 110 0 0 0.2 0.2 {}
N -700 180 -700 225 {lab=NV}
N -700 225 -700 270 {lab=NV}
C {devices/lab_pin.sym} -700 225 0 1 {name=l104 lab=NV}
C {sky130_fd_pr/nfet_01v8.sym} -720 300 0 0 {name=MSV W=8 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -740 300 -770 300 {lab=IBIAS}
C {devices/lab_pin.sym} -770 300 0 0 {name=l18 lab=IBIAS}
N -700 300 -670 300 {lab=VSS}
C {devices/lab_pin.sym} -670 300 0 1 {name=l19 lab=VSS}
N -700 330 -700 400 {lab=VSS}

N -450 -600 -450 -530 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -450 -500 0 0 {name=RP1 W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
N -470 -500 -500 -500 {lab=VSS}
C {devices/lab_pin.sym} -500 -500 0 0 {name=l20 lab=VSS}
T {PTOP = VDD - Iu * RP1} -430 -540 0 0 0.2 0.2 {}
N -450 -470 -450 -410 {lab=YP2}
N -450 -440 -330 -440 {lab=YP2}
N -330 -440 -330 -410 {lab=YP2}
C {devices/lab_pin.sym} -330 -440 0 1 {name=l108 lab=YP2}
C {sky130_fd_pr/res_high_po.sym} -450 -380 0 0 {name=RP2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
N -470 -380 -500 -380 {lab=VSS}
C {devices/lab_pin.sym} -500 -380 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -350 -380 0 0 {name=SWP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -370 -380 -400 -380 {lab=LOWPOWER}
C {devices/lab_pin.sym} -400 -380 0 0 {name=l22 lab=LOWPOWER}
N -330 -380 -300 -380 {lab=VDD}
C {devices/lab_pin.sym} -300 -380 0 1 {name=l23 lab=VDD}
T {shorts RP2 at full bias} -290 -410 0 0 0.2 0.2 {}
N -450 -350 -450 -250 {lab=YP}
N -450 -300 -330 -300 {lab=YP}
N -330 -300 -330 -350 {lab=YP}
C {devices/lab_pin.sym} -330 -300 0 1 {name=l109 lab=YP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -470 -220 0 0 {name=MQ2 W=32 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -450 -220 -420 -220 {lab=VDD}
C {devices/lab_pin.sym} -420 -220 0 1 {name=l24 lab=VDD}
T {cascode density} -410 -240 0 0 0.2 0.2 {}
N -490 -220 -520 -220 {lab=VCP}
N -520 -220 -520 -120 {lab=VCP}
N -520 -120 -450 -120 {lab=VCP}
C {devices/lab_pin.sym} -520 -120 0 0 {name=l25 lab=VCP}
N -450 -190 -450 270 {lab=VCP}
C {sky130_fd_pr/nfet_01v8.sym} -470 300 0 0 {name=MSP W=8 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -490 300 -520 300 {lab=IBIAS}
C {devices/lab_pin.sym} -520 300 0 0 {name=l26 lab=IBIAS}
N -450 300 -420 300 {lab=VSS}
C {devices/lab_pin.sym} -420 300 0 1 {name=l27 lab=VSS}
N -450 330 -450 400 {lab=VSS}

N -320 -30 -270 -30 {lab=LOWPOWER}
N -240 -100 -270 -100 {lab=LOWPOWER}
N -270 -100 -270 40 {lab=LOWPOWER}
N -270 40 -240 40 {lab=LOWPOWER}
C {sky130_fd_pr/pfet_01v8.sym} -220 -100 0 0 {name=ILP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -200 -600 -200 -130 {lab=VDD}
N -200 -100 -170 -100 {lab=VDD}
C {devices/lab_pin.sym} -170 -100 0 1 {name=l28 lab=VDD}
N -200 -70 -200 10 {lab=LPB}
N -200 -30 -150 -30 {lab=LPB}
C {devices/lab_pin.sym} -150 -30 0 1 {name=l29 lab=LPB}
C {sky130_fd_pr/nfet_01v8.sym} -220 40 0 0 {name=ILN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -200 40 -170 40 {lab=VSS}
C {devices/lab_pin.sym} -170 40 0 1 {name=l30 lab=VSS}
N -200 70 -200 400 {lab=VSS}

T {Core} 100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MT W=216 L=1 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -600 620 -530 {lab=VDD}
N 580 -500 540 -500 {lab=VBP}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l31 lab=VBP}
N 620 -500 650 -500 {lab=VDD}
C {devices/lab_pin.sym} 650 -500 0 1 {name=l32 lab=VDD}
T {6 Iu tail, density of MLR} 670 -540 0 0 0.2 0.2 {}
N 620 -470 620 -420 {lab=TAIL}
N 500 -420 740 -420 {lab=TAIL}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l110 lab=TAIL}
N 500 -420 500 -380 {lab=TAIL}
N 740 -420 740 -380 {lab=TAIL}
N 400 -350 460 -350 {lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -350 0 0 {name=MIP W=60 L=0.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 500 -350 530 -350 {lab=VDD}
C {devices/lab_pin.sym} 530 -350 0 1 {name=l33 lab=VDD}
N 780 -350 840 -350 {lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -350 0 1 {name=MIN W=60 L=0.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 740 -350 710 -350 {lab=VDD}
C {devices/lab_pin.sym} 710 -350 0 0 {name=l34 lab=VDD}
T {lvt pair at VCMI, gm/Id near 13 at 3 Iu} 420 -300 0 0 0.2 0.2 {}
N 500 -320 500 220 {lab=FOLDN}
N 300 220 500 220 {lab=FOLDN}
C {devices/lab_pin.sym} 300 220 0 0 {name=l111 lab=FOLDN}
N 740 -320 740 220 {lab=FOLDP}
N 740 220 900 220 {lab=FOLDP}
C {devices/lab_pin.sym} 900 220 0 1 {name=l112 lab=FOLDP}

C {sky130_fd_pr/pfet_01v8.sym} 280 -240 0 0 {name=MLN W=108 L=1 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 300 -600 300 -270 {lab=VDD}
N 260 -240 220 -240 {lab=CMC}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l35 lab=CMC}
N 300 -240 330 -240 {lab=VDD}
C {devices/lab_pin.sym} 330 -240 0 1 {name=l36 lab=VDD}
T {3 Iu, density of MLR} 120 -280 0 0 0.2 0.2 {}
N 300 -210 300 -160 {lab=PTOPN}
N 300 -160 300 -110 {lab=PTOPN}
C {devices/lab_pin.sym} 300 -160 0 1 {name=l101 lab=PTOPN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -80 0 0 {name=MQN W=96 L=0.5 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 260 -80 220 -80 {lab=VCP}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l37 lab=VCP}
N 300 -80 330 -80 {lab=VDD}
C {devices/lab_pin.sym} 330 -80 0 1 {name=l38 lab=VDD}
N 300 -50 300 120 {lab=OUTN}
N 100 30 300 30 {lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 280 150 0 0 {name=MCN W=24 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 260 150 220 150 {lab=VCN}
C {devices/lab_pin.sym} 220 150 0 0 {name=l39 lab=VCN}
N 300 150 330 150 {lab=VSS}
C {devices/lab_pin.sym} 330 150 0 1 {name=l40 lab=VSS}
T {L = 0.5 keeps the folding pole high} 80 180 0 0 0.2 0.2 {}
N 300 180 300 270 {lab=FOLDN}
C {sky130_fd_pr/nfet_01v8.sym} 280 300 0 0 {name=MSNN W=48 L=1 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 260 300 220 300 {lab=IBIAS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l41 lab=IBIAS}
N 300 300 330 300 {lab=VSS}
C {devices/lab_pin.sym} 330 300 0 1 {name=l42 lab=VSS}
N 300 330 300 400 {lab=VSS}
T {6 Iu sink} 120 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 920 -240 0 1 {name=MLP W=108 L=1 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 900 -600 900 -270 {lab=VDD}
N 940 -240 980 -240 {lab=CMC}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l43 lab=CMC}
N 900 -240 870 -240 {lab=VDD}
C {devices/lab_pin.sym} 870 -240 0 0 {name=l44 lab=VDD}
N 900 -210 900 -160 {lab=PTOPP}
N 900 -160 900 -110 {lab=PTOPP}
C {devices/lab_pin.sym} 900 -160 0 0 {name=l102 lab=PTOPP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -80 0 1 {name=MQP W=96 L=0.5 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 940 -80 980 -80 {lab=VCP}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l45 lab=VCP}
N 900 -80 870 -80 {lab=VDD}
C {devices/lab_pin.sym} 870 -80 0 0 {name=l46 lab=VDD}
N 900 -50 900 120 {lab=OUTP}
N 900 30 1100 30 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 920 150 0 1 {name=MCP W=24 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 150 980 150 {lab=VCN}
C {devices/lab_pin.sym} 980 150 0 1 {name=l47 lab=VCN}
N 900 150 870 150 {lab=VSS}
C {devices/lab_pin.sym} 870 150 0 0 {name=l48 lab=VSS}
N 900 180 900 270 {lab=FOLDP}
C {sky130_fd_pr/nfet_01v8.sym} 920 300 0 1 {name=MSNP W=48 L=1 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 300 980 300 {lab=IBIAS}
C {devices/lab_pin.sym} 980 300 0 1 {name=l49 lab=IBIAS}
N 900 300 870 300 {lab=VSS}
C {devices/lab_pin.sym} 870 300 0 0 {name=l50 lab=VSS}
N 900 330 900 400 {lab=VSS}

T {Common-mode feedback: CR holds VCM - VBP from P1 and sits between the sense node and CMC in P2, so the outputs settle at VCM when CMC = VBP} 1300 -560 0 0 0.2 0.2 {}
N 1450 -300 1760 -300 {lab=SENP}
N 1500 -300 1500 -90 {lab=SENP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -60 0 0 {name=CSP model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
T {28 fF, light on the output} 1380 -40 0 0 0.2 0.2 {}
N 1500 -30 1500 140 {lab=CMC}
N 1500 140 1760 140 {lab=CMC}
C {devices/lab_pin.sym} 1500 140 0 0 {name=l51 lab=CMC}
N 1500 140 1500 200 {lab=CMC}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -230 0 0 {name=MW2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1640 -300 1640 -260 {lab=SENP}
N 1640 -200 1640 -160 {lab=RTP}
N 1600 -230 1580 -230 {lab=P2}
C {devices/lab_pin.sym} 1580 -230 0 0 {name=l52 lab=P2}
N 1640 -230 1670 -230 {lab=VSS}
C {devices/lab_pin.sym} 1670 -230 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -230 0 1 {name=MW2P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1760 -300 1760 -260 {lab=SENP}
N 1760 -200 1760 -160 {lab=RTP}
N 1800 -230 1820 -230 {lab=P2B}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l54 lab=P2B}
N 1760 -230 1730 -230 {lab=VDD}
C {devices/lab_pin.sym} 1730 -230 0 0 {name=l55 lab=VDD}
T {minimum gates, their charge is common to both sides} 1600 -400 0 0 0.2 0.2 {}
N 1640 -160 2120 -160 {lab=RTP}
C {devices/lab_pin.sym} 2120 -160 0 1 {name=l113 lab=RTP}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -230 0 0 {name=MW1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 -340 2000 -260 {lab=VCM}
N 2000 -200 2000 -160 {lab=RTP}
N 1960 -230 1940 -230 {lab=P1}
C {devices/lab_pin.sym} 1940 -230 0 0 {name=l56 lab=P1}
N 2000 -230 2030 -230 {lab=VSS}
C {devices/lab_pin.sym} 2030 -230 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -230 0 1 {name=MW1P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2120 -340 2120 -260 {lab=VCM}
N 2120 -200 2120 -160 {lab=RTP}
N 2160 -230 2180 -230 {lab=P1B}
C {devices/lab_pin.sym} 2180 -230 0 1 {name=l58 lab=P1B}
N 2120 -230 2090 -230 {lab=VDD}
C {devices/lab_pin.sym} 2090 -230 0 0 {name=l59 lab=VDD}
N 1700 -160 1700 -130 {lab=RTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=CRP model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
T {equal to CSP, halves the error each clock} 1720 -120 0 0 0.2 0.2 {}
N 1700 -70 1700 0 {lab=RBP}
N 1640 0 2120 0 {lab=RBP}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l114 lab=RBP}
C {sky130_fd_pr/nfet_01v8.sym} 1620 70 0 0 {name=MW6N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1640 0 1640 40 {lab=RBP}
N 1640 100 1640 140 {lab=CMC}
N 1600 70 1580 70 {lab=P2}
C {devices/lab_pin.sym} 1580 70 0 0 {name=l60 lab=P2}
N 1640 70 1670 70 {lab=VSS}
C {devices/lab_pin.sym} 1670 70 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1780 70 0 1 {name=MW6P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1760 0 1760 40 {lab=RBP}
N 1760 100 1760 140 {lab=CMC}
N 1800 70 1820 70 {lab=P2B}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l62 lab=P2B}
N 1760 70 1730 70 {lab=VDD}
C {devices/lab_pin.sym} 1730 70 0 0 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 70 0 0 {name=MW5N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 0 2000 40 {lab=RBP}
N 2000 100 2000 140 {lab=VBP}
N 1960 70 1940 70 {lab=P1}
C {devices/lab_pin.sym} 1940 70 0 0 {name=l64 lab=P1}
N 2000 70 2030 70 {lab=VSS}
C {devices/lab_pin.sym} 2030 70 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2140 70 0 1 {name=MW5P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2120 0 2120 40 {lab=RBP}
N 2120 100 2120 140 {lab=VBP}
N 2160 70 2180 70 {lab=P1B}
C {devices/lab_pin.sym} 2180 70 0 1 {name=l66 lab=P1B}
N 2120 70 2090 70 {lab=VDD}
C {devices/lab_pin.sym} 2090 70 0 0 {name=l67 lab=VDD}
N 2000 140 2120 140 {lab=VBP}
C {devices/lab_pin.sym} 2000 140 0 0 {name=l68 lab=VBP}
N 2000 140 2000 200 {lab=VBP}

N 2250 -300 2560 -300 {lab=SENN}
N 2300 -300 2300 -90 {lab=SENN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -60 0 0 {name=CSN model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
N 2300 -30 2300 140 {lab=CMC}
N 2300 140 2560 140 {lab=CMC}
C {devices/lab_pin.sym} 2300 140 0 0 {name=l69 lab=CMC}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -230 0 0 {name=MW4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2440 -300 2440 -260 {lab=SENN}
N 2440 -200 2440 -160 {lab=RTN}
N 2400 -230 2380 -230 {lab=P2}
C {devices/lab_pin.sym} 2380 -230 0 0 {name=l70 lab=P2}
N 2440 -230 2470 -230 {lab=VSS}
C {devices/lab_pin.sym} 2470 -230 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -230 0 1 {name=MW4P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2560 -300 2560 -260 {lab=SENN}
N 2560 -200 2560 -160 {lab=RTN}
N 2600 -230 2620 -230 {lab=P2B}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l72 lab=P2B}
N 2560 -230 2530 -230 {lab=VDD}
C {devices/lab_pin.sym} 2530 -230 0 0 {name=l73 lab=VDD}
N 2440 -160 2920 -160 {lab=RTN}
C {devices/lab_pin.sym} 2920 -160 0 1 {name=l115 lab=RTN}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -230 0 0 {name=MW3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2800 -340 2800 -260 {lab=VCM}
N 2800 -200 2800 -160 {lab=RTN}
N 2760 -230 2740 -230 {lab=P1}
C {devices/lab_pin.sym} 2740 -230 0 0 {name=l74 lab=P1}
N 2800 -230 2830 -230 {lab=VSS}
C {devices/lab_pin.sym} 2830 -230 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -230 0 1 {name=MW3P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2920 -340 2920 -260 {lab=VCM}
N 2920 -200 2920 -160 {lab=RTN}
N 2960 -230 2980 -230 {lab=P1B}
C {devices/lab_pin.sym} 2980 -230 0 1 {name=l76 lab=P1B}
N 2920 -230 2890 -230 {lab=VDD}
C {devices/lab_pin.sym} 2890 -230 0 0 {name=l77 lab=VDD}
N 2500 -160 2500 -130 {lab=RTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -100 0 0 {name=CRN model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
N 2500 -70 2500 0 {lab=RBN}
N 2440 0 2920 0 {lab=RBN}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l116 lab=RBN}
C {sky130_fd_pr/nfet_01v8.sym} 2420 70 0 0 {name=MW8N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2440 0 2440 40 {lab=RBN}
N 2440 100 2440 140 {lab=CMC}
N 2400 70 2380 70 {lab=P2}
C {devices/lab_pin.sym} 2380 70 0 0 {name=l78 lab=P2}
N 2440 70 2470 70 {lab=VSS}
C {devices/lab_pin.sym} 2470 70 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2580 70 0 1 {name=MW8P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2560 0 2560 40 {lab=RBN}
N 2560 100 2560 140 {lab=CMC}
N 2600 70 2620 70 {lab=P2B}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l80 lab=P2B}
N 2560 70 2530 70 {lab=VDD}
C {devices/lab_pin.sym} 2530 70 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2780 70 0 0 {name=MW7N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2800 0 2800 40 {lab=RBN}
N 2800 100 2800 140 {lab=VBP}
N 2760 70 2740 70 {lab=P1}
C {devices/lab_pin.sym} 2740 70 0 0 {name=l82 lab=P1}
N 2800 70 2830 70 {lab=VSS}
C {devices/lab_pin.sym} 2830 70 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2940 70 0 1 {name=MW7P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2920 0 2920 40 {lab=RBN}
N 2920 100 2920 140 {lab=VBP}
N 2960 70 2980 70 {lab=P1B}
C {devices/lab_pin.sym} 2980 70 0 1 {name=l84 lab=P1B}
N 2920 70 2890 70 {lab=VDD}
C {devices/lab_pin.sym} 2890 70 0 0 {name=l85 lab=VDD}
N 2800 140 2920 140 {lab=VBP}
C {devices/lab_pin.sym} 2800 140 0 0 {name=l86 lab=VBP}

N 2000 -340 3100 -340 {lab=VCM}
T {preset CMC to its balance while the integrator is cleared} 1580 190 0 0 0.2 0.2 {}
N 1500 200 1500 230 {lab=CMC}
N 1500 230 1760 230 {lab=CMC}
C {sky130_fd_pr/nfet_01v8.sym} 1620 280 0 0 {name=MPRN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1640 250 1640 230 {lab=CMC}
N 1640 310 1640 340 {lab=VBP}
N 1600 280 1580 280 {lab=CLR}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l301 lab=CLR}
N 1640 280 1670 280 {lab=VSS}
C {devices/lab_pin.sym} 1670 280 0 1 {name=l302 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1780 280 0 1 {name=MPRP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1760 250 1760 230 {lab=CMC}
N 1760 310 1760 340 {lab=VBP}
N 1800 280 1820 280 {lab=CLRB}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l303 lab=CLRB}
N 1760 280 1730 280 {lab=VDD}
C {devices/lab_pin.sym} 1730 280 0 0 {name=l304 lab=VDD}
N 1640 340 1760 340 {lab=VBP}
C {devices/lab_pin.sym} 1760 340 0 1 {name=l305 lab=VBP}

C {sky130_fd_pr/nfet_01v8.sym} -1320 700 0 0 {name=MSU W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1340 700 -1370 700 {lab=IBIAS}
C {devices/lab_pin.sym} -1370 700 0 0 {name=l201 lab=IBIAS}
N -1300 700 -1270 700 {lab=VSS}
C {devices/lab_pin.sym} -1270 700 0 1 {name=l202 lab=VSS}
N -1300 670 -1300 640 {lab=VBP}
C {devices/lab_pin.sym} -1300 640 0 1 {name=l203 lab=VBP}
N -1300 730 -1300 760 {lab=NB}
C {devices/lab_pin.sym} -1300 760 0 1 {name=l204 lab=NB}
T {start-up: with VCN low the bias loop carries no current and IBIAS rises to the supply,} -1290 800 0 0 0.2 0.2 {}
T {so this pulls VBP down; in operation its Vgs (IBIAS - NB) is below threshold} -1290 830 0 0 0.2 0.2 {}
