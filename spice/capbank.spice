* =============================================================================
* capbank.spice  four MIM sub-banks for the three clock rates
* =============================================================================
* The bottom plate (c1) of every MIM faces B, and the switches sit on the B
* side, so the A node sees only top plates.

.subckt capbank A B T0 T1 T2 EN4 EN2 VDD VSS

* -----------------------------------------------------------------------------
* Sub-bank 1, always on
* -----------------------------------------------------------------------------
* Every capacitor here and in the replica is the same half-area cell, so the
* plate-edge term of the kit moves every part and both banks alike.
* This sub-bank alone sets the 8 MHz filter, whose loop has the least phase
* to spare, so its fixed part has no switch in series.
XC1F1    A     B     sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ fixed part, 10 cells
XC1F2    A     B     sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1F3    A     B     sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1F4    A     B     sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1F5    A     B     sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1F6    A     B     sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1F7    A     B     sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1F8    A     B     sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1F9    A     B     sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1F10   A     B     sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1B0_1  A     N10   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ LSB, one cell
XC1B1_1  A     N11   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ two cells
XC1B1_2  A     N11   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1B2_1  A     N12   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ MSB, four cells
XC1B2_2  A     N12   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1B2_3  A     N12   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC1B2_4  A     N12   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63

* B sits near 0.9 V, where the NMOS barely conducts at 1.62 V and 0 C, so the
* PMOS carries most of the current and is sized for it. Widths scale with the
* capacitor, so every branch has the RC of the MSB branch, about 2.1 ns at
* slow_cold.
XN1B0  N10    T0     B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58   $ LSB, 1/4 of MSB
XP1B0  N10    T0B    B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ LSB, 1/4 of MSB
XN1B1  N11    T1     B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1/2 of MSB
XP1B1  N11    T1B    B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1/2 of MSB
XN1B2  N12    T2     B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ MSB, 2.5 kOhm at slow_cold
XP1B2  N12    T2B    B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.35  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ MSB, 2.5 kOhm at slow_cold

* -----------------------------------------------------------------------------
* Sub-bank 2, on at 4 and 2 MHz
* -----------------------------------------------------------------------------
XC2F1    A     F2    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ fixed part, 10 cells
XC2F2    A     F2    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2F3    A     F2    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2F4    A     F2    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2F5    A     F2    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2F6    A     F2    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2F7    A     F2    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2F8    A     F2    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2F9    A     F2    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2F10   A     F2    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2B0_1  A     N20   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ LSB, one cell
XC2B1_1  A     N21   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ two cells
XC2B1_2  A     N21   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2B2_1  A     N22   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ MSB, four cells
XC2B2_2  A     N22   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2B2_3  A     N22   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC2B2_4  A     N22   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63

XN2B0  N20    G40    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2B0  N20    G40B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2B1  N21    G41    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2B1  N21    G41B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2B2  N22    G42    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B2  N22    G42B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.35  ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2F   F2     EN4    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=5     l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 2.5 of MSB, for the ten fixed cells
XP2F   F2     EN4B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=20    l=0.35  ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 2.5 of MSB, for the ten fixed cells

* -----------------------------------------------------------------------------
* Sub-bank 3, on at 2 MHz
* -----------------------------------------------------------------------------
XC3F1    A     F3    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ fixed part, 10 cells
XC3F2    A     F3    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3F3    A     F3    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3F4    A     F3    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3F5    A     F3    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3F6    A     F3    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3F7    A     F3    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3F8    A     F3    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3F9    A     F3    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3F10   A     F3    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3B0_1  A     N30   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ LSB, one cell
XC3B1_1  A     N31   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ two cells
XC3B1_2  A     N31   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3B2_1  A     N32   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ MSB, four cells
XC3B2_2  A     N32   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3B2_3  A     N32   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC3B2_4  A     N32   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63

XN3B0  N30    G20    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3B0  N30    G20B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3B1  N31    G21    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3B1  N31    G21B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3B2  N32    G22    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B2  N32    G22B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.35  ad=2.32 as=2.32 pd=16.58 ps=16.58
XN3F   F3     EN2    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=5     l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58
XP3F   F3     EN2B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=20    l=0.35  ad=5.8 as=5.8 pd=40.58 ps=40.58

* -----------------------------------------------------------------------------
* Sub-bank 4, on at 2 MHz
* -----------------------------------------------------------------------------
XC4F1    A     F4    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ fixed part, 10 cells
XC4F2    A     F4    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4F3    A     F4    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4F4    A     F4    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4F5    A     F4    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4F6    A     F4    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4F7    A     F4    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4F8    A     F4    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4F9    A     F4    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4F10   A     F4    sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4B0_1  A     N40   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ LSB, one cell
XC4B1_1  A     N41   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ two cells
XC4B1_2  A     N41   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4B2_1  A     N42   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63   $ MSB, four cells
XC4B2_2  A     N42   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4B2_3  A     N42   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63
XC4B2_4  A     N42   sky130_fd_pr__cap_mim_m3_1 w=9.63 l=9.63

XN4B0  N40    G20    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
XP4B0  N40    G20B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4B1  N41    G21    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4B1  N41    G21B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4B2  N42    G22    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4B2  N42    G22B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.35  ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4F   F4     EN2    B      VSS  sky130_fd_pr__nfet_01v8_lvt   w=5     l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58
XP4F   F4     EN2B   B      VDD  sky130_fd_pr__pfet_01v8_lvt   w=20    l=0.35  ad=5.8 as=5.8 pd=40.58 ps=40.58

* -----------------------------------------------------------------------------
* Gate drive
* -----------------------------------------------------------------------------
* Code complements for sub-bank 1
XI0N   T0B    T0     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static load
XI0P   T0B    T0     VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the NMOS
XI1N   T1B    T1     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P   T1B    T1     VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N   T2B    T2     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P   T2B    T2     VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Enable complements for the fixed parts
XIEN4N EN4B   EN4    VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIEN4P EN4B   EN4    VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEN2N EN2B   EN2    VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIEN2P EN2B   EN2    VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Code bits gated by the enables
* A NAND gives the PMOS gate and an inverter the NMOS gate, so a binary switch
* of a disabled sub-bank stays open whatever the code.
XA40N1 G40B   EN4    M40    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static load
XA40N2 M40    T0     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA40P1 G40B   EN4    VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ one PMOS of each input
XA40P2 G40B   T0     VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG40N  G40    G40B   VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG40P  G40    G40B   VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA41N1 G41B   EN4    M41    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA41N2 M41    T1     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA41P1 G41B   EN4    VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA41P2 G41B   T1     VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG41N  G41    G41B   VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG41P  G41    G41B   VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA42N1 G42B   EN4    M42    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA42N2 M42    T2     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA42P1 G42B   EN4    VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA42P2 G42B   T2     VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG42N  G42    G42B   VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG42P  G42    G42B   VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA20N1 G20B   EN2    M20    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA20N2 M20    T0     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA20P1 G20B   EN2    VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA20P2 G20B   T0     VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG20N  G20    G20B   VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG20P  G20    G20B   VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA21N1 G21B   EN2    M21    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA21N2 M21    T1     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA21P1 G21B   EN2    VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA21P2 G21B   T1     VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG21N  G21    G21B   VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG21P  G21    G21B   VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA22N1 G22B   EN2    M22    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA22N2 M22    T2     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA22P1 G22B   EN2    VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA22P2 G22B   T2     VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG22N  G22    G22B   VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG22P  G22    G22B   VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends capbank
