* =============================================================================
* resonator.spice  single op-amp third-order resonator core
* =============================================================================

.subckt resonator VDD VSS INP INN SUMP SUMN AINP AINN OUTP OUTN VCM IB T0 T1 T2 EN4 EN2 RST

* -----------------------------------------------------------------------------
* Op-amp and common-mode feedback
* -----------------------------------------------------------------------------
XAMP VDD VSS AINP AINN OUTP OUTN CTL IB opamp
XCMF VDD VSS OUTP OUTN VCM CTL IB cmfb

* -----------------------------------------------------------------------------
* Capacitor chain
* -----------------------------------------------------------------------------
* C1 and C3 are two banks each, C2 one. Switches face VX for C1 and VY for
* C2 and C3, away from the summing node and the output.
XC1PA SUMP VXP T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD capbank
XC1PB SUMP VXP T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD capbank
XC2P  VXP  VYP T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD capbank
XC3PA OUTP VYP T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD capbank
XC3PB OUTP VYP T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD capbank
XC1NA SUMN VXN T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD capbank
XC1NB SUMN VXN T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD capbank
XC2N  VXN  VYN T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD capbank
XC3NA OUTN VYN T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD capbank
XC3NB OUTN VYN T0B T1B T2B G40B G41B G42B EN4B G20B G21B G22B EN2B VDD capbank

