* =============================================================================
* dac.spice  return-to-zero switched-resistor feedback DAC
* =============================================================================
* The pulse is CLK75 AND EN, steered by D. In the gap both far ends are tied
* together, so no differential current flows while the resistors still load
* the summing nodes with their noise.

.subckt dac VDD VSS D DB CLK75 EN VREFP VREFN SUMP SUMN

* -----------------------------------------------------------------------------
* Switch drive
* -----------------------------------------------------------------------------
xhi  CLK75 EN D  VSS VSS VDD VDD hion  sky130_fd_sc_hd__and3_1
xhib CLK75 EN D  VSS VSS VDD VDD hionb sky130_fd_sc_hd__nand3_1
xlo  CLK75 EN DB VSS VSS VDD VDD loon  sky130_fd_sc_hd__and3_1
xlob CLK75 EN DB VSS VSS VDD VDD loonb sky130_fd_sc_hd__nand3_1
xtb  CLK75 EN    VSS VSS VDD VDD tieb  sky130_fd_sc_hd__and2_1
xt   CLK75 EN    VSS VSS VDD VDD tie   sky130_fd_sc_hd__nand2_1

* -----------------------------------------------------------------------------
* Reference switches
* -----------------------------------------------------------------------------
* PMOS to VREFP and NMOS to VREFN, so both bit values see the same pair of
* on-resistances and the pulse area does not depend on the bit.
xpp FP hionb VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: about 2 kOhm at 0.5 V, 0.4% of Rdac
xpn FP loon  VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: about 1.5 kOhm at 0.5 V
xnp FN loonb VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of xpp
xnn FN hion  VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of xpn

* -----------------------------------------------------------------------------
* Gap tie
* -----------------------------------------------------------------------------
xtn FP tie  FN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt: mid-rail at 1.62 V
xtp FP tieb FN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt pfet needs l >= 0.35

* -----------------------------------------------------------------------------
* Rdac, 6 units a side
* -----------------------------------------------------------------------------
xrp1 FP  RP1  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrp2 RP1 RP2  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrp3 RP2 RP3  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrp4 RP3 RP4  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrp5 RP4 RP5  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrp6 RP5 SUMP VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrn1 FN  RN1  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrn2 RN1 RN2  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrn3 RN2 RN3  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrn4 RN3 RN4  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrn5 RN4 RN5  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrn6 RN5 SUMN VSS sky130_fd_pr__res_high_po w=0.35 l=94

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
cwfp  FP    VSS 5f
cwfn  FN    VSS 5f
cwsp  SUMP  VSS 10f
cwsn  SUMN  VSS 10f
cwhi  hion  VSS 3f
cwhib hionb VSS 3f
cwlo  loon  VSS 3f
cwlob loonb VSS 3f
cwt   tie   VSS 3f
cwtb  tieb  VSS 3f

.ends dac
