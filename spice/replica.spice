* =============================================================================
* replica.spice  replica RC and comparator for the trim search
* =============================================================================

.subckt replica VDD VSS VREFP VREFN EN CHARGE CLKC T0 T1 T2 EN4 EN2 DEC

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
XCHG CHARGE EN VSS VSS VDD VDD hold sky130_fd_sc_hd__nand2_1 $ minimum size, two switch gates
XENB EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1 $ minimum size, one switch gate

* -----------------------------------------------------------------------------
* Replica resistor, 9 units
* -----------------------------------------------------------------------------
XSC   rtop hold VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.1% of R_rep at slow_cold
XRR1  rtop rr1  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 $ filter unit, 9 make about 850 kOhm at tt
XRR2  rr1  rr2  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 $ filter unit
XRR3  rr2  rr3  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 $ filter unit
XRR4  rr3  rr4  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 $ filter unit
XRR5  rr4  rr5  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 $ filter unit
XRR6  rr5  rr6  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 $ filter unit
XRR7  rr6  rr7  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 $ filter unit
XRR8  rr7  rr8  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 $ filter unit
XRR9  rr8  vc   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 $ filter unit

* -----------------------------------------------------------------------------
* Discharge to VREFN
* -----------------------------------------------------------------------------
XSD vc hold VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 ns against 1 us of discharge

* -----------------------------------------------------------------------------
* Replica bank
* -----------------------------------------------------------------------------
* Four sub-banks of the filter's half-area cell, each ten cells fixed and 1, 2
* and 4 switched, with the switches on the moving node and the bottom plates
* facing them. With the same fixed part as the filter, every code boundary
* sits at the same fraction of its step, and the threshold moves all of them
* to half a step, which turns the truncating search into rounding.
* Sub-bank 1 holds eight fixed cells and a 3.6 um plate, not ten. The RC
* node's own capacitance (comparator input and open-switch junctions,
* 0.31 pF at tt) is there at every rate and stands for most of the rest.
* The plate, 0.145 of a cell, centres the code boundaries at ss and ff at
* 4 and 8 MHz. With ten cells the replica ran 5 % long at 8 MHz against
* 4 MHz and the search ended a code low.
* Sub-banks 2 to 4 hang from the RC node through their own enable switch. A
* disabled one is cut off whole, so the node sees only the open switches'
* junctions at every rate. Top plates on the node would instead keep a few
* percent of each disabled sub-bank there, which the filter does not see.
XC1F1   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48 $ eight cells and a small plate, the RC node's own 0.31 pF stands for the rest
XC1F2   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F3   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F4   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F5   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F6   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F7   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F8   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1F9   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 0.145 of a cell, boundaries centred at ss and ff
XC1B0_1 VSS nb10 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48 $ LSB
XC1B1_1 VSS nb11 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48 $ two cells
XC1B1_2 VSS nb11 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1B2_1 VSS nb12 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48 $ four cells
XC1B2_2 VSS nb12 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1B2_3 VSS nb12 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC1B2_4 VSS nb12 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XN1B0  nb10 T0   vc   VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ same switches as the filter bank
XP1B0  nb10 t0b  vc   VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ carries the current near 0.9 V
XN1B1  nb11 T1   vc   VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ twice the LSB switch
XP1B1  nb11 t1b  vc   VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ twice the LSB switch
XN1B2  nb12 T2   vc   VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ four times the LSB switch
XP1B2  nb12 t2b  vc   VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ four times the LSB switch

XN2E   vc2  EN4  vc   VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ conducts over the whole ramp
XP2E   vc2  en4b vc   VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ helps above 0.9 V
XC2F1   VSS vc2  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F2   VSS vc2  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F3   VSS vc2  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F4   VSS vc2  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F5   VSS vc2  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F6   VSS vc2  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F7   VSS vc2  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F8   VSS vc2  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F9   VSS vc2  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2F10  VSS vc2  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B0_1 VSS nb20 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B1_1 VSS nb21 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B1_2 VSS nb21 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B2_1 VSS nb22 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B2_2 VSS nb22 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B2_3 VSS nb22 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC2B2_4 VSS nb22 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XN2B0  nb20 T0   vc2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XP2B0  nb20 t0b  vc2  VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XN2B1  nb21 T1   vc2  VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XP2B1  nb21 t1b  vc2  VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XN2B2  nb22 T2   vc2  VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XP2B2  nb22 t2b  vc2  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58

XN3E   vc3  EN2  vc   VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XP3E   vc3  en2b vc   VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XC3F1   VSS vc3  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F2   VSS vc3  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F3   VSS vc3  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F4   VSS vc3  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F5   VSS vc3  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F6   VSS vc3  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F7   VSS vc3  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F8   VSS vc3  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F9   VSS vc3  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3F10  VSS vc3  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B0_1 VSS nb30 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B1_1 VSS nb31 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B1_2 VSS nb31 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B2_1 VSS nb32 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B2_2 VSS nb32 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B2_3 VSS nb32 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC3B2_4 VSS nb32 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XN3B0  nb30 T0   vc3  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XP3B0  nb30 t0b  vc3  VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XN3B1  nb31 T1   vc3  VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XP3B1  nb31 t1b  vc3  VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XN3B2  nb32 T2   vc3  VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XP3B2  nb32 t2b  vc3  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58

