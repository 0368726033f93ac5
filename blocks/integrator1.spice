* first integrator


.subckt integrator1 INP INN OUTP OUTN FBP FBN VREFP VREFN VCM VCMI IBIAS LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 VDD VSS

* amplifier, summing nodes SUMP (feedback to FBP) and SUMN
xota SUMN SUMP OUTP OUTN FBP FBN VCM IBIAS LOWPOWER P1 P1B P2 P2B VDD VSS ota_folded_cascode

* integrating capacitors, 8 units a side
XCIP0 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF unit, own instance so it mismatches
XCIP1 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIP2 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIP3 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIP4 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIP5 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIP6 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIP7 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN0 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN1 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN2 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN3 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN4 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN5 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN6 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCIN7 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1

* top plates: VCMI in P1, summing node in P2, both opened early
XMTP1 TOPP P1E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ shared by 16 units, 0.3 ns with 0.8 pF
XMTN1 TOPN P1E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMTP2 TOPP P2E SUMP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ its pole sits near 700 MHz, well above the crossover
XMTN2 TOPN P2E SUMN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* clear: outputs shorted, summing nodes shorted and held at VCMI
XMCLO OUTP CLR OUTN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ near VCM, so a full gate
XMCLOB OUTP CLRB OUTN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMCLS SUMP CLR SUMN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMCLP SUMP CLR VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMCLN SUMN CLR VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* unit 0
XCP0 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP0N BP0 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ lvt for mid-rail levels, 0.3 ns with the unit at tt
XMSP0P BP0 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ shortest lvt pfet, twice the nfet width
XCN0 TOPN BN0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN0N BN0 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN0P BN0 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna0 P2 SEL0 VSS VSS VDD VDD AB0 sky130_fd_sc_hd__nand2_1
xia0 AB0 VSS VSS VDD VDD A0 sky130_fd_sc_hd__inv_1
xnb0 P2B SEL0 VSS VSS VDD VDD B0 sky130_fd_sc_hd__nor2_1
xib0 B0 VSS VSS VDD VDD BB0 sky130_fd_sc_hd__inv_1
XMRP0H BP0 AB0 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ VREFP when SEL, 0.1 ns with the unit
XMRP0L BP0 B0 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 $ VREFN otherwise
XMRN0L BN0 A0 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN0H BN0 BB0 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 1
XCP1 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP1N BP1 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP1P BP1 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN1 TOPN BN1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN1N BN1 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN1P BN1 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna1 P2 SEL1 VSS VSS VDD VDD AB1 sky130_fd_sc_hd__nand2_1
xia1 AB1 VSS VSS VDD VDD A1 sky130_fd_sc_hd__inv_1
xnb1 P2B SEL1 VSS VSS VDD VDD B1 sky130_fd_sc_hd__nor2_1
xib1 B1 VSS VSS VDD VDD BB1 sky130_fd_sc_hd__inv_1
XMRP1H BP1 AB1 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP1L BP1 B1 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN1L BN1 A1 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN1H BN1 BB1 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 2
XCP2 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP2N BP2 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP2P BP2 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN2 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN2N BN2 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN2P BN2 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna2 P2 SEL2 VSS VSS VDD VDD AB2 sky130_fd_sc_hd__nand2_1
xia2 AB2 VSS VSS VDD VDD A2 sky130_fd_sc_hd__inv_1
xnb2 P2B SEL2 VSS VSS VDD VDD B2 sky130_fd_sc_hd__nor2_1
xib2 B2 VSS VSS VDD VDD BB2 sky130_fd_sc_hd__inv_1
XMRP2H BP2 AB2 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP2L BP2 B2 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN2L BN2 A2 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN2H BN2 BB2 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 3
XCP3 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP3N BP3 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP3P BP3 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN3 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN3N BN3 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN3P BN3 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna3 P2 SEL3 VSS VSS VDD VDD AB3 sky130_fd_sc_hd__nand2_1
xia3 AB3 VSS VSS VDD VDD A3 sky130_fd_sc_hd__inv_1
xnb3 P2B SEL3 VSS VSS VDD VDD B3 sky130_fd_sc_hd__nor2_1
xib3 B3 VSS VSS VDD VDD BB3 sky130_fd_sc_hd__inv_1
XMRP3H BP3 AB3 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP3L BP3 B3 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN3L BN3 A3 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN3H BN3 BB3 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 4
XCP4 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP4N BP4 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP4P BP4 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN4 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN4N BN4 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN4P BN4 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna4 P2 SEL4 VSS VSS VDD VDD AB4 sky130_fd_sc_hd__nand2_1
xia4 AB4 VSS VSS VDD VDD A4 sky130_fd_sc_hd__inv_1
xnb4 P2B SEL4 VSS VSS VDD VDD B4 sky130_fd_sc_hd__nor2_1
xib4 B4 VSS VSS VDD VDD BB4 sky130_fd_sc_hd__inv_1
XMRP4H BP4 AB4 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP4L BP4 B4 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN4L BN4 A4 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN4H BN4 BB4 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 5
XCP5 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP5N BP5 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP5P BP5 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN5 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN5N BN5 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN5P BN5 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna5 P2 SEL5 VSS VSS VDD VDD AB5 sky130_fd_sc_hd__nand2_1
xia5 AB5 VSS VSS VDD VDD A5 sky130_fd_sc_hd__inv_1
xnb5 P2B SEL5 VSS VSS VDD VDD B5 sky130_fd_sc_hd__nor2_1
xib5 B5 VSS VSS VDD VDD BB5 sky130_fd_sc_hd__inv_1
XMRP5H BP5 AB5 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP5L BP5 B5 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN5L BN5 A5 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN5H BN5 BB5 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 6
XCP6 TOPP BP6 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP6N BP6 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP6P BP6 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN6 TOPN BN6 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN6N BN6 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN6P BN6 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna6 P2 SEL6 VSS VSS VDD VDD AB6 sky130_fd_sc_hd__nand2_1
xia6 AB6 VSS VSS VDD VDD A6 sky130_fd_sc_hd__inv_1
xnb6 P2B SEL6 VSS VSS VDD VDD B6 sky130_fd_sc_hd__nor2_1
xib6 B6 VSS VSS VDD VDD BB6 sky130_fd_sc_hd__inv_1
XMRP6H BP6 AB6 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP6L BP6 B6 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN6L BN6 A6 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN6H BN6 BB6 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 7
XCP7 TOPP BP7 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP7N BP7 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP7P BP7 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN7 TOPN BN7 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN7N BN7 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN7P BN7 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna7 P2 SEL7 VSS VSS VDD VDD AB7 sky130_fd_sc_hd__nand2_1
xia7 AB7 VSS VSS VDD VDD A7 sky130_fd_sc_hd__inv_1
xnb7 P2B SEL7 VSS VSS VDD VDD B7 sky130_fd_sc_hd__nor2_1
xib7 B7 VSS VSS VDD VDD BB7 sky130_fd_sc_hd__inv_1
XMRP7H BP7 AB7 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP7L BP7 B7 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN7L BN7 A7 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN7H BN7 BB7 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 8
XCP8 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP8N BP8 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP8P BP8 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN8 TOPN BN8 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN8N BN8 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN8P BN8 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna8 P2 SEL8 VSS VSS VDD VDD AB8 sky130_fd_sc_hd__nand2_1
xia8 AB8 VSS VSS VDD VDD A8 sky130_fd_sc_hd__inv_1
xnb8 P2B SEL8 VSS VSS VDD VDD B8 sky130_fd_sc_hd__nor2_1
xib8 B8 VSS VSS VDD VDD BB8 sky130_fd_sc_hd__inv_1
XMRP8H BP8 AB8 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP8L BP8 B8 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN8L BN8 A8 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN8H BN8 BB8 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 9
XCP9 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP9N BP9 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP9P BP9 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN9 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN9N BN9 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN9P BN9 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna9 P2 SEL9 VSS VSS VDD VDD AB9 sky130_fd_sc_hd__nand2_1
xia9 AB9 VSS VSS VDD VDD A9 sky130_fd_sc_hd__inv_1
xnb9 P2B SEL9 VSS VSS VDD VDD B9 sky130_fd_sc_hd__nor2_1
xib9 B9 VSS VSS VDD VDD BB9 sky130_fd_sc_hd__inv_1
XMRP9H BP9 AB9 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP9L BP9 B9 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN9L BN9 A9 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN9H BN9 BB9 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 10
XCP10 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP10N BP10 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP10P BP10 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN10 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN10N BN10 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN10P BN10 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna10 P2 SEL10 VSS VSS VDD VDD AB10 sky130_fd_sc_hd__nand2_1
xia10 AB10 VSS VSS VDD VDD A10 sky130_fd_sc_hd__inv_1
xnb10 P2B SEL10 VSS VSS VDD VDD B10 sky130_fd_sc_hd__nor2_1
xib10 B10 VSS VSS VDD VDD BB10 sky130_fd_sc_hd__inv_1
XMRP10H BP10 AB10 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP10L BP10 B10 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN10L BN10 A10 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN10H BN10 BB10 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 11
XCP11 TOPP BP11 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP11N BP11 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP11P BP11 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN11 TOPN BN11 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN11N BN11 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN11P BN11 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna11 P2 SEL11 VSS VSS VDD VDD AB11 sky130_fd_sc_hd__nand2_1
xia11 AB11 VSS VSS VDD VDD A11 sky130_fd_sc_hd__inv_1
xnb11 P2B SEL11 VSS VSS VDD VDD B11 sky130_fd_sc_hd__nor2_1
xib11 B11 VSS VSS VDD VDD BB11 sky130_fd_sc_hd__inv_1
XMRP11H BP11 AB11 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP11L BP11 B11 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN11L BN11 A11 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN11H BN11 BB11 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 12
XCP12 TOPP BP12 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP12N BP12 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP12P BP12 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN12 TOPN BN12 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN12N BN12 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN12P BN12 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna12 P2 SEL12 VSS VSS VDD VDD AB12 sky130_fd_sc_hd__nand2_1
xia12 AB12 VSS VSS VDD VDD A12 sky130_fd_sc_hd__inv_1
xnb12 P2B SEL12 VSS VSS VDD VDD B12 sky130_fd_sc_hd__nor2_1
xib12 B12 VSS VSS VDD VDD BB12 sky130_fd_sc_hd__inv_1
XMRP12H BP12 AB12 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP12L BP12 B12 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN12L BN12 A12 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN12H BN12 BB12 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 13
XCP13 TOPP BP13 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP13N BP13 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP13P BP13 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN13 TOPN BN13 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN13N BN13 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN13P BN13 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna13 P2 SEL13 VSS VSS VDD VDD AB13 sky130_fd_sc_hd__nand2_1
xia13 AB13 VSS VSS VDD VDD A13 sky130_fd_sc_hd__inv_1
xnb13 P2B SEL13 VSS VSS VDD VDD B13 sky130_fd_sc_hd__nor2_1
xib13 B13 VSS VSS VDD VDD BB13 sky130_fd_sc_hd__inv_1
XMRP13H BP13 AB13 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP13L BP13 B13 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN13L BN13 A13 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN13H BN13 BB13 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 14
XCP14 TOPP BP14 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP14N BP14 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP14P BP14 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN14 TOPN BN14 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN14N BN14 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN14P BN14 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xna14 P2 SEL14 VSS VSS VDD VDD AB14 sky130_fd_sc_hd__nand2_1
xia14 AB14 VSS VSS VDD VDD A14 sky130_fd_sc_hd__inv_1
xnb14 P2B SEL14 VSS VSS VDD VDD B14 sky130_fd_sc_hd__nor2_1
xib14 B14 VSS VSS VDD VDD BB14 sky130_fd_sc_hd__inv_1
XMRP14H BP14 AB14 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRP14L BP14 B14 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN14L BN14 A14 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMRN14H BN14 BB14 VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* unit 15 samples the input but takes no part in the DAC: in P2 both plates go to
* VCM, which leaves no common-mode charge on the summing nodes
XCP15 TOPP BP15 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSP15N BP15 P1 INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSP15P BP15 P1B INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCN15 TOPN BN15 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMSN15N BN15 P1 INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN15P BN15 P1B INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMRP15N BP15 P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ mid-rail, so lvt like the input gates
XMRP15P BP15 P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMRN15N BN15 P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRN15P BN15 P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* estimated wire loads, dropped once the block is drawn
cwsp SUMP VSS 10f
cwsn SUMN VSS 10f
cwtp TOPP VSS 25f
cwtn TOPN VSS 25f
cwop OUTP VSS 15f
cwon OUTN VSS 15f
cwfp FBP VSS 10f
cwfn FBN VSS 10f
cwip INP VSS 40f
cwin INN VSS 40f

.ends integrator1
