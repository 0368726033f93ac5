* ovadsm channel


* Shared levels
*   VCM    output common mode of every OTA, half the supply (pin)
*   VCMI   OTA input common mode, about 0.35 V (bias)
*   T1-T15 ladder taps, 50 mV apart between VREFN (T0) and VREFP (T16), so T8 = VCM
* Phases from CLK (high = P1): P1, P2 non-overlapping with a 1 ns gap, P1E and P2E
* fall before P1 and P2 for bottom-plate sampling, B marks the complement.

.subckt ovadsm INP INN VREFP VREFN VCM CLK LOWPOWER RESET_N
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 FINE0 FINE1 FINE2 VDD VSS

* clock and bias
xclock CLK P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS clock_generator
xbias LOWPOWER IB_INT1 IB_INT2 IB_RES VCMI VDD VSS bias
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS reference_ladder

* clear from RESET_N
xclr_inv RESET_N VSS VSS VDD VDD CLR sky130_fd_sc_hd__inv_2
xclr_buf CLR VSS VSS VDD VDD CLRB sky130_fd_sc_hd__inv_2

* unit drivers, fixed unit map: pairs from the registered coarse code, three fine units
xdrv P2 P2B DR0 DR0 DR1 DR1 DR2 DR2 DR3 DR3 DR4 DR4 DR5 DR5 F0 F1 F2
+ PHB0 PHB1 PHB2 PHB3 PHB4 PHB5 PHB6 PHB7 PHB8 PHB9 PHB10 PHB11 PHB12 PHB13 PHB14
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14
+ NL0 NL1 NL2 NL3 NL4 NL5 NL6 NL7 NL8 NL9 NL10 NL11 NL12 NL13 NL14
+ NHB0 NHB1 NHB2 NHB3 NHB4 NHB5 NHB6 NHB7 NHB8 NHB9 NHB10 NHB11 NHB12 NHB13 NHB14 VDD VSS unit_drivers

* first integrator
xint1 INP INN V1P V1N V1P V1N SUM1P SUM1N CMC1 VBP1 VREFP VREFN VCM VCMI IB_INT1 LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB
+ PHB0 PHB1 PHB2 PHB3 PHB4 PHB5 PHB6 PHB7 PHB8 PHB9 PHB10 PHB11 PHB12 PHB13 PHB14
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14
+ NL0 NL1 NL2 NL3 NL4 NL5 NL6 NL7 NL8 NL9 NL10 NL11 NL12 NL13 NL14
+ NHB0 NHB1 NHB2 NHB3 NHB4 NHB5 NHB6 NHB7 NHB8 NHB9 NHB10 NHB11 NHB12 NHB13 NHB14 VDD VSS integrator1

* second integrator, output is the feed-forward sum V2 = W/2
xint2 V1P V1N INP INN V2P V2N V2P V2N VCM VCMI IB_INT2 LOWPOWER
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB VDD VSS integrator2

* coarse flash, D1 registered at P2 and again at P1 for the pins
xcoarse V2P V2N T6 T7 T8 T9 T10 T11 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+ D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5
+ DR0 DR1 DR2 DR3 DR4 DR5 COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 VDD VSS coarse_flash

* residue amplifier, gain of 4
xres V2P V2N RP RN RP RN D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 T4 T8 T12 VCM VCMI IB_RES
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS residue_amplifier

* fine flash fires as P1E falls
xfine RP RN T6 T8 T10 P1 P1B P1E P1EB F0 F1 F2 FINE0 FINE1 FINE2 VDD VSS fine_flash

* estimated wire loads of the routes between blocks
cwp1 P1 VSS 80f
cwp1b P1B VSS 80f
cwp1e P1E VSS 60f
cwp1eb P1EB VSS 60f
cwp2 P2 VSS 80f
cwp2b P2B VSS 80f
cwp2e P2E VSS 60f
cwp2eb P2EB VSS 60f
cwv1p V1P VSS 20f
cwv1n V1N VSS 20f
cwv2p V2P VSS 40f
cwv2n V2N VSS 40f
cwrp RP VSS 15f
cwrn RN VSS 15f

.ends ovadsm
