v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -80 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 1400 -80 0 1 {name=p2 lab=INN}
C {devices/iopin.sym} -200 160 0 0 {name=p3 lab=CLK}
C {devices/iopin.sym} 2220 -120 0 1 {name=p6 lab=Q}
C {devices/iopin.sym} 2580 -120 0 1 {name=p7 lab=QB}
C {devices/iopin.sym} -200 -600 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=VSS}
T {Two-input StrongARM comparator with set-reset latch} -200 -760 0 0 0.3 0.3 {}
T {lvt pair of 4 um2 a device: about 3.5 mV of offset sigma, and fast with the inputs near VCM} -200 100 0 0 0.2 0.2 {}
T {Precharge W 0.5: X and O reach VDD well within the reset phase} -200 -580 0 0 0.2 0.2 {}
T {Cross pair: NMOS 2/0.3 and lvt PMOS 1/0.35 regenerate in about 0.1 ns at ss_cold, and the latch adds little offset} 380 -210 0 0 0.2 0.2 {}
T {Tail 2/0.15: 0.65 ns to decide on 5 mV at tt, 1.4 ns at ss_cold} 720 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -480 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -480 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -480 0 0 {name=M7 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -320 0 0 {name=M5 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -120 0 0 {name=M1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -60 -510 -60 -600 {lab=VDD}
C {devices/lab_pin.sym} -60 -480 0 0 {name=l1 lab=VDD}
N 160 -510 160 -600 {lab=VDD}
C {devices/lab_pin.sym} 160 -480 0 0 {name=l2 lab=VDD}
N 340 -510 340 -600 {lab=VDD}
C {devices/lab_pin.sym} 340 -480 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -100 -480 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 120 -480 0 0 {name=l7 lab=CLK}
N 160 -450 160 -410 {lab=OL}
N 160 -410 340 -410 {lab=OL}
N 340 -450 340 -410 {lab=OL}
N 340 -410 340 -370 {lab=OL}
N 340 -370 340 -350 {lab=OL}
N -60 -450 -60 -250 {lab=XL}
N -60 -250 340 -250 {lab=XL}
N 340 -290 340 -250 {lab=XL}
N 340 -250 340 -150 {lab=XL}
N 300 -480 300 -390 {lab=OR}
N 300 -390 300 -320 {lab=OR}
N 340 -90 340 -40 {lab=TAIL}
N 340 -40 600 -40 {lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -480 0 1 {name=M12 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -480 0 1 {name=M10 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -480 0 1 {name=M8 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -320 0 1 {name=M6 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -120 0 1 {name=M2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1260 -510 1260 -600 {lab=VDD}
C {devices/lab_pin.sym} 1260 -480 0 1 {name=l8 lab=VDD}
N 1040 -510 1040 -600 {lab=VDD}
C {devices/lab_pin.sym} 1040 -480 0 1 {name=l9 lab=VDD}
N 860 -510 860 -600 {lab=VDD}
C {devices/lab_pin.sym} 860 -480 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 860 -320 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 -120 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1300 -480 0 1 {name=l13 lab=CLK}
C {devices/lab_pin.sym} 1080 -480 0 1 {name=l14 lab=CLK}
N 1040 -450 1040 -410 {lab=OR}
N 1040 -410 860 -410 {lab=OR}
N 860 -450 860 -410 {lab=OR}
N 860 -410 860 -390 {lab=OR}
N 860 -390 860 -350 {lab=OR}
N 1260 -450 1260 -250 {lab=XR}
N 1260 -250 860 -250 {lab=XR}
N 860 -290 860 -250 {lab=XR}
N 860 -250 860 -150 {lab=XR}
N 900 -480 900 -370 {lab=OL}
N 900 -370 900 -320 {lab=OL}
N 860 -90 860 -40 {lab=TAIL}
N 860 -40 600 -40 {lab=TAIL}
N 300 -390 860 -390 {lab=OR}
N 900 -370 340 -370 {lab=OL}
N 300 -120 280 -120 {lab=INP}
N 280 -120 280 -80 {lab=INP}
N 280 -80 -200 -80 {lab=INP}
N 900 -120 920 -120 {lab=INN}
N 920 -120 920 -80 {lab=INN}
N 920 -80 1400 -80 {lab=INN}
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=M0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 -40 600 70 {lab=TAIL}
N 600 130 600 200 {lab=VSS}
C {devices/lab_pin.sym} 600 100 0 0 {name=l15 lab=VSS}
N 560 100 480 100 {lab=CLK}
N 480 100 480 160 {lab=CLK}
N 480 160 -200 160 {lab=CLK}
N -200 -600 1400 -600 {lab=VDD}
N -200 200 1400 200 {lab=VSS}
C {devices/lab_pin.sym} 160 -410 0 0 {name=l16 lab=OL}
C {devices/lab_pin.sym} 1040 -410 0 1 {name=l17 lab=OR}
C {devices/lab_pin.sym} -60 -250 0 0 {name=l18 lab=XL}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l19 lab=XR}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l20 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -480 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 -510 1520 -600 {lab=VDD}
N 1520 130 1520 200 {lab=VSS}
N 1520 -450 1520 70 {lab=S}
N 1480 -480 1460 -480 {lab=OL}
N 1460 -480 1460 100 {lab=OL}
N 1460 100 1480 100 {lab=OL}
C {devices/lab_pin.sym} 1460 -120 0 0 {name=l21 lab=OL}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -480 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 -510 1720 -600 {lab=VDD}
N 1720 130 1720 200 {lab=VSS}
N 1720 -450 1720 70 {lab=R}
N 1680 -480 1660 -480 {lab=OR}
N 1660 -480 1660 100 {lab=OR}
N 1660 100 1680 100 {lab=OR}
C {devices/lab_pin.sym} 1660 -120 0 0 {name=l24 lab=OR}
C {devices/lab_pin.sym} 1720 -480 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l27 lab=S}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l28 lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -480 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -320 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 100 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 -510 2000 -600 {lab=VDD}
N 2000 -450 2000 -350 {lab=NQ}
N 2000 -290 2000 -120 {lab=Q}
N 2000 -120 2000 70 {lab=Q}
N 2000 -120 2160 -120 {lab=Q}
N 2160 -120 2160 70 {lab=Q}
N 2000 130 2000 200 {lab=VSS}
N 2160 130 2160 200 {lab=VSS}
N 1960 -480 1940 -480 {lab=R}
N 1940 -480 1940 100 {lab=R}
N 1940 100 1960 100 {lab=R}
N 1960 -320 1900 -320 {lab=QB}
N 1900 -320 1900 160 {lab=QB}
N 1900 160 2100 160 {lab=QB}
N 2100 160 2100 100 {lab=QB}
N 2100 100 2120 100 {lab=QB}
C {devices/lab_pin.sym} 2000 -480 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2000 -320 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2160 100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -480 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -320 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 100 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2360 -510 2360 -600 {lab=VDD}
N 2360 -450 2360 -350 {lab=NQB}
N 2360 -290 2360 -120 {lab=QB}
N 2360 -120 2360 70 {lab=QB}
N 2360 -120 2520 -120 {lab=QB}
N 2520 -120 2520 70 {lab=QB}
N 2360 130 2360 200 {lab=VSS}
N 2520 130 2520 200 {lab=VSS}
N 2320 -480 2300 -480 {lab=S}
N 2300 -480 2300 100 {lab=S}
N 2300 100 2320 100 {lab=S}
N 2320 -320 2260 -320 {lab=Q}
N 2260 -320 2260 160 {lab=Q}
N 2260 160 2460 160 {lab=Q}
N 2460 160 2460 100 {lab=Q}
N 2460 100 2480 100 {lab=Q}
C {devices/lab_pin.sym} 2360 -480 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 2360 -320 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2360 100 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1940 -120 0 0 {name=l37 lab=R}
C {devices/lab_pin.sym} 1900 -20 0 0 {name=l38 lab=QB}
C {devices/lab_pin.sym} 2300 -120 0 0 {name=l39 lab=S}
C {devices/lab_pin.sym} 2260 -20 0 0 {name=l40 lab=Q}
N 2160 -120 2220 -120 {lab=Q}
N 2520 -120 2580 -120 {lab=QB}
N 1400 -600 2600 -600 {lab=VDD}
N 1400 200 2600 200 {lab=VSS}
T {NOR latch holds the decision while the comparator resets} 1960 280 0 0 0.2 0.2 {}
T {Equal inverters load OL and OR alike} 1460 280 0 0 0.2 0.2 {}