XN4E   vc4  EN2  vc   VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XP4E   vc4  en2b vc   VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XC4F1   VSS vc4  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F2   VSS vc4  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F3   VSS vc4  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F4   VSS vc4  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F5   VSS vc4  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F6   VSS vc4  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F7   VSS vc4  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F8   VSS vc4  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F9   VSS vc4  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4F10  VSS vc4  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B0_1 VSS nb40 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B1_1 VSS nb41 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B1_2 VSS nb41 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B2_1 VSS nb42 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B2_2 VSS nb42 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B2_3 VSS nb42 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XC4B2_4 VSS nb42 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XN4B0  nb40 T0   vc4  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XP4B0  nb40 t0b  vc4  VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XN4B1  nb41 T1   vc4  VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XP4B1  nb41 t1b  vc4  VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XN4B2  nb42 T2   vc4  VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XP4B2  nb42 t2b  vc4  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58

XI0 T0 VSS VSS VDD VDD t0b sky130_fd_sc_hd__inv_1 $ minimum size, static gate
XI1 T1 VSS VSS VDD VDD t1b sky130_fd_sc_hd__inv_1 $ minimum size, static gate
XI2 T2 VSS VSS VDD VDD t2b sky130_fd_sc_hd__inv_1 $ minimum size, static gate
XI3 EN4 VSS VSS VDD VDD en4b sky130_fd_sc_hd__inv_1 $ minimum size, static gate
XI4 EN2 VSS VSS VDD VDD en2b sky130_fd_sc_hd__inv_1 $ minimum size, static gate

* -----------------------------------------------------------------------------
* Threshold divider, midway between VREFN and VREFP
* -----------------------------------------------------------------------------
* The divider is the replica's own, because the filter VCM is loaded by the
* filter reset. It settles within 8 time constants before the first compare.
* The ratio sets the boundaries of the search, so both halves are strings of
* one short unit, and their head resistance cancels in the ratio.
* With the replica's sub-bank 1 two cells short, the midpoint gives the
* replica the time constant that 10/21 gave the full bank, which sat above
* the half-step value of 17/36 because the extracted filter runs 1.5 %
* longer than the schematic at the same code.
XTP  dtop enb  VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched in on-resistance to XTN
XRT1  dtop rt1  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07 $ 9.0 kOhm, 21 over 21 give 95 kOhm out on 524 um2
XRT2  rt1  rt2  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT3  rt2  rt3  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT4  rt3  rt4  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT5  rt4  rt5  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT6  rt5  rt6  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT7  rt6  rt7  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT8  rt7  rt8  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT9  rt8  rt9  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT10 rt9  rt10 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT11 rt10 rt11 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT12 rt11 rt12 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT13 rt12 rt13 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT14 rt13 rt14 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT15 rt14 rt15 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT16 rt15 rt16 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT17 rt16 rt17 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT18 rt17 rt18 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT19 rt18 rt19 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT20 rt19 rt20 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT21 rt20 vth  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB1  vth  rb1  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB2  rb1  rb2  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB3  rb2  rb3  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB4  rb3  rb4  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB5  rb4  rb5  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB6  rb5  rb6  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB7  rb6  rb7  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB8  rb7  rb8  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB9  rb8  rb9  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB10 rb9  rb10 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB11 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB12 rb11 rb12 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB13 rb12 rb13 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB14 rb13 rb14 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB15 rb14 rb15 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB16 rb15 rb16 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB17 rb16 rb17 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB18 rb17 rb18 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB19 rb18 rb19 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB20 rb19 rb20 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRB21 rb20 dbot VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XTN  dbot EN   VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.3 V of drive from VREFN

* -----------------------------------------------------------------------------
* Threshold bank
* -----------------------------------------------------------------------------
* A copy of the replica bank, switched by the same code and enables. The
* comparator input pair pulls charge from each input when CLKC rises, so the
* two nodes need equal capacitance to see the same kick.
XD1F1   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48 $ copy of the replica bank
XD1F2   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1F3   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1F4   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1F5   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1F6   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1F7   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1F8   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1F9   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XD1B0_1 VSS db10 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1B1_1 VSS db11 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1B1_2 VSS db11 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1B2_1 VSS db12 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1B2_2 VSS db12 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1B2_3 VSS db12 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD1B2_4 VSS db12 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XDN1B0 db10 T0   vth  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ copy of XN1B0
XDP1B0 db10 t0b  vth  VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy of XP1B0
XDN1B1 db11 T1   vth  VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XDP1B1 db11 t1b  vth  VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XDN1B2 db12 T2   vth  VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XDP1B2 db12 t2b  vth  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58