* -----------------------------------------------------------------------------
* Bank gate decode
* -----------------------------------------------------------------------------
* One decoder serves the ten banks. Each line drives the PMOS switch gates
* of every bank, about 0.4 pF, and moves only while the filter is held in
* reset, so the gates are small.
XIT0N  T0B    T0     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ code complement, twice minimum
XIT0P  T0B    T0     VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ twice the NMOS
XIT1N  T1B    T1     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT1P  T1B    T1     VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XIT2N  T2B    T2     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT2P  T2B    T2     VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XIE4N  EN4B   EN4    VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE4P  EN4B   EN4    VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XIE2N  EN2B   EN2    VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE2P  EN2B   EN2    VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA40N1 G40B   EN4    M40    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ NAND of code and enable, series pair twice the inverter
XA40N2 M40    T0     VSS    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA40P1 G40B   EN4    VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA40P2 G40B   T0     VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA41N1 G41B   EN4    M41    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA41N2 M41    T1     VSS    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA41P1 G41B   EN4    VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA41P2 G41B   T1     VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA42N1 G42B   EN4    M42    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA42N2 M42    T2     VSS    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA42P1 G42B   EN4    VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA42P2 G42B   T2     VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA20N1 G20B   EN2    M20    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA20N2 M20    T0     VSS    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA20P1 G20B   EN2    VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA20P2 G20B   T0     VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA21N1 G21B   EN2    M21    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA21N2 M21    T1     VSS    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA21P1 G21B   EN2    VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA21P2 G21B   T1     VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA22N1 G22B   EN2    M22    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA22N2 M22    T2     VSS    VSS  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA22P1 G22B   EN2    VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA22P2 G22B   T2     VDD    VDD  sky130_fd_pr__pfet_01v8       w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* -----------------------------------------------------------------------------
* Resistors, P half
* -----------------------------------------------------------------------------
* R1, input
XR1P_1  INP      R1P_1    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5   $ 6 units, 567 kOhm, set by thermal noise
XR1P_2  R1P_1    R1P_2    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR1P_3  R1P_2    R1P_3    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR1P_4  R1P_3    R1P_4    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR1P_5  R1P_4    R1P_5    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR1P_6  R1P_5    SUMP     VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
* R6, opposite input to VX
XR6P_1  INN      R6P_1    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5   $ 36 units, 3 R7 to keep the input path flat
XR6P_2  R6P_1    R6P_2    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_3  R6P_2    R6P_3    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_4  R6P_3    R6P_4    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_5  R6P_4    R6P_5    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_6  R6P_5    R6P_6    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_7  R6P_6    R6P_7    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_8  R6P_7    R6P_8    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_9  R6P_8    R6P_9    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_10 R6P_9    R6P_10   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_11 R6P_10   R6P_11   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_12 R6P_11   R6P_12   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_13 R6P_12   R6P_13   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_14 R6P_13   R6P_14   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_15 R6P_14   R6P_15   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_16 R6P_15   R6P_16   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_17 R6P_16   R6P_17   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_18 R6P_17   R6P_18   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_19 R6P_18   R6P_19   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_20 R6P_19   R6P_20   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_21 R6P_20   R6P_21   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_22 R6P_21   R6P_22   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_23 R6P_22   R6P_23   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_24 R6P_23   R6P_24   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_25 R6P_24   R6P_25   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_26 R6P_25   R6P_26   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_27 R6P_26   R6P_27   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_28 R6P_27   R6P_28   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_29 R6P_28   R6P_29   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_30 R6P_29   R6P_30   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_31 R6P_30   R6P_31   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_32 R6P_31   R6P_32   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_33 R6P_32   R6P_33   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_34 R6P_33   R6P_34   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_35 R6P_34   R6P_35   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6P_36 R6P_35   VXP      VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
* R7, own input to VY
XR7P_1  INP      R7P_1    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5   $ 12 units, equal to R5
XR7P_2  R7P_1    R7P_2    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7P_3  R7P_2    R7P_3    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7P_4  R7P_3    R7P_4    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7P_5  R7P_4    R7P_5    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7P_6  R7P_5    R7P_6    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7P_7  R7P_6    R7P_7    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7P_8  R7P_7    R7P_8    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7P_9  R7P_8    R7P_9    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7P_10 R7P_9    R7P_10   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7P_11 R7P_10   R7P_11   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7P_12 R7P_11   VYP      VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
* R4, own output to VX
XR4P_1  OUTP     R4P_1    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5   $ 36 units, exactly 3 R5
XR4P_2  R4P_1    R4P_2    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_3  R4P_2    R4P_3    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_4  R4P_3    R4P_4    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_5  R4P_4    R4P_5    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_6  R4P_5    R4P_6    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_7  R4P_6    R4P_7    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_8  R4P_7    R4P_8    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_9  R4P_8    R4P_9    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_10 R4P_9    R4P_10   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_11 R4P_10   R4P_11   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_12 R4P_11   R4P_12   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_13 R4P_12   R4P_13   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_14 R4P_13   R4P_14   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_15 R4P_14   R4P_15   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_16 R4P_15   R4P_16   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_17 R4P_16   R4P_17   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_18 R4P_17   R4P_18   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_19 R4P_18   R4P_19   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_20 R4P_19   R4P_20   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_21 R4P_20   R4P_21   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_22 R4P_21   R4P_22   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_23 R4P_22   R4P_23   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_24 R4P_23   R4P_24   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_25 R4P_24   R4P_25   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_26 R4P_25   R4P_26   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_27 R4P_26   R4P_27   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_28 R4P_27   R4P_28   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_29 R4P_28   R4P_29   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_30 R4P_29   R4P_30   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_31 R4P_30   R4P_31   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_32 R4P_31   R4P_32   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_33 R4P_32   R4P_33   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_34 R4P_33   R4P_34   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_35 R4P_34   R4P_35   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4P_36 R4P_35   VXP      VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
* R5, opposite output to VY
* This cross-coupled path is the positive feedback that cancels the s^2
* term of the denominator, which holds only while R4 = 3 R5.
XR5P_1  OUTN     R5P_1    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5   $ 12 units, 1.13 MOhm, sets f0 with RY
XR5P_2  R5P_1    R5P_2    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5P_3  R5P_2    R5P_3    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5P_4  R5P_3    R5P_4    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5P_5  R5P_4    R5P_5    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5P_6  R5P_5    R5P_6    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5P_7  R5P_6    R5P_7    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5P_8  R5P_7    R5P_8    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5P_9  R5P_8    R5P_9    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5P_10 R5P_9    R5P_10   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5P_11 R5P_10   R5P_11   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5P_12 R5P_11   VYP      VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
* R2 and R3 to the common mode
XR2P   VXP      VCM      VSS sky130_fd_pr__res_high_po w=0.69 l=157.13   $ 74.5 kOhm, RX = 71.4 kOhm at tt and 27 C
XR3P   VYP      VCM      VSS sky130_fd_pr__res_high_po w=0.69 l=300.0   $ 134.8 kOhm, RY = 108.8 kOhm, centres f0 with the op-amp in place

