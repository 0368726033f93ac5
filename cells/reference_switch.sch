v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p3 lab=A}
C {devices/iopin.sym} 440 0 0 1 {name=p4 lab=B}
C {devices/iopin.sym} -200 80 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=ENB}
C {devices/iopin.sym} -200 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 260 0 0 {name=p2 lab=VSS}
T {Transmission gate for the reference and reset paths, closed while EN is high} -200 -340 0 0 0.3 0.3 {}
N -200 -260 500 -260 {lab=VDD}
N -200 260 500 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -120 0 0 {name=MP W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 120 0 0 {name=MN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -200 0 120 0 {lab=A}
N 120 0 120 -180 {lab=A}
N 120 -180 200 -180 {lab=A}
N 200 -180 200 -150 {lab=A}
N 120 0 120 180 {lab=A}
N 120 180 200 180 {lab=A}
N 200 180 200 150 {lab=A}
N 200 -90 200 -40 {lab=B}
N 200 -40 280 -40 {lab=B}
N 280 -40 280 0 {lab=B}
N 280 0 440 0 {lab=B}
N 200 90 200 40 {lab=B}
N 200 40 280 40 {lab=B}
N 280 40 280 0 {lab=B}
N 200 -120 240 -120 {lab=VDD}
N 240 -120 240 -260 {lab=VDD}
N 200 120 240 120 {lab=VSS}
N 240 120 240 260 {lab=VSS}
N 160 -120 60 -120 {lab=ENB}
N 60 -120 60 -80 {lab=ENB}
N 60 -80 -200 -80 {lab=ENB}
N 160 120 60 120 {lab=EN}
N 60 120 60 80 {lab=EN}
N 60 80 -200 80 {lab=EN}
T {lvt, twice the NMOS width for mid-rail levels} 260 -170 0 0 0.2 0.2 {}
T {lvt, settles 100 fF to 0.1 mV within P1 at ss_cold} 260 150 0 0 0.2 0.2 {}
