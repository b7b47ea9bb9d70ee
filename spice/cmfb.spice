* =============================================================================
* cmfb.spice  differential-difference common-mode feedback
* =============================================================================

.subckt cmfb VDD VSS OUTP OUTN VCM CTL IB

* -----------------------------------------------------------------------------
* Tails
* -----------------------------------------------------------------------------
XTA    TA     IB     VSS    VSS  sky130_fd_pr__nfet_01v8        w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirrors the op-amp's 2 uA diode
XTB    TB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8        w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirrors the op-amp's 2 uA diode

* -----------------------------------------------------------------------------
* Sense pairs
* -----------------------------------------------------------------------------
* The sense devices are narrow and long, so they stay out of weak inversion
* and keep their gain over most of the differential swing.
XSA    SO     OUTP   TA     VSS  sky130_fd_pr__nfet_01v8_lvt    w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58   $ W/L of 0.5, about 0.1 V overdrive
XRA    SR     VCM    TA     VSS  sky130_fd_pr__nfet_01v8_lvt    w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches its partner
XSB    SO     OUTN   TB     VSS  sky130_fd_pr__nfet_01v8_lvt    w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58   $ W/L of 0.5, about 0.1 V overdrive
XRB    SR     VCM    TB     VSS  sky130_fd_pr__nfet_01v8_lvt    w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches its partner

* -----------------------------------------------------------------------------
* Loads and output
* -----------------------------------------------------------------------------
* CTL is the gate line of the op-amp's output sinks. The diode here keeps
* the CTL pole far above the common-mode crossing.
XPO    SO     SO     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode, sensed side
XPR    SR     SR     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode, keeps the pairs balanced
XPC    CTL    SO     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=4     l=1     ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the sensed current
XND    CTL    CTL    VSS    VSS  sky130_fd_pr__nfet_01v8        w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ short, so the CTL pole stays far out

.ends cmfb
