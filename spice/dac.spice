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
XHI  CLK75 EN D  VSS VSS VDD VDD hion  sky130_fd_sc_hd__and3_1
XHIB CLK75 EN D  VSS VSS VDD VDD hionb sky130_fd_sc_hd__nand3_1
XLO  CLK75 EN DB VSS VSS VDD VDD loon  sky130_fd_sc_hd__and3_1
XLOB CLK75 EN DB VSS VSS VDD VDD loonb sky130_fd_sc_hd__nand3_1
XTB  CLK75 EN    VSS VSS VDD VDD tieb  sky130_fd_sc_hd__and2_1
XT   CLK75 EN    VSS VSS VDD VDD tie   sky130_fd_sc_hd__nand2_1

* -----------------------------------------------------------------------------
* Reference switches
* -----------------------------------------------------------------------------
* PMOS to VREFP and NMOS to VREFN, so both bit values see the same pair of
* on-resistances and the pulse area does not depend on the bit.
XPP FP hionb VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: about 2 kOhm at 0.5 V, 0.4% of Rdac
XPN FP loon  VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: about 1.5 kOhm at 0.5 V
XNP FN loonb VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XPP
XNN FN hion  VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XPN

* -----------------------------------------------------------------------------
* Gap tie
* -----------------------------------------------------------------------------
XTN FP tie  FN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: mid-rail at 1.62 V
XTP FP tieb FN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt pfet needs l >= 0.35

* -----------------------------------------------------------------------------
* Rdac, 6 filter units a side, so Rdac tracks R1 in width and sheet
* -----------------------------------------------------------------------------
XRP1 FP  RP1  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRP2 RP1 RP2  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRP3 RP2 RP3  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRP4 RP3 RP4  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRP5 RP4 RP5  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRP6 RP5 SUMP VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRN1 FN  RN1  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRN2 RN1 RN2  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRN3 RN2 RN3  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRN4 RN3 RN4  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRN5 RN4 RN5  VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XRN6 RN5 SUMN VSS sky130_fd_pr__res_high_po w=0.69 l=199.5

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
CWFP  FP    VSS 5f
CWFN  FN    VSS 5f
CWSP  SUMP  VSS 10f
CWSN  SUMN  VSS 10f
CWHI  hion  VSS 3f
CWHIB hionb VSS 3f
CWLO  loon  VSS 3f
CWLOB loonb VSS 3f
CWT   tie   VSS 3f
CWTB  tieb  VSS 3f

.ends dac