* -----------------------------------------------------------------------------
* Resistors, N half
* -----------------------------------------------------------------------------
* R1, input
XR1N_1  INN      R1N_1    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5   $ 6 units, 567 kOhm, set by thermal noise
XR1N_2  R1N_1    R1N_2    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR1N_3  R1N_2    R1N_3    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR1N_4  R1N_3    R1N_4    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR1N_5  R1N_4    R1N_5    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR1N_6  R1N_5    SUMN     VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
* R6, opposite input to VX
XR6N_1  INP      R6N_1    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5   $ 36 units, 3 R7 to keep the input path flat
XR6N_2  R6N_1    R6N_2    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_3  R6N_2    R6N_3    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_4  R6N_3    R6N_4    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_5  R6N_4    R6N_5    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_6  R6N_5    R6N_6    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_7  R6N_6    R6N_7    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_8  R6N_7    R6N_8    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_9  R6N_8    R6N_9    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_10 R6N_9    R6N_10   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_11 R6N_10   R6N_11   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_12 R6N_11   R6N_12   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_13 R6N_12   R6N_13   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_14 R6N_13   R6N_14   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_15 R6N_14   R6N_15   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_16 R6N_15   R6N_16   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_17 R6N_16   R6N_17   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_18 R6N_17   R6N_18   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_19 R6N_18   R6N_19   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_20 R6N_19   R6N_20   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_21 R6N_20   R6N_21   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_22 R6N_21   R6N_22   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_23 R6N_22   R6N_23   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_24 R6N_23   R6N_24   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_25 R6N_24   R6N_25   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_26 R6N_25   R6N_26   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_27 R6N_26   R6N_27   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_28 R6N_27   R6N_28   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_29 R6N_28   R6N_29   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_30 R6N_29   R6N_30   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_31 R6N_30   R6N_31   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_32 R6N_31   R6N_32   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_33 R6N_32   R6N_33   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_34 R6N_33   R6N_34   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_35 R6N_34   R6N_35   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR6N_36 R6N_35   VXN      VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
* R7, own input to VY
XR7N_1  INN      R7N_1    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5   $ 12 units, equal to R5
XR7N_2  R7N_1    R7N_2    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7N_3  R7N_2    R7N_3    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7N_4  R7N_3    R7N_4    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7N_5  R7N_4    R7N_5    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7N_6  R7N_5    R7N_6    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7N_7  R7N_6    R7N_7    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7N_8  R7N_7    R7N_8    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7N_9  R7N_8    R7N_9    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7N_10 R7N_9    R7N_10   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7N_11 R7N_10   R7N_11   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR7N_12 R7N_11   VYN      VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
* R4, own output to VX
XR4N_1  OUTN     R4N_1    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5   $ 36 units, exactly 3 R5
XR4N_2  R4N_1    R4N_2    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_3  R4N_2    R4N_3    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_4  R4N_3    R4N_4    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_5  R4N_4    R4N_5    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_6  R4N_5    R4N_6    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_7  R4N_6    R4N_7    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_8  R4N_7    R4N_8    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_9  R4N_8    R4N_9    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_10 R4N_9    R4N_10   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_11 R4N_10   R4N_11   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_12 R4N_11   R4N_12   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_13 R4N_12   R4N_13   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_14 R4N_13   R4N_14   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_15 R4N_14   R4N_15   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_16 R4N_15   R4N_16   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_17 R4N_16   R4N_17   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_18 R4N_17   R4N_18   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_19 R4N_18   R4N_19   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_20 R4N_19   R4N_20   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_21 R4N_20   R4N_21   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_22 R4N_21   R4N_22   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_23 R4N_22   R4N_23   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_24 R4N_23   R4N_24   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_25 R4N_24   R4N_25   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_26 R4N_25   R4N_26   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_27 R4N_26   R4N_27   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_28 R4N_27   R4N_28   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_29 R4N_28   R4N_29   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_30 R4N_29   R4N_30   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_31 R4N_30   R4N_31   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_32 R4N_31   R4N_32   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_33 R4N_32   R4N_33   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_34 R4N_33   R4N_34   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_35 R4N_34   R4N_35   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR4N_36 R4N_35   VXN      VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
* R5, opposite output to VY
* This cross-coupled path is the positive feedback that cancels the s^2
* term of the denominator, which holds only while R4 = 3 R5.
XR5N_1  OUTP     R5N_1    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5   $ 12 units, 1.13 MOhm, sets f0 with RY
XR5N_2  R5N_1    R5N_2    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5N_3  R5N_2    R5N_3    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5N_4  R5N_3    R5N_4    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5N_5  R5N_4    R5N_5    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5N_6  R5N_5    R5N_6    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5N_7  R5N_6    R5N_7    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5N_8  R5N_7    R5N_8    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5N_9  R5N_8    R5N_9    VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5N_10 R5N_9    R5N_10   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5N_11 R5N_10   R5N_11   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XR5N_12 R5N_11   VYN      VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
* R2 and R3 to the common mode
XR2N   VXN      VCM      VSS sky130_fd_pr__res_high_po w=0.69 l=157.13   $ 74.5 kOhm, RX = 71.4 kOhm at tt and 27 C
XR3N   VYN      VCM      VSS sky130_fd_pr__res_high_po w=0.69 l=300.0   $ 134.8 kOhm, RY = 108.8 kOhm, centres f0 with the op-amp in place

