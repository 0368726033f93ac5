* coarse flash


.subckt coarse_flash INP INN T6 T7 T8 T9 T10 T11 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+ D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 DR0 DR1 DR2 DR3 DR4 DR5 C0 C1 C2 C3 C4 C5 VDD VSS

* Each comparator sees V2 only through its own capacitors, so no decision disturbs V2.
* In P1, after the decision, G is reset to VCM while B takes a ladder tap. RS opens at P1E
* falling and G keeps the tap as charge. In P2, B tracks V2 and G floats at VCM + a(V2 - tap).
* P2E falling isolates B, the edge at which the residue amplifier samples V2, and the
* comparators fire as P2 falls, so D is valid about as P1 rises. The reference is taken in
* P1 rather than by moving B to the taps at the start of P1, which would hold the decision
* until the taps settle and shorten the residue amplifier's window. The threshold is the tap
* difference, whatever the common mode of V2, and B starts each P2 at its tap, so a slow
* track still lands on the right side of the threshold.

* estimated wire load of the V2 route
cwinp INP VSS 20f
cwinn INN VSS 20f

* end the decision window two delays after P1 rises, and hold it until P2 rises
xwin1 P1 VSS VSS VDD VDD PD1 sky130_fd_sc_hd__dlygate4sd3_1
xwin2 PD1 VSS VSS VDD VDD PD sky130_fd_sc_hd__dlygate4sd3_1
xdone P2 DONEB VSS VSS VDD VDD DONE sky130_fd_sc_hd__nor2_1
xdoneb PD DONE VSS VSS VDD VDD DONEB sky130_fd_sc_hd__nor2_1

* comparator clock, high from P2 falling until the window ends
xclk P2 DONE VSS VSS VDD VDD CLKC sky130_fd_sc_hd__nor2_4
cwclk CLKC VSS 20f

* reset the gates until P1E falls and connect the taps until P1 falls, both after the window
xrsb P1E DONE VSS VSS VDD VDD RSB sky130_fd_sc_hd__nand2_2
xrs RSB VSS VSS VDD VDD RS sky130_fd_sc_hd__inv_2
xbrb P1 DONE VSS VSS VDD VDD BRB sky130_fd_sc_hd__nand2_2
xbr BRB VSS VSS VDD VDD BR sky130_fd_sc_hd__inv_2
cwrs RS VSS 15f
cwrsb RSB VSS 15f
cwbr BR VSS 15f
cwbrb BRB VSS 15f

* -250 mV: taps T6 and T11
xs0p INP B0P P2E P2EB VDD VSS sampling_switch
xr0p T6 B0P BR BRB VDD VSS reference_switch
xg0p VCM G0P RS RSB VDD VSS reference_switch
xc0p G0P B0P sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh0p B0P VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg0p G0P VSS 2f
cwb0p B0P VSS 3f
xs0n INN B0N P2E P2EB VDD VSS sampling_switch
xr0n T11 B0N BR BRB VDD VSS reference_switch
xg0n VCM G0N RS RSB VDD VSS reference_switch
xc0n G0N B0N sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh0n B0N VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg0n G0N VSS 2f
cwb0n B0N VSS 3f
xa0 G0P G0N CLKC Q0 QB0 VDD VSS strongarm

* -150 mV: taps T7 and T10
xs1p INP B1P P2E P2EB VDD VSS sampling_switch
xr1p T7 B1P BR BRB VDD VSS reference_switch
xg1p VCM G1P RS RSB VDD VSS reference_switch
xc1p G1P B1P sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh1p B1P VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg1p G1P VSS 2f
cwb1p B1P VSS 3f
xs1n INN B1N P2E P2EB VDD VSS sampling_switch
xr1n T10 B1N BR BRB VDD VSS reference_switch
xg1n VCM G1N RS RSB VDD VSS reference_switch
xc1n G1N B1N sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh1n B1N VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg1n G1N VSS 2f
cwb1n B1N VSS 3f
xa1 G1P G1N CLKC Q1 QB1 VDD VSS strongarm

* -50 mV: taps T8 and T9
xs2p INP B2P P2E P2EB VDD VSS sampling_switch
xr2p T8 B2P BR BRB VDD VSS reference_switch
xg2p VCM G2P RS RSB VDD VSS reference_switch
xc2p G2P B2P sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh2p B2P VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg2p G2P VSS 2f
cwb2p B2P VSS 3f
xs2n INN B2N P2E P2EB VDD VSS sampling_switch
xr2n T9 B2N BR BRB VDD VSS reference_switch
xg2n VCM G2N RS RSB VDD VSS reference_switch
xc2n G2N B2N sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh2n B2N VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg2n G2N VSS 2f
cwb2n B2N VSS 3f
xa2 G2P G2N CLKC Q2 QB2 VDD VSS strongarm

