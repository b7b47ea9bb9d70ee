* =============================================================================
* bias.spice  rate-switched bias mirrors and common-mode divider
* =============================================================================

.subckt bias VDD VSS IREF VREFP VREFN VCM IBRES EN2 EN8

* -----------------------------------------------------------------------------
* IREF diode, three units
* -----------------------------------------------------------------------------
* Every unit of the row, reference or segment, is the same 2/4 device over
* the same source switch, so the switch drop cancels in the ratio.
XN0A   IREF   IREF   SN0A   VSS  sky130_fd_pr__nfet_01v8   w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long l: matching and low gm
XN0B   IREF   IREF   SN0B   VSS  sky130_fd_pr__nfet_01v8   w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2/3 uA a unit at 2 uA in
XN0C   IREF   IREF   SN0C   VSS  sky130_fd_pr__nfet_01v8   w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58
XS0A   SN0A   VDD    VSS    VSS  sky130_fd_pr__nfet_01v8   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ always on, matches the segment switches
XS0B   SN0B   VDD    VSS    VSS  sky130_fd_pr__nfet_01v8   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0C   SN0C   VDD    VSS    VSS  sky130_fd_pr__nfet_01v8   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Rate segments
* -----------------------------------------------------------------------------
* Two units always, a third unless EN2, three more with EN8: 2/3, 1 and 2 of
* IREF at 2, 4 and 8 MHz.
XN1A   PD     IREF   SN1A   VSS  sky130_fd_pr__nfet_01v8   w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ base
XN1B   PD     IREF   SN1B   VSS  sky130_fd_pr__nfet_01v8   w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ base
XN1C   PD     IREF   SN1C   VSS  sky130_fd_pr__nfet_01v8   w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ off at 2 MHz
XN1D   PD     IREF   SN1D   VSS  sky130_fd_pr__nfet_01v8   w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ on at 8 MHz
XN1E   PD     IREF   SN1E   VSS  sky130_fd_pr__nfet_01v8   w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ on at 8 MHz
XN1F   PD     IREF   SN1F   VSS  sky130_fd_pr__nfet_01v8   w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ on at 8 MHz
XS1A   SN1A   VDD    VSS    VSS  sky130_fd_pr__nfet_01v8   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 0.5 mV drop, under 1 % of the ratio
XS1B   SN1B   VDD    VSS    VSS  sky130_fd_pr__nfet_01v8   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1C   SN1C   EN2B   VSS    VSS  sky130_fd_pr__nfet_01v8   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1D   SN1D   EN8    VSS    VSS  sky130_fd_pr__nfet_01v8   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1E   SN1E   EN8    VSS    VSS  sky130_fd_pr__nfet_01v8   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1F   SN1F   EN8    VSS    VSS  sky130_fd_pr__nfet_01v8   w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

XI2N   EN2B   EN2    VSS    VSS  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static load
XI2P   EN2B   EN2    VDD    VDD  sky130_fd_pr__pfet_01v8   w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the NMOS

* -----------------------------------------------------------------------------
* PMOS mirror to the resonator
* -----------------------------------------------------------------------------
XP0    PD     PD     VDD    VDD  sky130_fd_pr__pfet_01v8   w=8     l=4     ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 1.3 to 4 uA, VSG under 1 V at ss and 0 C
XP1    IBRES  PD     VDD    VDD  sky130_fd_pr__pfet_01v8   w=8     l=4     ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 1:1, 0.6 V headroom at 1.62 V and 4 uA

* -----------------------------------------------------------------------------
* VCM divider, 4 units a side
* -----------------------------------------------------------------------------
* About 1 uA and 190 kOhm out. The MIM capacitor holds VCM against the
* common-mode kicks of the reset switches and the comparator.
XRD1   VREFP  RD1    VSS  sky130_fd_pr__res_high_po  w=0.35  l=94
XRD2   RD1    RD2    VSS  sky130_fd_pr__res_high_po  w=0.35  l=94
XRD3   RD2    RD3    VSS  sky130_fd_pr__res_high_po  w=0.35  l=94
XRD4   RD3    VCM    VSS  sky130_fd_pr__res_high_po  w=0.35  l=94
XRD5   VCM    RD5    VSS  sky130_fd_pr__res_high_po  w=0.35  l=94
XRD6   RD5    RD6    VSS  sky130_fd_pr__res_high_po  w=0.35  l=94
XRD7   RD6    RD7    VSS  sky130_fd_pr__res_high_po  w=0.35  l=94
XRD8   RD7    VREFN  VSS  sky130_fd_pr__res_high_po  w=0.35  l=94
XCD    VCM    VSS    sky130_fd_pr__cap_mim_m3_1  w=30  l=30   $ about 1.8 pF, 2 us with 190 kOhm

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
CWIREF IREF   VSS    10f
CWPD   PD     VSS    5f
CWIB   IBRES  VSS    20f
CWVCM  VCM    VSS    20f

.ends bias
