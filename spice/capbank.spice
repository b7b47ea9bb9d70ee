* =============================================================================
* capbank.spice  trimmed MIM capacitor, 3-bit binary bank
* =============================================================================
* The bottom plate (c1) of every MIM faces B, and the switches sit on the B
* side, so the A node sees only top plates.

.subckt capbank A B T0 T1 T2 VDD VSS

* -----------------------------------------------------------------------------
* Fixed part
* -----------------------------------------------------------------------------
* Every capacitor of the bank, and of the replica, is the same unit cell, so
* the plate-edge term of the kit moves every part and both banks alike.
XCF1   A  B   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62   $ fixed part, 10 unit cells
XCF2   A  B   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF3   A  B   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF4   A  B   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF5   A  B   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF6   A  B   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF7   A  B   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF8   A  B   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF9   A  B   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF10  A  B   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62

* -----------------------------------------------------------------------------
* Binary parts
* -----------------------------------------------------------------------------
XC0_1  A  N1  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62   $ LSB, one cell
XC1_1  A  N2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62   $ two cells
XC1_2  A  N2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XC2_1  A  N3  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62   $ MSB, four cells
XC2_2  A  N3  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XC2_3  A  N3  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XC2_4  A  N3  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62

* -----------------------------------------------------------------------------
* Switches
* -----------------------------------------------------------------------------
* B sits near 0.9 V, where the NMOS barely conducts at 1.62 V and 0 C, so the
* PMOS carries most of the current and is sized for it. Widths scale with the
* capacitor so that every branch has the same RC.
XN1 N1 T0  B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ LSB, 1/4 of MSB
XP1 N1 T0B B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ LSB, 1/4 of MSB
XN2 N2 T1  B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ 1/2 of MSB
XP2 N2 T1B B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ 1/2 of MSB
XN3 N3 T2  B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ MSB, about 1.5 kOhm at slow_cold
XP3 N3 T2B B VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ MSB, about 1.5 kOhm at slow_cold

* -----------------------------------------------------------------------------
* Gate complements
* -----------------------------------------------------------------------------
XI0N T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ minimum, static load
XI0P T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26        $ twice the NMOS
XI1N T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ minimum, static load
XI1P T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26        $ twice the NMOS
XI2N T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ minimum, static load
XI2P T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26        $ twice the NMOS

.ends capbank
