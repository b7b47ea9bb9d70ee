* =============================================================================
* capbank.spice  four MIM sub-banks for the three clock rates
* =============================================================================
* The bottom plate (c1) of every MIM faces B, and the switches sit on the B
* side, so the A node sees only top plates. Every gate line is decoded once
* in the core and shared by the ten banks, so each line is low when its
* switch is on.

.subckt capbank A B T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD

* -----------------------------------------------------------------------------
* Sub-bank 1, always on
* -----------------------------------------------------------------------------
* Every capacitor here and in the replica is the same half-area cell, so the
* plate-edge term of the kit moves every part and both banks alike.
* This sub-bank alone sets the 8 MHz filter, whose loop has the least phase
* to spare, so its fixed part has no switch in series.
XC1F1    A      B      sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ fixed part, 10 cells
XC1F2    A      B      sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F3    A      B      sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F4    A      B      sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F5    A      B      sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F6    A      B      sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F7    A      B      sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F8    A      B      sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F9    A      B      sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F10   A      B      sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1B0_1  A      N10    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ LSB, one cell
XC1B1_1  A      N11    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ two cells
XC1B1_2  A      N11    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1B2_1  A      N12    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ MSB, four cells
XC1B2_2  A      N12    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1B2_3  A      N12    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1B2_4  A      N12    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48

* -----------------------------------------------------------------------------
* Sub-bank 2, on at 4 and 2 MHz
* -----------------------------------------------------------------------------
XC2F1    A      F2     sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ fixed part, 10 cells
XC2F2    A      F2     sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F3    A      F2     sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F4    A      F2     sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F5    A      F2     sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F6    A      F2     sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F7    A      F2     sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F8    A      F2     sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F9    A      F2     sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F10   A      F2     sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B0_1  A      N20    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ LSB, one cell
XC2B1_1  A      N21    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ two cells
XC2B1_2  A      N21    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B2_1  A      N22    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ MSB, four cells
XC2B2_2  A      N22    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B2_3  A      N22    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B2_4  A      N22    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48

* -----------------------------------------------------------------------------
* Sub-bank 3, on at 2 MHz
* -----------------------------------------------------------------------------
XC3F1    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ fixed part, 10 cells
XC3F2    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F3    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F4    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F5    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F6    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F7    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F8    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F9    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F10   A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B0_1  A      N30    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ LSB, one cell
XC3B1_1  A      N31    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ two cells
XC3B1_2  A      N31    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B2_1  A      N32    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ MSB, four cells
XC3B2_2  A      N32    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B2_3  A      N32    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B2_4  A      N32    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48

* -----------------------------------------------------------------------------
* Sub-bank 4, on at 2 MHz
* -----------------------------------------------------------------------------
* Sub-banks 3 and 4 are always enabled together, so they share their nodes
* and switches, each switch twice the size of sub-bank 2's.
XC4F1    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ fixed part, 10 cells
XC4F2    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F3    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F4    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F5    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F6    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F7    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F8    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F9    A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F10   A      F34    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B0_1  A      N30    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ LSB, one cell
XC4B1_1  A      N31    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ two cells
XC4B1_2  A      N31    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B2_1  A      N32    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48   $ MSB, four cells
XC4B2_2  A      N32    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B2_3  A      N32    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B2_4  A      N32    sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48

* -----------------------------------------------------------------------------
* Switches
* -----------------------------------------------------------------------------
* B sits at the common mode near 0.9 V, where an NMOS barely conducts at
* 1.62 V and 0 C, so each switch is a single PMOS with 0.9 V of gate drive.
* The switches' junction and gate capacitance at VY loads the op-amp output
* through C3 and cost more phase margin than their resistance, so they are
* small: every branch has the RC of the MSB branch, about 8 ns at slow_cold.
XS1B0  N10    T0B    B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.63  l=0.35  ad=0.1827 as=0.1827 pd=1.84 ps=1.84   $ LSB, 1/4 of MSB
XS1B1  N11    T1B    B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=1.26  l=0.35  ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ 1/2 of MSB
XS1B2  N12    T2B    B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=2.52  l=0.35  ad=0.7308 as=0.7308 pd=5.62 ps=5.62   $ MSB, four half cells
XS2B0  N20    G40B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.63  l=0.35  ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XS2B1  N21    G41B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=1.26  l=0.35  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XS2B2  N22    G42B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=2.52  l=0.35  ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS2F   F2     EN4B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=6.3   l=0.35  ad=1.827 as=1.827 pd=13.18 ps=13.18   $ ten cells, 2.5 of MSB
XS34B0 N30    G20B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=1.26  l=0.35  ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ two sub-banks
XS34B1 N31    G21B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=2.52  l=0.35  ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS34B2 N32    G22B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=5.04  l=0.35  ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XS34F  F34    EN2B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=12.6  l=0.35  ad=3.654 as=3.654 pd=25.78 ps=25.78   $ twenty cells

.ends capbank
