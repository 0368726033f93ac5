* fine flash


.subckt fine_flash INP INN T6 T8 T10 P1 P1B P1E P1EB F0 F1 F2 FR0 FR1 FR2 VDD VSS

* Fire as P1E falls, half a nanosecond before the residue amplifier opens its switches at
* P1 falling, so the decision is not taken on their feedthrough.
xclk P1EB VSS VSS VDD VDD CLKF sky130_fd_sc_hd__clkbuf_2
cwclk CLKF VSS 10f

* estimated wire load of the residue route
cwinp INP VSS 10f
cwinn INN VSS 10f

* compare the residue with -200, 0 and +200 mV
x0 INP INN T6 T10 CLKF Q0 QB0 VDD VSS strongarm_reference
x1 INP INN T8 T8 CLKF Q1 QB1 VDD VSS strongarm_reference
x2 INP INN T10 T6 CLKF Q2 QB2 VDD VSS strongarm_reference

* drive the three fine units of the first integrator
xf0 Q0 VSS VSS VDD VDD F0 sky130_fd_sc_hd__buf_2
xf1 Q1 VSS VSS VDD VDD F1 sky130_fd_sc_hd__buf_2
xf2 Q2 VSS VSS VDD VDD F2 sky130_fd_sc_hd__buf_2

* register FINE as P1E rises, while the latches still hold F; P1E falls a buffer and a
* decision before F can change, where P1, a delay later, would race the new code
xr0 P1E F0 VSS VSS VDD VDD FR0 sky130_fd_sc_hd__dfxtp_1
xr1 P1E F1 VSS VSS VDD VDD FR1 sky130_fd_sc_hd__dfxtp_1
xr2 P1E F2 VSS VSS VDD VDD FR2 sky130_fd_sc_hd__dfxtp_1

.ends fine_flash
