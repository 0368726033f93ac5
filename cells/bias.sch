v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 200 0 1 {name=p1 lab=LOWPOWER}
C {devices/iopin.sym} 1200 20 0 0 {name=p2 lab=IB_INT1}
C {devices/iopin.sym} 1500 20 0 0 {name=p3 lab=IB_INT2}
C {devices/iopin.sym} 1800 20 0 0 {name=p4 lab=IB_RES}
C {devices/iopin.sym} 1050 -50 0 0 {name=p5 lab=VCMI}
C {devices/iopin.sym} -300 -500 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p7 lab=VSS}
T {Constant-gm bias: beta multiplier with a 4:1 pair, 10 uA at tt, VCMI from a supply divider} -300 -640 0 0 0.4 0.4 {}
N -300 -500 2000 -500 {lab=VDD}
N -300 400 2000 400 {lab=VSS}
C {devices/lab_pin.sym} -300 200 0 1 {name=l1 lab=LOWPOWER}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 1 {name=M3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 -500 -20 -330 {lab=VDD}
N -20 -300 -50 -300 {lab=VDD}
C {devices/lab_pin.sym} -50 -300 0 0 {name=l2 lab=VDD}
T {lvt so the diode fits 1.62 V at ss cold} -180 -360 0 0 0.2 0.2 {}
N 20 -300 180 -300 {lab=N2}
N -20 -270 -20 -30 {lab=N2}
N -20 -240 100 -240 {lab=N2}
N 100 -240 100 -300 {lab=N2}
C {devices/lab_pin.sym} 100 -240 0 1 {name=l3 lab=N2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 -500 220 -330 {lab=VDD}
N 220 -300 250 -300 {lab=VDD}
C {devices/lab_pin.sym} 250 -300 0 1 {name=l4 lab=VDD}
T {mirror of M3} 260 -340 0 0 0.2 0.2 {}
N 220 -270 220 -30 {lab=VBN}
N 220 -60 160 -60 {lab=VBN}
N 160 -60 160 0 {lab=VBN}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l5 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 1 {name=M2 W=2 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 0 180 0 {lab=VBN}
N -20 0 -50 0 {lab=VSS}
C {devices/lab_pin.sym} -50 0 0 0 {name=l6 lab=VSS}
T {four times M1, sets gm = 1/RS} -200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 0 250 0 {lab=VSS}
C {devices/lab_pin.sym} 250 0 0 1 {name=l7 lab=VSS}
T {long L for matching of the 4:1 pair} 260 20 0 0 0.2 0.2 {}
N 220 30 220 400 {lab=VSS}
N -20 30 -20 50 {lab=NS}
N -20 50 -20 70 {lab=NS}
C {devices/lab_pin.sym} -20 50 0 1 {name=l201 lab=NS}
C {sky130_fd_pr/res_high_po.sym} -20 100 0 0 {name=RS W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
N -40 100 -70 100 {lab=VSS}
C {devices/lab_pin.sym} -70 100 0 0 {name=l8 lab=VSS}
T {25 kOhm-class poly, trimmed for 10 uA at tt} -200 140 0 0 0.2 0.2 {}
N -20 130 -20 400 {lab=VSS}

T {start-up} 420 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 -420 0 0 {name=MS1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 450 -500 450 -450 {lab=VDD}
N 410 -420 390 -420 {lab=VSS}
C {devices/lab_pin.sym} 390 -420 0 0 {name=l9 lab=VSS}
N 450 -420 480 -420 {lab=VDD}
C {devices/lab_pin.sym} 480 -420 0 1 {name=l10 lab=VDD}
T {about 1 uA pull-up} 500 -450 0 0 0.2 0.2 {}
N 450 -390 450 -375 {lab=SA}
N 450 -375 450 -360 {lab=SA}
C {devices/lab_pin.sym} 450 -375 0 1 {name=l202 lab=SA}
C {sky130_fd_pr/pfet_01v8.sym} 430 -330 0 0 {name=MS2 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 410 -330 390 -330 {lab=VSS}
C {devices/lab_pin.sym} 390 -330 0 0 {name=l11 lab=VSS}
N 450 -330 480 -330 {lab=VDD}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l12 lab=VDD}
T {three in series, a single L = 12 device has no ss bin} 500 -360 0 0 0.2 0.2 {}
N 450 -300 450 -285 {lab=SB}
N 450 -285 450 -270 {lab=SB}
C {devices/lab_pin.sym} 450 -285 0 1 {name=l203 lab=SB}
C {sky130_fd_pr/pfet_01v8.sym} 430 -240 0 0 {name=MS3 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 410 -240 390 -240 {lab=VSS}
C {devices/lab_pin.sym} 390 -240 0 0 {name=l13 lab=VSS}
N 450 -240 480 -240 {lab=VDD}
C {devices/lab_pin.sym} 480 -240 0 1 {name=l14 lab=VDD}
N 450 -210 450 -130 {lab=X}
N 450 -170 540 -170 {lab=X}
N 540 -170 540 -100 {lab=X}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l204 lab=X}
N 540 -100 580 -100 {lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 430 -100 0 0 {name=MS4 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 410 -100 390 -100 {lab=VBN}
C {devices/lab_pin.sym} 390 -100 0 0 {name=l15 lab=VBN}
N 450 -100 480 -100 {lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l16 lab=VSS}
T {pulls X low once the core runs} 300 -60 0 0 0.2 0.2 {}
N 450 -70 450 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MS5 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -130 620 -160 {lab=N2}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l17 lab=N2}
N 620 -100 650 -100 {lab=VSS}
C {devices/lab_pin.sym} 650 -100 0 1 {name=l18 lab=VSS}
T {kicks N2 low while the core is off} 560 -40 0 0 0.2 0.2 {}
N 620 -70 620 400 {lab=VSS}

T {VCMI = 0.19 VDD} 780 -560 0 0 0.2 0.2 {}
N 800 -500 800 -470 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 800 -440 0 0 {name=RT1 W=0.69 L=15.5 model=res_high_po spiceprefix=X mult=1}
N 780 -440 760 -440 {lab=VSS}
C {devices/lab_pin.sym} 760 -440 0 0 {name=l19 lab=VSS}
T {36 kOhm in five segments, low enough that switch leakage at 105 C moves VCMI by tens of mV at most} 820 -470 0 0 0.2 0.2 {}
N 800 -410 800 -400 {lab=R1}
N 800 -400 800 -390 {lab=R1}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l205 lab=R1}
C {sky130_fd_pr/res_high_po.sym} 800 -360 0 0 {name=RT2 W=0.69 L=15.5 model=res_high_po spiceprefix=X mult=1}
N 780 -360 760 -360 {lab=VSS}
C {devices/lab_pin.sym} 760 -360 0 0 {name=l20 lab=VSS}
N 800 -330 800 -320 {lab=R2}
N 800 -320 800 -310 {lab=R2}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l206 lab=R2}
C {sky130_fd_pr/res_high_po.sym} 800 -280 0 0 {name=RT3 W=0.69 L=15.5 model=res_high_po spiceprefix=X mult=1}
N 780 -280 760 -280 {lab=VSS}
C {devices/lab_pin.sym} 760 -280 0 0 {name=l21 lab=VSS}
N 800 -250 800 -240 {lab=R3}
N 800 -240 800 -230 {lab=R3}
C {devices/lab_pin.sym} 800 -240 0 1 {name=l207 lab=R3}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=RT4 W=0.69 L=15.5 model=res_high_po spiceprefix=X mult=1}
N 780 -200 760 -200 {lab=VSS}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l22 lab=VSS}
N 800 -170 800 -160 {lab=R4}
N 800 -160 800 -150 {lab=R4}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l208 lab=R4}
C {sky130_fd_pr/res_high_po.sym} 800 -120 0 0 {name=RT5 W=0.69 L=15.5 model=res_high_po spiceprefix=X mult=1}
N 780 -120 760 -120 {lab=VSS}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l23 lab=VSS}
N 800 -90 800 -10 {lab=VCMI}
N 800 -50 1050 -50 {lab=VCMI}
C {sky130_fd_pr/res_high_po.sym} 800 20 0 0 {name=RC W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
N 780 20 760 20 {lab=VSS}
C {devices/lab_pin.sym} 760 20 0 0 {name=l24 lab=VSS}
T {8.5 kOhm} 700 50 0 0 0.2 0.2 {}
N 800 50 800 400 {lab=VSS}
N 900 -50 900 -30 {lab=VCMI}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CD1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 900 30 900 400 {lab=VSS}
N 980 -50 980 -30 {lab=VCMI}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=CD2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 980 30 980 400 {lab=VSS}
T {1.25 pF each, hold VCMI against switch charge} 860 60 0 0 0.2 0.2 {}

T {Outputs: one unit always on, three more switched off in LOWPOWER; regular-Vth switches keep ff hot leakage out} 1150 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -300 0 0 {name=MA_IB_INT1 W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1200 -500 1200 -330 {lab=VDD}
N 1160 -300 1140 -300 {lab=N2}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l101 lab=N2}
N 1200 -300 1230 -300 {lab=VDD}
C {devices/lab_pin.sym} 1230 -300 0 1 {name=l102 lab=VDD}
T {1.5 units always on, so both integrators settle at ss cold} 1140 -380 0 0 0.2 0.2 {}
N 1200 -270 1200 20 {lab=IB_INT1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -300 0 0 {name=MB_IB_INT1 W=9 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1340 -500 1340 -330 {lab=VDD}
N 1300 -300 1280 -300 {lab=N2}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l103 lab=N2}
N 1340 -300 1370 -300 {lab=VDD}
C {devices/lab_pin.sym} 1370 -300 0 1 {name=l104 lab=VDD}
T {4.5 units} 1380 -340 0 0 0.2 0.2 {}
N 1340 -270 1340 -230 {lab=O_IB_INT1}
N 1340 -230 1340 -190 {lab=O_IB_INT1}
C {devices/lab_pin.sym} 1340 -230 0 1 {name=l209 lab=O_IB_INT1}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -160 0 0 {name=MW_IB_INT1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1300 -160 1280 -160 {lab=LOWPOWER}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l105 lab=LOWPOWER}
N 1340 -160 1370 -160 {lab=VDD}
C {devices/lab_pin.sym} 1370 -160 0 1 {name=l106 lab=VDD}
N 1340 -130 1340 -80 {lab=IB_INT1}
N 1200 -80 1340 -80 {lab=IB_INT1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -300 0 0 {name=MA_IB_INT2 W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1500 -500 1500 -330 {lab=VDD}
N 1460 -300 1440 -300 {lab=N2}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l107 lab=N2}
N 1500 -300 1530 -300 {lab=VDD}
C {devices/lab_pin.sym} 1530 -300 0 1 {name=l108 lab=VDD}
T {1.5 units, as the first integrator} 1440 -380 0 0 0.2 0.2 {}
N 1500 -270 1500 20 {lab=IB_INT2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -300 0 0 {name=MB_IB_INT2 W=9 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1640 -500 1640 -330 {lab=VDD}
N 1600 -300 1580 -300 {lab=N2}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l109 lab=N2}
N 1640 -300 1670 -300 {lab=VDD}
C {devices/lab_pin.sym} 1670 -300 0 1 {name=l110 lab=VDD}
T {4.5 units} 1680 -340 0 0 0.2 0.2 {}
N 1640 -270 1640 -230 {lab=O_IB_INT2}
N 1640 -230 1640 -190 {lab=O_IB_INT2}
C {devices/lab_pin.sym} 1640 -230 0 1 {name=l210 lab=O_IB_INT2}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -160 0 0 {name=MW_IB_INT2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1600 -160 1580 -160 {lab=LOWPOWER}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l111 lab=LOWPOWER}
N 1640 -160 1670 -160 {lab=VDD}
C {devices/lab_pin.sym} 1670 -160 0 1 {name=l112 lab=VDD}
N 1640 -130 1640 -80 {lab=IB_INT2}
N 1500 -80 1640 -80 {lab=IB_INT2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -300 0 0 {name=MA_IB_RES W=2.25 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1800 -500 1800 -330 {lab=VDD}
N 1760 -300 1740 -300 {lab=N2}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l113 lab=N2}
N 1800 -300 1830 -300 {lab=VDD}
C {devices/lab_pin.sym} 1830 -300 0 1 {name=l114 lab=VDD}
T {2.25 units for the residue amplifier, settling at ss and -40 C} 1740 -380 0 0 0.2 0.2 {}
N 1800 -270 1800 20 {lab=IB_RES}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -300 0 0 {name=MB_IB_RES W=6.75 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1940 -500 1940 -330 {lab=VDD}
N 1900 -300 1880 -300 {lab=N2}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l115 lab=N2}
N 1940 -300 1970 -300 {lab=VDD}
C {devices/lab_pin.sym} 1970 -300 0 1 {name=l116 lab=VDD}
T {6.75 units} 1980 -340 0 0 0.2 0.2 {}
N 1940 -270 1940 -230 {lab=O_IB_RES}
N 1940 -230 1940 -190 {lab=O_IB_RES}
C {devices/lab_pin.sym} 1940 -230 0 1 {name=l211 lab=O_IB_RES}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -160 0 0 {name=MW_IB_RES W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1900 -160 1880 -160 {lab=LOWPOWER}
C {devices/lab_pin.sym} 1880 -160 0 0 {name=l117 lab=LOWPOWER}
N 1940 -160 1970 -160 {lab=VDD}
C {devices/lab_pin.sym} 1970 -160 0 1 {name=l118 lab=VDD}
N 1940 -130 1940 -80 {lab=IB_RES}
N 1800 -80 1940 -80 {lab=IB_RES}
