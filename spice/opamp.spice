* =============================================================================
* opamp.spice  two-stage feedforward op-amp
* =============================================================================

.subckt opamp VDD VSS AINP AINN OUTP OUTN CTL IB

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XMB    IB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8        w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 uA diode, long for mirror matching
XMT1   TAIL1  IB     VSS    VSS  sky130_fd_pr__nfet_01v8        w=16    l=2     ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 8x the diode, 16 uA
XMTF   TAILF  IB     VSS    VSS  sky130_fd_pr__nfet_01v8        w=10    l=2     ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 5x the diode, 10 uA

* -----------------------------------------------------------------------------
* First stage
* -----------------------------------------------------------------------------
XM1P   X1P    AINP   TAIL1  VSS  sky130_fd_pr__nfet_01v8_lvt    w=40    l=2     ad=11.6 as=11.6 pd=80.58 ps=80.58   $ wide and long for flicker noise
XM1N   X1N    AINN   TAIL1  VSS  sky130_fd_pr__nfet_01v8_lvt    w=40    l=2     ad=11.6 as=11.6 pd=80.58 ps=80.58   $ wide and long for flicker noise

* Diode loads set the first-stage common mode, and the cross-coupled pair
* (0.95 of the diode) raises the differential gain. The ratio must stay below
* one with mismatch, or the first stage latches.
XMDP   X1P    X1P    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=10    l=4     ad=2.9 as=2.9 pd=20.58 ps=20.58   $ diode load, long for low gm
XMDN   X1N    X1N    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=10    l=4     ad=2.9 as=2.9 pd=20.58 ps=20.58   $ diode load, long for low gm
XMXP   X1P    X1N    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=9.5   l=4     ad=2.755 as=2.755 pd=19.58 ps=19.58   $ 0.95 of the diode, never above it
XMXN   X1N    X1P    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=9.5   l=4     ad=2.755 as=2.755 pd=19.58 ps=19.58   $ 0.95 of the diode, never above it

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------
* PMOS gate capacitors to VDD. Their gates sit at a diode's VSG, so the
* channel is always inverted.
XCCP   VDD    X1P    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=40    l=12    ad=11.6 as=11.6 pd=80.58 ps=80.58   $ sets the feedforward zero below the crossing
XCCN   VDD    X1N    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=40    l=12    ad=11.6 as=11.6 pd=80.58 ps=80.58   $ sets the feedforward zero below the crossing

* -----------------------------------------------------------------------------
* Second stage
* -----------------------------------------------------------------------------
* Each output PMOS takes its gate from the opposite first-stage output, so
* AINP is the inverting input for OUTP.
XM5P   OUTP   X1N    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=40    l=4     ad=11.6 as=11.6 pd=80.58 ps=80.58   $ mirrors the loads, about 19 uA
XM5N   OUTN   X1P    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt    w=40    l=4     ad=11.6 as=11.6 pd=80.58 ps=80.58   $ mirrors the loads, about 19 uA
XM6P   OUTP   CTL    VSS    VSS  sky130_fd_pr__nfet_01v8        w=7     l=1     ad=2.03 as=2.03 pd=14.58 ps=14.58   $ CMFB sink, 3.5x its diode, short to keep CTL fast
XM6N   OUTN   CTL    VSS    VSS  sky130_fd_pr__nfet_01v8        w=7     l=1     ad=2.03 as=2.03 pd=14.58 ps=14.58   $ CMFB sink, 3.5x its diode, short to keep CTL fast

* -----------------------------------------------------------------------------
* Feedforward
* -----------------------------------------------------------------------------
* Each device drains into the output that its own input drives inverting,
* so the two paths add.
XMFP   OUTP   AINP   TAILF  VSS  sky130_fd_pr__nfet_01v8_lvt    w=16    l=1     ad=4.64 as=4.64 pd=32.58 ps=32.58   $ weak inversion for gm, l=1 for output resistance
XMFN   OUTN   AINN   TAILF  VSS  sky130_fd_pr__nfet_01v8_lvt    w=16    l=1     ad=4.64 as=4.64 pd=32.58 ps=32.58   $ weak inversion for gm, l=1 for output resistance

.ends opamp
