* =============================================================================
* replica.spice  replica RC and comparator for the trim search
* =============================================================================

.subckt replica VDD VSS VREFP VREFN EN CHARGE CLKC T0 T1 T2 DEC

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
* The filter bank cell, ten cells fixed and 1, 2 and 4 switched, with the
* switches on the moving node and the bottom plates facing them. With the
* same fixed part as the filter, every code boundary sits at the same
* fraction of its step, and the threshold below the midpoint moves all of
* them to half a step, which turns the truncating search into rounding.
XCF1   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 $ ten cells, as the filter bank
XCF2   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF3   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF4   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF5   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF6   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF7   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF8   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF9   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCF10  VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCB0_1 VSS nb0  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 $ LSB
XCB1_1 VSS nb1  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 $ two cells
XCB1_2 VSS nb1  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCB2_1 VSS nb2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 $ four cells
XCB2_2 VSS nb2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCB2_3 VSS nb2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XCB2_4 VSS nb2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XN0 nb0 T0  vc VSS sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ same switches as the filter bank
XP0 nb0 t0b vc VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ carries the current near 0.9 V
XN1 nb1 T1  vc VSS sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ twice the LSB switch
XP1 nb1 t1b vc VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the LSB switch
XN2 nb2 T2  vc VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ four times the LSB switch
XP2 nb2 t2b vc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times the LSB switch
XI0 T0 VSS VSS VDD VDD t0b sky130_fd_sc_hd__inv_1 $ minimum size, static gate
XI1 T1 VSS VSS VDD VDD t1b sky130_fd_sc_hd__inv_1 $ minimum size, static gate
XI2 T2 VSS VSS VDD VDD t2b sky130_fd_sc_hd__inv_1 $ minimum size, static gate

* -----------------------------------------------------------------------------
* Threshold divider, 10/21 of the way from VREFN to VREFP
* -----------------------------------------------------------------------------
* The divider is the replica's own, because the filter VCM is loaded by the
* filter reset. It settles within 8 time constants before the first compare.
* The ratio sets the boundaries of the search, so both halves are strings of
* one short unit, and their head resistance cancels in the ratio.
* The ratio sits above the half-step value of 17/36, because the extracted
* filter runs 1.5 % longer than the schematic at the same code.
XTP  dtop enb  VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched in on-resistance to XTN
XRT1  dtop rt1  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07 $ 9.0 kOhm, 22 over 20 give 94 kOhm out on 524 um2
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
XRT21 rt20 rt21 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XRT22 rt21 vth  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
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
XRB20 rb19 dbot VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
XTN  dbot EN   VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.3 V of drive from VREFN

* -----------------------------------------------------------------------------
* Threshold bank
* -----------------------------------------------------------------------------
* A copy of the replica bank, switched by the same code. The comparator input
* pair pulls charge from each input when CLKC rises, so the two nodes need
* equal capacitance to see the same kick.
XDF1   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 $ copy of the replica bank
XDF2   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDF3   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDF4   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDF5   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDF6   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDF7   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDF8   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDF9   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDF10  VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDB0_1 VSS db0  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDB1_1 VSS db1  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDB1_2 VSS db1  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDB2_1 VSS db2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDB2_2 VSS db2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDB2_3 VSS db2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDB2_4 VSS db2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
XDN0 db0 T0  vth VSS sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ copy of XN0
XDP0 db0 t0b vth VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ copy of XP0
XDN1 db1 T1  vth VSS sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ copy of XN1
XDP1 db1 t1b vth VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XP1
XDN2 db2 T2  vth VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ copy of XN2
XDP2 db2 t2b vth VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of XP2

* -----------------------------------------------------------------------------
* Comparator and latch
* -----------------------------------------------------------------------------
XCMP VDD VSS vc vth CLKC cmpp cmpn strongarm_replica
XLAT VDD VSS cmpn cmpp DEC decb srlatch

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
CWVC   vc   VSS 20f
CWVTH  vth  VSS 20f
CWRTOP rtop VSS 3f
CWHOLD hold VSS 5f
CWENB  enb  VSS 3f
CWNB0  nb0  VSS 4f
CWNB1  nb1  VSS 6f
CWNB2  nb2  VSS 10f
CWDB0  db0  VSS 4f
CWDB1  db1  VSS 6f
CWDB2  db2  VSS 10f
CWT0B  t0b  VSS 2f
CWT1B  t1b  VSS 2f
CWT2B  t2b  VSS 2f
CWCMPP cmpp VSS 3f
CWCMPN cmpn VSS 3f
CWDEC  DEC  VSS 5f

.ends replica
