* clock generator

.subckt clock_generator CLK P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS

* input buffer
xin CLK VSS VSS VDD VDD CLKN sky130_fd_sc_hd__clkinv_2
xin2 CLKN VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkinv_2

* non-overlap latch, each early phase waits for the other late phase to fall
xnor1 CLKN P2D VSS VSS VDD VDD P1EI sky130_fd_sc_hd__nor2_1
xnor2 CLKI P1D VSS VSS VDD VDD P2EI sky130_fd_sc_hd__nor2_1

* late phases fall one delay after the early ones
xd1e P1EI VSS VSS VDD VDD P1ED sky130_fd_sc_hd__dlygate4sd1_1
xd2e P2EI VSS VSS VDD VDD P2ED sky130_fd_sc_hd__dlygate4sd1_1
xor1 P1EI P1ED VSS VSS VDD VDD P1I sky130_fd_sc_hd__or2_1
xor2 P2EI P2ED VSS VSS VDD VDD P2I sky130_fd_sc_hd__or2_1

* gap delay, about 1 ns between one late phase falling and the other rising
xg1 P1I VSS VSS VDD VDD P1D sky130_fd_sc_hd__dlygate4sd1_1
xg2 P2I VSS VSS VDD VDD P2D sky130_fd_sc_hd__dlygate4sd1_1

* output drivers; each true phase trails its complement by one clkinv_4 delay
xp1a P1I VSS VSS VDD VDD P1N sky130_fd_sc_hd__clkinv_4
xp1 P1N P1 VDD VSS clock_inverter
xp1b P1I P1B VDD VSS clock_inverter
xp2a P2I VSS VSS VDD VDD P2N sky130_fd_sc_hd__clkinv_4
xp2 P2N P2 VDD VSS clock_inverter
xp2b P2I P2B VDD VSS clock_inverter
xp1ea P1EI VSS VSS VDD VDD P1EN sky130_fd_sc_hd__clkinv_4
xp1e P1EN P1E VDD VSS clock_inverter
xp1eb P1EI P1EB VDD VSS clock_inverter
xp2ea P2EI VSS VSS VDD VDD P2EN sky130_fd_sc_hd__clkinv_4
xp2e P2EN P2E VDD VSS clock_inverter
xp2eb P2EI P2EB VDD VSS clock_inverter

.ends clock_generator