* +50 mV: taps T9 and T8
xs3p INP B3P P2E P2EB VDD VSS sampling_switch
xr3p T9 B3P BR BRB VDD VSS reference_switch
xg3p VCM G3P RS RSB VDD VSS reference_switch
xc3p G3P B3P sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh3p B3P VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg3p G3P VSS 2f
cwb3p B3P VSS 3f
xs3n INN B3N P2E P2EB VDD VSS sampling_switch
xr3n T8 B3N BR BRB VDD VSS reference_switch
xg3n VCM G3N RS RSB VDD VSS reference_switch
xc3n G3N B3N sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh3n B3N VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg3n G3N VSS 2f
cwb3n B3N VSS 3f
xa3 G3P G3N CLKC Q3 QB3 VDD VSS strongarm

* +150 mV: taps T10 and T7
xs4p INP B4P P2E P2EB VDD VSS sampling_switch
xr4p T10 B4P BR BRB VDD VSS reference_switch
xg4p VCM G4P RS RSB VDD VSS reference_switch
xc4p G4P B4P sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh4p B4P VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg4p G4P VSS 2f
cwb4p B4P VSS 3f
xs4n INN B4N P2E P2EB VDD VSS sampling_switch
xr4n T7 B4N BR BRB VDD VSS reference_switch
xg4n VCM G4N RS RSB VDD VSS reference_switch
xc4n G4N B4N sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh4n B4N VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg4n G4N VSS 2f
cwb4n B4N VSS 3f
xa4 G4P G4N CLKC Q4 QB4 VDD VSS strongarm

* +250 mV: taps T11 and T6
xs5p INP B5P P2E P2EB VDD VSS sampling_switch
xr5p T11 B5P BR BRB VDD VSS reference_switch
xg5p VCM G5P RS RSB VDD VSS reference_switch
xc5p G5P B5P sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh5p B5P VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg5p G5P VSS 2f
cwb5p B5P VSS 3f
xs5n INN B5N P2E P2EB VDD VSS sampling_switch
xr5n T6 B5N BR BRB VDD VSS reference_switch
xg5n VCM G5N RS RSB VDD VSS reference_switch
xc5n G5N B5N sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1 $ 100 fF, G to B
xh5n B5N VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1 $ 50 fF holds V2 on B while it floats
cwg5n G5N VSS 2f
cwb5n B5N VSS 3f
xa5 G5P G5N CLKC Q5 QB5 VDD VSS strongarm

* buffer the latches for the residue amplifier decoder and the registers
xd0 Q0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2
xd1 Q1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
xd2 Q2 VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
xd3 Q3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
xd4 Q4 VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
xd5 Q5 VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2
xdb0 QB0 VSS VSS VDD VDD DB0 sky130_fd_sc_hd__buf_2
xdb1 QB1 VSS VSS VDD VDD DB1 sky130_fd_sc_hd__buf_2
xdb2 QB2 VSS VSS VDD VDD DB2 sky130_fd_sc_hd__buf_2
xdb3 QB3 VSS VSS VDD VDD DB3 sky130_fd_sc_hd__buf_2
xdb4 QB4 VSS VSS VDD VDD DB4 sky130_fd_sc_hd__buf_2
xdb5 QB5 VSS VSS VDD VDD DB5 sky130_fd_sc_hd__buf_2

* Register D1 as P2E rises, strength 2 for two unit drivers each. P2E falls a delay
* before the comparators fire, so D never changes at a falling clock edge, where a slow
* P2 let the new decision race through the flip-flops at ff and 105 C.
xr0 P2E D0 VSS VSS VDD VDD DR0 sky130_fd_sc_hd__dfxtp_2
xr1 P2E D1 VSS VSS VDD VDD DR1 sky130_fd_sc_hd__dfxtp_2
xr2 P2E D2 VSS VSS VDD VDD DR2 sky130_fd_sc_hd__dfxtp_2
xr3 P2E D3 VSS VSS VDD VDD DR3 sky130_fd_sc_hd__dfxtp_2
xr4 P2E D4 VSS VSS VDD VDD DR4 sky130_fd_sc_hd__dfxtp_2
xr5 P2E D5 VSS VSS VDD VDD DR5 sky130_fd_sc_hd__dfxtp_2

* register again as P1E rises, so that COARSE changes with FINE
xq0 P1E DR0 VSS VSS VDD VDD C0 sky130_fd_sc_hd__dfxtp_1
xq1 P1E DR1 VSS VSS VDD VDD C1 sky130_fd_sc_hd__dfxtp_1
xq2 P1E DR2 VSS VSS VDD VDD C2 sky130_fd_sc_hd__dfxtp_1
xq3 P1E DR3 VSS VSS VDD VDD C3 sky130_fd_sc_hd__dfxtp_1
xq4 P1E DR4 VSS VSS VDD VDD C4 sky130_fd_sc_hd__dfxtp_1
xq5 P1E DR5 VSS VSS VDD VDD C5 sky130_fd_sc_hd__dfxtp_1

.ends coarse_flash
