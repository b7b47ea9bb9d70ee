* =============================================================================
* strongarm_replica.spice  replica StrongARM, low-offset input pair
* =============================================================================

.subckt strongarm_replica VDD VSS INP INN CLK OUTP OUTN

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
XTAIL tail CLK VSS  VSS sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast integration at 1.62 V
XINP  xn   INP tail VSS sky130_fd_pr__nfet_01v8 w=64 l=2    ad=18.56 as=18.56 pd=129.16 ps=129.16 $ 128 um2, four times the quantizer pair for 0.5 mV sigma
XINN  xp   INN tail VSS sky130_fd_pr__nfet_01v8 w=64 l=2    ad=18.56 as=18.56 pd=129.16 ps=129.16 $ matched to XINP

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------
XNN latn latp xn  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.3 keeps latch offset small after pre-gain
XNP latp latn xp  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XNN
XPN latn latp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same area as the nfets
XPP latp latn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XPN

* -----------------------------------------------------------------------------
* Precharge
* -----------------------------------------------------------------------------
XRN  latn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within a few ns
XRP  latp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XRN
XRXN xn   CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains, no memory
XRXP xp   CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XRXN

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------
* Two inverters a side, so both outputs sit high in precharge and the latch
* nodes see equal small loads.
XBN1N bn latn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on latn
XBN1P bn latn VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ twice the nfet for mobility
XBP1N bp latp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on latp
XBP1P bp latp VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ twice the nfet for mobility
XBN2N OUTN bn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the SR latch
XBN2P OUTN bn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for mobility
XBP2N OUTP bp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the SR latch
XBP2P OUTP bp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for mobility

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
CWXN   xn   VSS 2f
CWXP   xp   VSS 2f
CWLATN latn VSS 2f
CWLATP latp VSS 2f
CWBN   bn   VSS 1f
CWBP   bp   VSS 1f
CWOUTN OUTN VSS 3f
CWOUTP OUTP VSS 3f

.ends strongarm_replica