* -----------------------------------------------------------------------------
* Reset switches
* -----------------------------------------------------------------------------
* Both plates sit near 0.9 V, so an open switch has VGS of about -0.9 V and
* leaks nothing. Low-threshold devices conduct at 1.62 V and 0 C.
XRN1P  SUMP   RST    VXP    VSS  sky130_fd_pr__nfet_01v8_lvt    w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ across C1, small for little charge
XRP1P  SUMP   RSTB   VXP    VDD  sky130_fd_pr__pfet_01v8_lvt    w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the mid-rail current
XRN2P  VXP    RST    VYP    VSS  sky130_fd_pr__nfet_01v8_lvt    w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ across C2, small for little charge
XRP2P  VXP    RSTB   VYP    VDD  sky130_fd_pr__pfet_01v8_lvt    w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the mid-rail current
XRN3P  VYP    RST    OUTP   VSS  sky130_fd_pr__nfet_01v8_lvt    w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ across C3, small for little charge
XRP3P  VYP    RSTB   OUTP   VDD  sky130_fd_pr__pfet_01v8_lvt    w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the mid-rail current
XRN1N  SUMN   RST    VXN    VSS  sky130_fd_pr__nfet_01v8_lvt    w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ across C1, small for little charge
XRP1N  SUMN   RSTB   VXN    VDD  sky130_fd_pr__pfet_01v8_lvt    w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the mid-rail current
XRN2N  VXN    RST    VYN    VSS  sky130_fd_pr__nfet_01v8_lvt    w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ across C2, small for little charge
XRP2N  VXN    RSTB   VYN    VDD  sky130_fd_pr__pfet_01v8_lvt    w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the mid-rail current
XRN3N  VYN    RST    OUTN   VSS  sky130_fd_pr__nfet_01v8_lvt    w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ across C3, small for little charge
XRP3N  VYN    RSTB   OUTN   VDD  sky130_fd_pr__pfet_01v8_lvt    w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the mid-rail current

XIRN   RSTB   RST    VSS    VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static load
XIRP   RSTB   RST    VDD    VDD  sky130_fd_pr__pfet_01v8        w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the NMOS

.ends resonator
