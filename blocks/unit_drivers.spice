* unit drivers

.subckt unit_drivers P2 P2B
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14
+ PHB0 PHB1 PHB2 PHB3 PHB4 PHB5 PHB6 PHB7 PHB8 PHB9 PHB10 PHB11 PHB12 PHB13 PHB14
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14
+ NL0 NL1 NL2 NL3 NL4 NL5 NL6 NL7 NL8 NL9 NL10 NL11 NL12 NL13 NL14
+ NHB0 NHB1 NHB2 NHB3 NHB4 NHB5 NHB6 NHB7 NHB8 NHB9 NHB10 NHB11 NHB12 NHB13 NHB14 VDD VSS

* Each unit takes VREFP on its P plate and VREFN on its N plate while SEL is
* high in P2, the other way round while SEL is low, and neither outside P2.
* The smallest cells drive two switch gates each.

* unit 0
xh0 P2 SEL0 VSS VSS VDD VDD PHB0 sky130_fd_sc_hd__nand2_1
xnl0 PHB0 VSS VSS VDD VDD NL0 sky130_fd_sc_hd__inv_1
xl0 P2B SEL0 VSS VSS VDD VDD PL0 sky130_fd_sc_hd__nor2_1
xnh0 PL0 VSS VSS VDD VDD NHB0 sky130_fd_sc_hd__inv_1

* unit 1
xh1 P2 SEL1 VSS VSS VDD VDD PHB1 sky130_fd_sc_hd__nand2_1
xnl1 PHB1 VSS VSS VDD VDD NL1 sky130_fd_sc_hd__inv_1
xl1 P2B SEL1 VSS VSS VDD VDD PL1 sky130_fd_sc_hd__nor2_1
xnh1 PL1 VSS VSS VDD VDD NHB1 sky130_fd_sc_hd__inv_1

* unit 2
xh2 P2 SEL2 VSS VSS VDD VDD PHB2 sky130_fd_sc_hd__nand2_1
xnl2 PHB2 VSS VSS VDD VDD NL2 sky130_fd_sc_hd__inv_1
xl2 P2B SEL2 VSS VSS VDD VDD PL2 sky130_fd_sc_hd__nor2_1
xnh2 PL2 VSS VSS VDD VDD NHB2 sky130_fd_sc_hd__inv_1

* unit 3
xh3 P2 SEL3 VSS VSS VDD VDD PHB3 sky130_fd_sc_hd__nand2_1
xnl3 PHB3 VSS VSS VDD VDD NL3 sky130_fd_sc_hd__inv_1
xl3 P2B SEL3 VSS VSS VDD VDD PL3 sky130_fd_sc_hd__nor2_1
xnh3 PL3 VSS VSS VDD VDD NHB3 sky130_fd_sc_hd__inv_1

* unit 4
xh4 P2 SEL4 VSS VSS VDD VDD PHB4 sky130_fd_sc_hd__nand2_1
xnl4 PHB4 VSS VSS VDD VDD NL4 sky130_fd_sc_hd__inv_1
xl4 P2B SEL4 VSS VSS VDD VDD PL4 sky130_fd_sc_hd__nor2_1
xnh4 PL4 VSS VSS VDD VDD NHB4 sky130_fd_sc_hd__inv_1

* unit 5
xh5 P2 SEL5 VSS VSS VDD VDD PHB5 sky130_fd_sc_hd__nand2_1
xnl5 PHB5 VSS VSS VDD VDD NL5 sky130_fd_sc_hd__inv_1
xl5 P2B SEL5 VSS VSS VDD VDD PL5 sky130_fd_sc_hd__nor2_1
xnh5 PL5 VSS VSS VDD VDD NHB5 sky130_fd_sc_hd__inv_1

* unit 6
xh6 P2 SEL6 VSS VSS VDD VDD PHB6 sky130_fd_sc_hd__nand2_1
xnl6 PHB6 VSS VSS VDD VDD NL6 sky130_fd_sc_hd__inv_1
xl6 P2B SEL6 VSS VSS VDD VDD PL6 sky130_fd_sc_hd__nor2_1
xnh6 PL6 VSS VSS VDD VDD NHB6 sky130_fd_sc_hd__inv_1

