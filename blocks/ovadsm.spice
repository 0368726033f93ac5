* ovadsm channel


* Shared levels
*   VCM    output common mode of every OTA, half the supply (pin)
*   VCMI   OTA input common mode, about 0.35 V (bias)
*   T1-T15 ladder taps, 50 mV apart between VREFN (T0) and VREFP (T16), so T8 = VCM
* Phases from CLK (high = P1): P1, P2 non-overlapping with a 1 ns gap, P1E and P2E
* fall before P1 and P2 for bottom-plate sampling, B marks the complement.

.subckt ovadsm INP INN VREFP VREFN VCM CLK LOWPOWER RESET_N
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 FINE0 FINE1 FINE2
+ Y0 Y1 Y2 Y3 Y4 OVERLOAD VALID VDD VSS

* clock and bias
xclock CLK P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS clock_generator
xbias LOWPOWER IB_INT1 IB_INT2 IB_RES VCMI VDD VSS bias
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS reference_ladder

* clear from RESET_N, or from the overload detector
xclr_inv RESET_N VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2
xclr_nor RSTB OVLCLR VSS VSS VDD VDD CLRB sky130_fd_sc_hd__nor2_2
xclr_buf CLRB VSS VSS VDD VDD CLR sky130_fd_sc_hd__inv_2

* Logic: rotation, overload detector, output code and decimator, clocked by P1. The RTL
* runs in Verilator through d_cosim. Every output follows its cause by 1.2 ns, a
* dfrtp_1's clock-to-output plus the select's AND-OR in the kit's slow Liberty, and the
* bridges' edges (0.1 ns) are a buf_2's. The selects reach the unit drivers through the
* kit's buffers.
alogic_in [P1 RESET_N DR5 DR4 DR3 DR2 DR1 DR0 F2 F1 F0]
+ [dp1 dreset dc5 dc4 dc3 dc2 dc1 dc0 df2 df1 df0] logic_in
alogic [dp1 dreset dc5 dc4 dc3 dc2 dc1 dc0 df2 df1 df0]
+ [ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dclear doverload dvalid dy4 dy3 dy2 dy1 dy0] logic
alogic_out [ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dclear]
+ [SR14 SR13 SR12 SR11 SR10 SR9 SR8 SR7 SR6 SR5 SR4 SR3 SR2 SR1 SR0 OVLCLR] logic_out
alogic_pins [doverload dvalid dy4 dy3 dy2 dy1 dy0] [OVERLOAD VALID Y4 Y3 Y2 Y1 Y0] logic_out
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model logic d_cosim simulation="$ROOT/build/cosim/ovadsm_logic.so" delay=1.2n
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* unit selects, strength 2 for the two switch drivers of each unit
xsel0 SR0 VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_2
xsel1 SR1 VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_2
xsel2 SR2 VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_2
xsel3 SR3 VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__buf_2
xsel4 SR4 VSS VSS VDD VDD SEL4 sky130_fd_sc_hd__buf_2
xsel5 SR5 VSS VSS VDD VDD SEL5 sky130_fd_sc_hd__buf_2
xsel6 SR6 VSS VSS VDD VDD SEL6 sky130_fd_sc_hd__buf_2
xsel7 SR7 VSS VSS VDD VDD SEL7 sky130_fd_sc_hd__buf_2
xsel8 SR8 VSS VSS VDD VDD SEL8 sky130_fd_sc_hd__buf_2
xsel9 SR9 VSS VSS VDD VDD SEL9 sky130_fd_sc_hd__buf_2
xsel10 SR10 VSS VSS VDD VDD SEL10 sky130_fd_sc_hd__buf_2
xsel11 SR11 VSS VSS VDD VDD SEL11 sky130_fd_sc_hd__buf_2
xsel12 SR12 VSS VSS VDD VDD SEL12 sky130_fd_sc_hd__buf_2
xsel13 SR13 VSS VSS VDD VDD SEL13 sky130_fd_sc_hd__buf_2
xsel14 SR14 VSS VSS VDD VDD SEL14 sky130_fd_sc_hd__buf_2

* unit drivers, each unit at VREFP in P2 while its select is high
xdrv P2 P2B SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14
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
