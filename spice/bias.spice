* =============================================================================
* bias.spice  reference current mirrors and common-mode divider
* =============================================================================

.subckt bias VDD VSS IREF VREFP VREFN VCM IBRES

* -----------------------------------------------------------------------------
* IREF input and NMOS mirror
* -----------------------------------------------------------------------------
xn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long l: matching and low gm at 2 uA
xn1 PD   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 copy of xn0

* -----------------------------------------------------------------------------
* PMOS mirror to the resonator
* -----------------------------------------------------------------------------
xp0 PD    PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the nfet width for equal overdrive
xp1 IBRES PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA out, 0.6 V headroom at 1.62 V

* -----------------------------------------------------------------------------
* VCM divider, 4 units a side
* -----------------------------------------------------------------------------
* About 1 uA and 190 kOhm out. The MIM capacitor holds VCM against the
* common-mode kicks of the reset switches and the comparator.
xrd1 VREFP RD1  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrd2 RD1   RD2  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrd3 RD2   RD3  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrd4 RD3   VCM  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrd5 VCM   RD5  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrd6 RD5   RD6  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrd7 RD6   RD7  VSS sky130_fd_pr__res_high_po w=0.35 l=94
xrd8 RD7   VREFN VSS sky130_fd_pr__res_high_po w=0.35 l=94
xcd  VCM   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF, 2 us with 190 kOhm

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
cwiref IREF  VSS 10f
cwpd   PD    VSS 5f
cwib   IBRES VSS 20f
cwvcm  VCM   VSS 20f

.ends bias