* unit 7
xh7 P2 SEL7 VSS VSS VDD VDD PHB7 sky130_fd_sc_hd__nand2_1
xnl7 PHB7 VSS VSS VDD VDD NL7 sky130_fd_sc_hd__inv_1
xl7 P2B SEL7 VSS VSS VDD VDD PL7 sky130_fd_sc_hd__nor2_1
xnh7 PL7 VSS VSS VDD VDD NHB7 sky130_fd_sc_hd__inv_1

* unit 8
xh8 P2 SEL8 VSS VSS VDD VDD PHB8 sky130_fd_sc_hd__nand2_1
xnl8 PHB8 VSS VSS VDD VDD NL8 sky130_fd_sc_hd__inv_1
xl8 P2B SEL8 VSS VSS VDD VDD PL8 sky130_fd_sc_hd__nor2_1
xnh8 PL8 VSS VSS VDD VDD NHB8 sky130_fd_sc_hd__inv_1

* unit 9
xh9 P2 SEL9 VSS VSS VDD VDD PHB9 sky130_fd_sc_hd__nand2_1
xnl9 PHB9 VSS VSS VDD VDD NL9 sky130_fd_sc_hd__inv_1
xl9 P2B SEL9 VSS VSS VDD VDD PL9 sky130_fd_sc_hd__nor2_1
xnh9 PL9 VSS VSS VDD VDD NHB9 sky130_fd_sc_hd__inv_1

* unit 10
xh10 P2 SEL10 VSS VSS VDD VDD PHB10 sky130_fd_sc_hd__nand2_1
xnl10 PHB10 VSS VSS VDD VDD NL10 sky130_fd_sc_hd__inv_1
xl10 P2B SEL10 VSS VSS VDD VDD PL10 sky130_fd_sc_hd__nor2_1
xnh10 PL10 VSS VSS VDD VDD NHB10 sky130_fd_sc_hd__inv_1

* unit 11
xh11 P2 SEL11 VSS VSS VDD VDD PHB11 sky130_fd_sc_hd__nand2_1
xnl11 PHB11 VSS VSS VDD VDD NL11 sky130_fd_sc_hd__inv_1
xl11 P2B SEL11 VSS VSS VDD VDD PL11 sky130_fd_sc_hd__nor2_1
xnh11 PL11 VSS VSS VDD VDD NHB11 sky130_fd_sc_hd__inv_1

* unit 12
xh12 P2 SEL12 VSS VSS VDD VDD PHB12 sky130_fd_sc_hd__nand2_1
xnl12 PHB12 VSS VSS VDD VDD NL12 sky130_fd_sc_hd__inv_1
xl12 P2B SEL12 VSS VSS VDD VDD PL12 sky130_fd_sc_hd__nor2_1
xnh12 PL12 VSS VSS VDD VDD NHB12 sky130_fd_sc_hd__inv_1

* unit 13
xh13 P2 SEL13 VSS VSS VDD VDD PHB13 sky130_fd_sc_hd__nand2_1
xnl13 PHB13 VSS VSS VDD VDD NL13 sky130_fd_sc_hd__inv_1
xl13 P2B SEL13 VSS VSS VDD VDD PL13 sky130_fd_sc_hd__nor2_1
xnh13 PL13 VSS VSS VDD VDD NHB13 sky130_fd_sc_hd__inv_1

* unit 14
xh14 P2 SEL14 VSS VSS VDD VDD PHB14 sky130_fd_sc_hd__nand2_1
xnl14 PHB14 VSS VSS VDD VDD NL14 sky130_fd_sc_hd__inv_1
xl14 P2B SEL14 VSS VSS VDD VDD PL14 sky130_fd_sc_hd__nor2_1
xnh14 PL14 VSS VSS VDD VDD NHB14 sky130_fd_sc_hd__inv_1

.ends unit_drivers
