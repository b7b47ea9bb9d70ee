* =============================================================================
* replica.spice  replica RC and comparator for the trim search
* =============================================================================

.subckt replica VDD VSS VREFP VREFN EN CHARGE CLKC T0 T1 T2 DEC

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
xchg CHARGE EN VSS VSS VDD VDD hold sky130_fd_sc_hd__nand2_1 ; minimum size, two switch gates
xenb EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1 ; minimum size, one switch gate

* -----------------------------------------------------------------------------
* Replica resistor, 9 units
* -----------------------------------------------------------------------------
xsc   rtop hold VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.1% of R_rep at slow_cold
xrr1  rtop rr1  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 ; filter unit, 9 make about 850 kOhm at tt
xrr2  rr1  rr2  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 ; filter unit
xrr3  rr2  rr3  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 ; filter unit
xrr4  rr3  rr4  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 ; filter unit
xrr5  rr4  rr5  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 ; filter unit
xrr6  rr5  rr6  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 ; filter unit
xrr7  rr6  rr7  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 ; filter unit
xrr8  rr7  rr8  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 ; filter unit
xrr9  rr8  vc   VSS sky130_fd_pr__res_high_po w=0.69 l=199.5 ; filter unit

* -----------------------------------------------------------------------------
* Discharge to VREFN
* -----------------------------------------------------------------------------
xsd vc hold VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 ns against 1 us of discharge

* -----------------------------------------------------------------------------
* Replica bank
* -----------------------------------------------------------------------------
* The filter bank cell, ten cells fixed and 1, 2 and 4 switched, with the
* switches on the moving node and the bottom plates facing them. With the
* same fixed part as the filter, every code boundary sits at the same
* fraction of its step, and the threshold below the midpoint moves all of
* them to half a step, which turns the truncating search into rounding.
xcf1   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 ; ten cells, as the filter bank
xcf2   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcf3   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcf4   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcf5   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcf6   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcf7   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcf8   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcf9   VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcf10  VSS vc   sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcb0_1 VSS nb0  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 ; LSB
xcb1_1 VSS nb1  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 ; two cells
xcb1_2 VSS nb1  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcb2_1 VSS nb2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 ; four cells
xcb2_2 VSS nb2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcb2_3 VSS nb2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xcb2_4 VSS nb2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xn0 nb0 T0  vc VSS sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  ; same switches as the filter bank
xp0 nb0 t0b vc VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58  ; carries the current near 0.9 V
xn1 nb1 T1  vc VSS sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  ; twice the LSB switch
xp1 nb1 t1b vc VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the LSB switch
xn2 nb2 T2  vc VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  ; four times the LSB switch
xp2 nb2 t2b vc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; four times the LSB switch
xi0 T0 VSS VSS VDD VDD t0b sky130_fd_sc_hd__inv_1 ; minimum size, static gate
xi1 T1 VSS VSS VDD VDD t1b sky130_fd_sc_hd__inv_1 ; minimum size, static gate
xi2 T2 VSS VSS VDD VDD t2b sky130_fd_sc_hd__inv_1 ; minimum size, static gate

* -----------------------------------------------------------------------------
* Threshold divider, 10/21 of the way from VREFN to VREFP
* -----------------------------------------------------------------------------
* The divider is the replica's own, because the filter VCM is loaded by the
* filter reset. It settles within 8 time constants before the first compare.
* The ratio sets the boundaries of the search, so both halves are strings of
* one short unit, and their head resistance cancels in the ratio.
* The ratio sits above the half-step value of 17/36, because the extracted
* filter runs 1.5 % longer than the schematic at the same code.
xtp  dtop enb  VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched in on-resistance to xtn
xrt1  dtop rt1  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07 ; 9.0 kOhm, 22 over 20 give 94 kOhm out on 524 um2
xrt2  rt1  rt2  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt3  rt2  rt3  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt4  rt3  rt4  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt5  rt4  rt5  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt6  rt5  rt6  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt7  rt6  rt7  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt8  rt7  rt8  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt9  rt8  rt9  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt10 rt9  rt10 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt11 rt10 rt11 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt12 rt11 rt12 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt13 rt12 rt13 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt14 rt13 rt14 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt15 rt14 rt15 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt16 rt15 rt16 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt17 rt16 rt17 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt18 rt17 rt18 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt19 rt18 rt19 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt20 rt19 rt20 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt21 rt20 rt21 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrt22 rt21 vth  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb1  vth  rb1  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb2  rb1  rb2  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb3  rb2  rb3  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb4  rb3  rb4  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb5  rb4  rb5  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb6  rb5  rb6  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb7  rb6  rb7  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb8  rb7  rb8  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb9  rb8  rb9  VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb10 rb9  rb10 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb11 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb12 rb11 rb12 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb13 rb12 rb13 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb14 rb13 rb14 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb15 rb14 rb15 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb16 rb15 rb16 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb17 rb16 rb17 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb18 rb17 rb18 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb19 rb18 rb19 VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xrb20 rb19 dbot VSS sky130_fd_pr__res_high_po w=0.69 l=18.07
xtn  dbot EN   VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.3 V of drive from VREFN

* -----------------------------------------------------------------------------
* Threshold bank
* -----------------------------------------------------------------------------
* A copy of the replica bank, switched by the same code. The comparator input
* pair pulls charge from each input when CLKC rises, so the two nodes need
* equal capacitance to see the same kick.
xdf1   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 ; copy of the replica bank
xdf2   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdf3   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdf4   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdf5   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdf6   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdf7   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdf8   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdf9   VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdf10  VSS vth  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdb0_1 VSS db0  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdb1_1 VSS db1  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdb1_2 VSS db1  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdb2_1 VSS db2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdb2_2 VSS db2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdb2_3 VSS db2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdb2_4 VSS db2  sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62
xdn0 db0 T0  vth VSS sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  ; copy of xn0
xdp0 db0 t0b vth VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58  ; copy of xp0
xdn1 db1 T1  vth VSS sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  ; copy of xn1
xdp1 db1 t1b vth VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xp1
xdn2 db2 T2  vth VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  ; copy of xn2
xdp2 db2 t2b vth VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; copy of xp2

* -----------------------------------------------------------------------------
* Comparator and latch
* -----------------------------------------------------------------------------
xcmp VDD VSS vc vth CLKC cmpp cmpn strongarm_replica
xlat VDD VSS cmpn cmpp DEC decb srlatch

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
cwvc   vc   VSS 20f
cwvth  vth  VSS 20f
cwrtop rtop VSS 3f
cwhold hold VSS 5f
cwenb  enb  VSS 3f
cwnb0  nb0  VSS 4f
cwnb1  nb1  VSS 6f
cwnb2  nb2  VSS 10f
cwdb0  db0  VSS 4f
cwdb1  db1  VSS 6f
cwdb2  db2  VSS 10f
cwt0b  t0b  VSS 2f
cwt1b  t1b  VSS 2f
cwt2b  t2b  VSS 2f
cwcmpp cmpp VSS 3f
cwcmpn cmpn VSS 3f
cwdec  DEC  VSS 5f

.ends replica
