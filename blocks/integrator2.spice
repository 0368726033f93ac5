* second integrator


.subckt integrator2 V1P V1N UP UN OUTP OUTN FBP FBN VCM VCMI IBIAS LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB VDD VSS

* amplifier, summing nodes SUMP (feedback to FBP) and SUMN
xota SUMN SUMP OUTP OUTN FBP FBN VCM IBIAS LOWPOWER CMCA VBPA CLR CLRB P1 P1B P2 P2B VDD VSS ota_folded_cascode

* integrating capacitors, 4 units a side
XCIP0 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF unit, own instance so it mismatches
XCIP1 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIP2 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIP3 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN0 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN1 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN2 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN3 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1

* unswitched paths, V1 through one unit and U through two, crossed for a positive sign
XC3P SUMN V1P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC3N SUMP V1N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCUP0 SUMN UAP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCUP1 SUMN UAP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCUN0 SUMP UAN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCUN1 SUMP UAN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1

* switched unit: reset in P1, V1 to the summing node in P2, summing side opened early
XC2P C2TP C2BP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC2N C2TN C2BN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMC2P1N C2BP P2 V1P VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ lvt, because a regular gate at mid-rail barely conducts at 1.62 V and -40 C
XMC2P1P C2BP P2B V1P VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ shortest lvt pfet, twice the nfet width
XMC2N1N C2BN P2 V1N VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMC2N1P C2BN P2B V1N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMC2P0N C2BP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMC2P0P C2BP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMC2N0N C2BN P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMC2N0P C2BN P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMC2PS C2TP P2E SUMN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ near VCMI, plain NMOS
XMC2NS C2TN P2E SUMP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMC2PR C2TP P1 VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMC2NR C2TN P1 VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* clear: outputs shorted, summing nodes shorted and held at VCMI
XMCLON OUTP CLR OUTN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMCLOP OUTP CLRB OUTN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMCLS SUMP CLR SUMN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMCLP SUMP CLR VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMCLN SUMN CLR VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* Hold the input capacitors at VCM until the clear has released, so that they
* keep U after the clear instead of starting from zero.
xdly1 CLR VSS VSS VDD VDD CLRD1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2 CLRD1 VSS VSS VDD VDD CLRD2 sky130_fd_sc_hd__dlygate4sd3_1
xuclr CLR CLRD2 VSS VSS VDD VDD UCLR sky130_fd_sc_hd__or2_1
xuclrb UCLR VSS VSS VDD VDD UCLRB sky130_fd_sc_hd__inv_1
XMUPN UAP UCLRB UP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMUPP UAP UCLR UP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMUNN UAN UCLRB UN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMUNP UAN UCLR UN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMUPCN UAP UCLR VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMUPCP UAP UCLRB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMUNCN UAN UCLR VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMUNCP UAN UCLRB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* estimated wire loads
cwsp SUMP VSS 10f
cwsn SUMN VSS 10f
cwop OUTP VSS 20f
cwon OUTN VSS 20f
cwfp FBP VSS 10f
cwfn FBN VSS 10f
cw2p C2TP VSS 3f
cw2n C2TN VSS 3f

.ends integrator2
