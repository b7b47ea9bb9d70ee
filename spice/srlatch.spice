* =============================================================================
* srlatch.spice  NAND SR latch
* =============================================================================

.subckt srlatch VDD VSS SB RB Q QB

* -----------------------------------------------------------------------------
* Set side
* -----------------------------------------------------------------------------
XSP1 Q   SB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the DAC switches and a buffer
XSP2 Q   QB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XSP1
XSN1 Q   SB  sn  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the single width
XSN2 sn  QB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XSN1

* -----------------------------------------------------------------------------
* Reset side
* -----------------------------------------------------------------------------
XRP1 QB  RB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XSP1
XRP2 QB  Q   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XSP2
XRN1 QB  RB  rn  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XSN1
XRN2 rn  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XSN2

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
CWQ  Q  VSS 3f
CWQB QB VSS 3f
CWSN sn VSS 1f
CWRN rn VSS 1f

.ends srlatch
