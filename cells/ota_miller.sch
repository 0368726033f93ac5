v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1500 -260 0 1 {name=p_INP lab=INP}
C {devices/iopin.sym} -1500 -200 0 1 {name=p_INN lab=INN}
C {devices/iopin.sym} 1400 -450 0 0 {name=p_OUTP lab=OUTP}
C {devices/iopin.sym} 1400 -400 0 0 {name=p_OUTN lab=OUTN}
C {devices/iopin.sym} 1400 150 0 0 {name=p_SENP lab=SENP}
C {devices/iopin.sym} 1400 450 0 0 {name=p_SENN lab=SENN}
C {devices/iopin.sym} -1500 20 0 1 {name=p_VCM lab=VCM}
C {devices/iopin.sym} -1500 -350 0 1 {name=p_VCMI lab=VCMI}
C {devices/iopin.sym} -1500 390 0 1 {name=p_IBIAS lab=IBIAS}
C {devices/iopin.sym} -1500 620 0 1 {name=p_P2 lab=P2}
C {devices/iopin.sym} -1500 -700 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -1500 700 0 1 {name=p_VSS lab=VSS}
N -1500 -700 1400 -700 {}
N -1500 700 1400 700 {}
T {Two-stage Miller OTA, lvt PMOS inputs at VCMI, outputs at VCM} -1500 -860 0 0 0.4 0.4 {}
T {The first-stage loads copy a replica of the tail and one input device, so their current tracks the tail at every corner} -1500 -810 0 0 0.25 0.25 {}
T {and the common-mode error pair only steers the difference between the tail and the replica.} -1500 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1400 450 0 1 {name=MB0 W=2 L=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -1420 450 -1420 480 {}
T {IBIAS diode, long for matching} -1530 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1250 450 0 0 {name=MB1 W=2 L=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -1230 450 -1230 480 {}
T {1:1, feeds MB2} -1220 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1250 -600 0 0 {name=MB2 W=4 L=1 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -1230 -600 -1230 -630 {}
T {PMOS reference, unit 4/1} -1220 -555 0 0 0.2 0.2 {}
N -1500 390 -1420 390 {}
N -1420 420 -1420 390 {}
N -1420 390 -1360 390 {}
N -1360 390 -1360 450 {}
N -1380 450 -1270 450 {}
N -1420 480 -1420 700 {}
N -1230 480 -1230 700 {}
N -1230 420 -1230 -570 {}
N -1270 -600 -1290 -600 {}
N -1290 -600 -1290 -540 {}
N -1290 -540 -1230 -540 {}
N -1230 -630 -1230 -700 {}
N -1290 -660 560 -660 {}
C {devices/lab_wire.sym} -370 -660 0 0 {name=w_BIASP lab=BIASP}
N -1290 -600 -1290 -660 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -600 0 0 {name=MRT W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -980 -600 -980 -630 {}
T {replica tail, MT/4} -970 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -350 0 0 {name=MRI W=12 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -980 -350 -940 -350 {}
N -940 -350 -940 -280 {}
C {devices/lab_pin.sym} -940 -280 0 1 {name=l_MRI lab=VDD}
T {replica input at VCMI, MINP/2} -970 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 250 0 0 {name=MCD W=7.5 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -980 250 -980 280 {}
T {load diode, MLP/2} -970 310 0 0 0.2 0.2 {}
N -1040 -660 -1040 -600 {}
N -1040 -600 -1020 -600 {}
N -980 -570 -980 -380 {}
C {devices/lab_wire.sym} -980 -480 3 0 {name=w_RTAIL lab=RTAIL}
N -980 -320 -980 220 {}
C {devices/lab_wire.sym} -980 -50 3 0 {name=w_CMC lab=CMC}
N -1020 250 -1040 250 {}
N -1040 250 -1040 180 {}
N -1040 180 -980 180 {}
N -1500 -350 -1020 -350 {}
N -1040 250 -1040 340 {}
N -1040 340 -10 340 {}
N -980 -630 -980 -700 {}
N -980 280 -980 700 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -830 100 0 0 {name=MES W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -810 100 -770 100 {}
N -770 100 -770 30 {}
C {devices/lab_pin.sym} -770 30 0 1 {name=l_MES lab=VSS}
T {sense, 1:4 as replica to tail} -960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -630 100 0 0 {name=MER W=4 L=0.5 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -610 100 -570 100 {}
N -570 100 -570 30 {}
C {devices/lab_pin.sym} -570 30 0 1 {name=l_MER lab=VSS}
T {reference at VCM} -610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -730 450 0 0 {name=MET W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -710 450 -710 480 {}
T {error tail, MB0/6} -700 495 0 0 0.2 0.2 {}
N -810 160 -610 160 {}
C {devices/lab_wire.sym} -710 160 0 0 {name=w_ETAIL lab=ETAIL}
N -810 130 -810 160 {}
N -610 160 -610 130 {}
N -710 420 -710 160 {}
N -750 450 -990 450 {}
N -990 450 -990 520 {}
N -990 520 -1300 520 {}
N -1300 520 -1300 450 {}
N -810 70 -810 -470 {}
N -810 -470 -980 -470 {}
N -610 70 -610 -460 {}
N -610 -460 -180 -460 {}
N -710 480 -710 700 {}
N -1500 20 -670 20 {}
N -670 20 -670 100 {}
N -670 100 -650 100 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -600 0 0 {name=MT W=4 L=1 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -180 -600 -180 -630 {}
T {tail, 4 units of MB2} -170 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -350 -350 0 0 {name=MINP W=12 L=0.5 nf=3 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -330 -350 -290 -350 {}
N -290 -350 -290 -280 {}
C {devices/lab_pin.sym} -290 -280 0 1 {name=l_MINP lab=VDD}
T {lvt pair, short L for a small Cgs} -560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -50 -350 0 1 {name=MINN W=12 L=0.5 nf=3 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -70 -350 -110 -350 {}
N -110 -350 -110 -280 {}
C {devices/lab_pin.sym} -110 -280 0 0 {name=l_MINN lab=VDD}
T {matches MINP} -10 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 250 0 0 {name=MLP W=7.5 L=0.5 nf=5 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -330 250 -330 280 {}
T {load, density of MN2P} -320 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -50 250 0 1 {name=MLN W=7.5 L=0.5 nf=5 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -70 250 -70 280 {}
T {matches MLP} -30 290 0 0 0.2 0.2 {}
N -220 -660 -220 -600 {}
N -180 -630 -180 -700 {}
N -180 -570 -180 -420 {}
N -330 -420 -70 -420 {}
C {devices/lab_wire.sym} -200 -420 0 0 {name=w_TAIL lab=TAIL}
N -330 -380 -330 -420 {}
N -70 -420 -70 -380 {}
N -330 -320 -330 220 {}
C {devices/lab_wire.sym} -330 -50 3 0 {name=w_FIRSTP lab=FIRSTP}
N -70 -320 -70 220 {}
C {devices/lab_wire.sym} -70 -50 3 0 {name=w_FIRSTN lab=FIRSTN}
N -370 250 -390 250 {}
N -390 250 -390 340 {}
N -30 250 -10 250 {}
N -10 250 -10 340 {}
N -330 280 -330 700 {}
N -70 280 -70 700 {}
N -1500 -260 -390 -260 {}
N -390 -260 -390 -350 {}
N -390 -350 -370 -350 {}
N -1500 -200 10 -200 {}
N 10 -200 10 -350 {}
N 10 -350 -30 -350 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=MSH W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 120 -140 120 {}
N -140 120 -140 50 {}
C {devices/lab_pin.sym} -140 50 0 1 {name=l_MSH lab=VSS}
T {P2 reset of the first stage} -190 170 0 0 0.2 0.2 {}
N -180 90 -330 90 {}
N -180 150 -70 150 {}
N -1500 620 -240 620 {}
N -240 620 -240 120 {}
N -240 120 -220 120 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 450 0 0 {name=MN2P W=7.5 L=0.5 nf=5 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 320 450 320 480 {}
T {3x the load current, wide for a low VGS} 220 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=MN2N W=7.5 L=0.5 nf=5 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 620 450 620 480 {}
T {matches MN2P} 630 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=MP2P W=4 L=1 nf=2 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 320 -600 320 -630 {}
T {6 units of MB2} 330 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MP2N W=4 L=1 nf=2 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -600 620 -630 {}
T {matches MP2P} 630 -555 0 0 0.2 0.2 {}
N -330 0 260 0 {}
N 260 0 260 450 {}
N 260 450 280 450 {}
N -70 60 560 60 {}
N 560 60 560 450 {}
N 560 450 580 450 {}
N 260 -660 260 -600 {}
N 260 -600 280 -600 {}
N 560 -660 560 -600 {}
N 560 -600 580 -600 {}
N 320 -630 320 -700 {}
N 620 -630 620 -700 {}
N 320 -570 320 420 {}
N 620 -570 620 420 {}
N 320 480 320 700 {}
N 620 480 620 700 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -100 0 0 {name=CCP model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 230 -260 0 0 {name=RZP W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 210 -260 0 0 {name=l_RZP lab=VSS}
T {60 fF sets the crossover} 170 -50 0 0 0.2 0.2 {}
T {1.9 kOhm, near 1/gm2} 100 -200 0 0 0.2 0.2 {}
N 150 -70 150 0 {}
N 150 -130 150 -230 {}
C {devices/lab_wire.sym} 150 -180 3 0 {name=w_ZEROP lab=ZEROP}
N 150 -230 230 -230 {}
N 230 -290 230 -320 {}
N 230 -320 320 -320 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -40 0 0 {name=CCN model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 530 -200 0 0 {name=RZN W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 510 -200 0 0 {name=l_RZN lab=VSS}
T {matches CCP} 470 10 0 0 0.2 0.2 {}
T {matches RZP} 400 -140 0 0 0.2 0.2 {}
N 450 -10 450 60 {}
N 450 -70 450 -170 {}
C {devices/lab_wire.sym} 450 -120 3 0 {name=w_ZERON lab=ZERON}
N 450 -170 530 -170 {}
N 530 -230 530 -260 {}
N 530 -260 620 -260 {}
N 320 -450 1400 -450 {}
N 620 -400 1400 -400 {}
C {sky130_fd_pr/res_high_po.sym} 1000 220 0 0 {name=RSP W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 220 0 0 {name=l_RSP lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 380 0 0 {name=RSN W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 380 0 0 {name=l_RSN lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 220 0 0 {name=CSP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 380 0 0 {name=CSN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {180 kOhm each, light load} 760 190 0 0 0.2 0.2 {}
T {on the output} 760 215 0 0 0.2 0.2 {}
T {25 fF each, speeds up the sense} 1040 480 0 0 0.2 0.2 {}
N 1000 190 1000 150 {}
N 1000 150 1400 150 {}
N 1000 410 1000 450 {}
N 1000 450 1400 450 {}
N 1000 250 1000 350 {}
C {devices/lab_wire.sym} 1000 300 3 0 {name=w_CMO lab=CMO}
N 1220 190 1220 150 {}
N 1220 410 1220 450 {}
N 1220 250 1220 300 {}
N 1220 300 1000 300 {}
N 1220 350 1220 300 {}
N 1000 300 900 300 {}
N 900 300 900 560 {}
N 900 560 -870 560 {}
N -870 560 -870 100 {}
N -870 100 -850 100 {}
