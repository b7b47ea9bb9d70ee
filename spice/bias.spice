* =============================================================================
* bias.spice  reference current mirrors and common-mode divider
* =============================================================================

.subckt bias VDD VSS IREF VREFP VREFN VCM IBRES

* -----------------------------------------------------------------------------
* IREF input and NMOS mirror
* -----------------------------------------------------------------------------
XN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l: matching and low gm at 2 uA
XN1 PD   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of XN0

* -----------------------------------------------------------------------------
* PMOS mirror to the resonator
* -----------------------------------------------------------------------------
XP0 PD    PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet width for equal overdrive
XP1 IBRES PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA out, 0.6 V headroom at 1.62 V

* -----------------------------------------------------------------------------
* VCM divider, 4 units a side
* -----------------------------------------------------------------------------
* About 1 uA and 190 kOhm out. The MIM capacitor holds VCM against the
* common-mode kicks of the reset switches and the comparator.
XRD1 VREFP RD1  VSS sky130_fd_pr__res_high_po w=0.35 l=94
XRD2 RD1   RD2  VSS sky130_fd_pr__res_high_po w=0.35 l=94
XRD3 RD2   RD3  VSS sky130_fd_pr__res_high_po w=0.35 l=94
XRD4 RD3   VCM  VSS sky130_fd_pr__res_high_po w=0.35 l=94
XRD5 VCM   RD5  VSS sky130_fd_pr__res_high_po w=0.35 l=94
XRD6 RD5   RD6  VSS sky130_fd_pr__res_high_po w=0.35 l=94
XRD7 RD6   RD7  VSS sky130_fd_pr__res_high_po w=0.35 l=94
XRD8 RD7   VREFN VSS sky130_fd_pr__res_high_po w=0.35 l=94
XCD  VCM   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, 2 us with 190 kOhm

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
CWIREF IREF  VSS 10f
CWPD   PD    VSS 5f
CWIB   IBRES VSS 20f
CWVCM  VCM   VSS 20f

.ends bias
