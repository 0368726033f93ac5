* residue amplifier


.subckt residue_amplifier INP INN OUTP OUTN FBP FBN D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5
+ T4 T8 T12 VCM VCMI IBIAS P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS

* amplifier, each summing node on the opposite input for negative feedback
* The outputs and the feedback nets are joined only in the netlist above, so that a loop
* bench can break the loop between them.
xota SUMN SUMP OUTP OUTN FBP FBN VCM VCMI IBIAS P2 VDD VSS ota_miller

* capacitors, 50 fF units with the top plate on the summing node, Cs = 3 Cf
xcfp SUMP BOTFP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF halves the load on V2; each unit its own instance so it mismatches
xc0p SUMP BOT0P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xc1p SUMP BOT1P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xc2p SUMP BOT2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xcfn SUMN BOTFN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xc0n SUMN BOT0N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xc1n SUMN BOT1N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xc2n SUMN BOT2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1

* reset the summing nodes to VCMI, opened early so that the charge is fixed before V2 leaves
xrsp SUMP P2E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 $ near VCMI, so a plain NMOS; 2 kOhm on 200 fF
xrsn SUMN P2E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* sample V2 on every bottom plate in P2
xsfp BOTFP INP P2 P2B VDD VSS residue_switch
xs0p BOT0P INP P2 P2B VDD VSS residue_switch
xs1p BOT1P INP P2 P2B VDD VSS residue_switch
xs2p BOT2P INP P2 P2B VDD VSS residue_switch
xsfn BOTFN INN P2 P2B VDD VSS residue_switch
xs0n BOT0N INN P2 P2B VDD VSS residue_switch
xs1n BOT1N INN P2 P2B VDD VSS residue_switch
xs2n BOT2N INN P2 P2B VDD VSS residue_switch

* flip Cf onto the feedback net in P1, two gates in parallel because they sit inside the loop
xffp1 BOTFP FBP P1 P1B VDD VSS residue_switch
xffp2 BOTFP FBP P1 P1B VDD VSS residue_switch
xffn1 BOTFN FBN P1 P1B VDD VSS residue_switch
xffn2 BOTFN FBN P1 P1B VDD VSS residue_switch

* Short the outputs in P2. Without a differential loop in P2 the offset would drive them to
* the rails, and P1 would start by slewing back.
xshort1 OUTP OUTN P2 P2B VDD VSS residue_switch
xshort2 OUTP OUTN P2 P2B VDD VSS residue_switch

* decode each unit in P1: high from D(k+3), low from DB(k), else middle
xhi0 P1 D3 VSS VSS VDD VDD HIB0 sky130_fd_sc_hd__nand2_1
xhi1 P1 D4 VSS VSS VDD VDD HIB1 sky130_fd_sc_hd__nand2_1
xhi2 P1 D5 VSS VSS VDD VDD HIB2 sky130_fd_sc_hd__nand2_1
xlo0 P1 DB0 VSS VSS VDD VDD LOB0 sky130_fd_sc_hd__nand2_1
xlo1 P1 DB1 VSS VSS VDD VDD LOB1 sky130_fd_sc_hd__nand2_1
xlo2 P1 DB2 VSS VSS VDD VDD LOB2 sky130_fd_sc_hd__nand2_1
xmid0 P1 D0 DB3 VSS VSS VDD VDD MIDB0 sky130_fd_sc_hd__nand3_1
xmid1 P1 D1 DB4 VSS VSS VDD VDD MIDB1 sky130_fd_sc_hd__nand3_1
xmid2 P1 D2 DB5 VSS VSS VDD VDD MIDB2 sky130_fd_sc_hd__nand3_1
xhi0i HIB0 VSS VSS VDD VDD HI0 sky130_fd_sc_hd__inv_1
xhi1i HIB1 VSS VSS VDD VDD HI1 sky130_fd_sc_hd__inv_1
xhi2i HIB2 VSS VSS VDD VDD HI2 sky130_fd_sc_hd__inv_1
xlo0i LOB0 VSS VSS VDD VDD LO0 sky130_fd_sc_hd__inv_1
xlo1i LOB1 VSS VSS VDD VDD LO1 sky130_fd_sc_hd__inv_1
xlo2i LOB2 VSS VSS VDD VDD LO2 sky130_fd_sc_hd__inv_1
xmid0i MIDB0 VSS VSS VDD VDD MID0 sky130_fd_sc_hd__inv_1
xmid1i MIDB1 VSS VSS VDD VDD MID1 sky130_fd_sc_hd__inv_1
xmid2i MIDB2 VSS VSS VDD VDD MID2 sky130_fd_sc_hd__inv_1

* DAC, P side to T12 when high, N side mirrored
xh0p BOT0P T12 HI0 HIB0 VDD VSS residue_switch
xh1p BOT1P T12 HI1 HIB1 VDD VSS residue_switch
xh2p BOT2P T12 HI2 HIB2 VDD VSS residue_switch
xl0p BOT0P T4 LO0 LOB0 VDD VSS residue_switch
xl1p BOT1P T4 LO1 LOB1 VDD VSS residue_switch
xl2p BOT2P T4 LO2 LOB2 VDD VSS residue_switch
xm0p BOT0P T8 MID0 MIDB0 VDD VSS residue_switch
xm1p BOT1P T8 MID1 MIDB1 VDD VSS residue_switch
xm2p BOT2P T8 MID2 MIDB2 VDD VSS residue_switch
xh0n BOT0N T4 HI0 HIB0 VDD VSS residue_switch
xh1n BOT1N T4 HI1 HIB1 VDD VSS residue_switch
xh2n BOT2N T4 HI2 HIB2 VDD VSS residue_switch
xl0n BOT0N T12 LO0 LOB0 VDD VSS residue_switch
xl1n BOT1N T12 LO1 LOB1 VDD VSS residue_switch
xl2n BOT2N T12 LO2 LOB2 VDD VSS residue_switch
xm0n BOT0N T8 MID0 MIDB0 VDD VSS residue_switch
xm1n BOT1N T8 MID1 MIDB1 VDD VSS residue_switch
xm2n BOT2N T8 MID2 MIDB2 VDD VSS residue_switch

* estimated wire loads: V2 route from the second integrator, outputs to the fine flash,
* summing nodes, and the phase lines along the block
cwinp INP VSS 15f
cwinn INN VSS 15f
cwoutp OUTP VSS 15f
cwoutn OUTN VSS 15f
cwfbp FBP VSS 5f
cwfbn FBN VSS 5f
cwsump SUMP VSS 3f
cwsumn SUMN VSS 3f
cwp1 P1 VSS 10f
cwp1b P1B VSS 5f
cwp2 P2 VSS 10f
cwp2b P2B VSS 10f
cwp2e P2E VSS 5f

.ends residue_amplifier
