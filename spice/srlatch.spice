* =============================================================================
* srlatch.spice  NAND SR latch
* =============================================================================

.subckt srlatch VDD VSS SB RB Q QB

* -----------------------------------------------------------------------------
* Set side
* -----------------------------------------------------------------------------
xsp1 Q   SB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the DAC switches and a buffer
xsp2 Q   QB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xsp1
xsn1 Q   SB  sn  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the single width
xsn2 sn  QB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xsn1

* -----------------------------------------------------------------------------
* Reset side
* -----------------------------------------------------------------------------
xrp1 QB  RB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of xsp1
xrp2 QB  Q   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of xsp2
xrn1 QB  RB  rn  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of xsn1
xrn2 rn  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of xsn2

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
cwq  Q  VSS 3f
cwqb QB VSS 3f
cwsn sn VSS 1f
cwrn rn VSS 1f

.ends srlatch