XDN2E  vth2 EN4  vth  VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copy of XN2E
XDP2E  vth2 en4b vth  VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copy of XP2E
XD2F1   VSS vth2 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2F2   VSS vth2 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2F3   VSS vth2 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2F4   VSS vth2 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2F5   VSS vth2 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2F6   VSS vth2 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2F7   VSS vth2 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2F8   VSS vth2 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2F9   VSS vth2 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2F10  VSS vth2 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2B0_1 VSS db20 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2B1_1 VSS db21 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2B1_2 VSS db21 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2B2_1 VSS db22 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2B2_2 VSS db22 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2B2_3 VSS db22 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD2B2_4 VSS db22 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XDN2B0 db20 T0   vth2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XDP2B0 db20 t0b  vth2 VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XDN2B1 db21 T1   vth2 VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XDP2B1 db21 t1b  vth2 VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XDN2B2 db22 T2   vth2 VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XDP2B2 db22 t2b  vth2 VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58

XDN3E  vth3 EN2  vth  VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XDP3E  vth3 en2b vth  VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XD3F1   VSS vth3 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3F2   VSS vth3 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3F3   VSS vth3 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3F4   VSS vth3 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3F5   VSS vth3 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3F6   VSS vth3 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3F7   VSS vth3 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3F8   VSS vth3 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3F9   VSS vth3 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3F10  VSS vth3 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3B0_1 VSS db30 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3B1_1 VSS db31 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3B1_2 VSS db31 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3B2_1 VSS db32 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3B2_2 VSS db32 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3B2_3 VSS db32 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD3B2_4 VSS db32 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XDN3B0 db30 T0   vth3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XDP3B0 db30 t0b  vth3 VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XDN3B1 db31 T1   vth3 VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XDP3B1 db31 t1b  vth3 VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XDN3B2 db32 T2   vth3 VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XDP3B2 db32 t2b  vth3 VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58

XDN4E  vth4 EN2  vth  VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XDP4E  vth4 en2b vth  VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XD4F1   VSS vth4 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4F2   VSS vth4 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4F3   VSS vth4 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4F4   VSS vth4 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4F5   VSS vth4 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4F6   VSS vth4 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4F7   VSS vth4 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4F8   VSS vth4 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4F9   VSS vth4 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4F10  VSS vth4 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4B0_1 VSS db40 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4B1_1 VSS db41 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4B1_2 VSS db41 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4B2_1 VSS db42 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4B2_2 VSS db42 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4B2_3 VSS db42 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XD4B2_4 VSS db42 sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
XDN4B0 db40 T0   vth4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XDP4B0 db40 t0b  vth4 VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XDN4B1 db41 T1   vth4 VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XDP4B1 db41 t1b  vth4 VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XDN4B2 db42 T2   vth4 VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XDP4B2 db42 t2b  vth4 VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Comparator and latch
* -----------------------------------------------------------------------------
XCMP VDD VSS vc vth CLKC cmpp cmpn strongarm_replica
XLAT VDD VSS cmpn cmpp DEC decb srlatch

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
CWVC    vc   VSS 30f
CWVTH   vth  VSS 30f
CWRTOP  rtop VSS 3f
CWHOLD  hold VSS 5f
CWENB   enb  VSS 3f
CWVC2   vc2  VSS 12f
CWVC3   vc3  VSS 12f
CWVC4   vc4  VSS 12f
CWVTH2  vth2 VSS 12f
CWVTH3  vth3 VSS 12f
CWVTH4  vth4 VSS 12f
CWNB10  nb10 VSS 3f
CWNB11  nb11 VSS 4f
CWNB12  nb12 VSS 6f
CWNB20  nb20 VSS 3f
CWNB21  nb21 VSS 4f
CWNB22  nb22 VSS 6f
CWNB30  nb30 VSS 3f
CWNB31  nb31 VSS 4f
CWNB32  nb32 VSS 6f
CWNB40  nb40 VSS 3f
CWNB41  nb41 VSS 4f
CWNB42  nb42 VSS 6f
CWDB10  db10 VSS 3f
CWDB11  db11 VSS 4f
CWDB12  db12 VSS 6f
CWDB20  db20 VSS 3f
CWDB21  db21 VSS 4f
CWDB22  db22 VSS 6f
CWDB30  db30 VSS 3f
CWDB31  db31 VSS 4f
CWDB32  db32 VSS 6f
CWDB40  db40 VSS 3f
CWDB41  db41 VSS 4f
CWDB42  db42 VSS 6f
CWT0B   t0b  VSS 4f
CWT1B   t1b  VSS 4f
CWT2B   t2b  VSS 4f
CWEN4B  en4b VSS 3f
CWEN2B  en2b VSS 3f
CWCMPP  cmpp VSS 3f
CWCMPN  cmpn VSS 3f
CWDEC   DEC  VSS 5f

.ends replica
