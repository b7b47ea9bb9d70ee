* =============================================================================
* modulator.spice  DIVRESO top level, third-order CT delta-sigma
* =============================================================================
* The calibration logic is a d_cosim model named rctrim_logic, which the
* testbench defines because only a deck can give the path of the compiled RTL.

.subckt modulator VDD VSS INP INN VREFP VREFN IREF CLK CLK75 RSTN RATE1 RATE0
+ DOUT READY TRIM2 TRIM1 TRIM0

* -----------------------------------------------------------------------------
* Clock and control buffers
* -----------------------------------------------------------------------------
XBCLK   CLK    VSS VSS VDD VDD clki   sky130_fd_sc_hd__clkbuf_2
XBCK75  CLK75  VSS VSS VDD VDD ck75i  sky130_fd_sc_hd__clkbuf_2
XBRSTN  RSTN   VSS VSS VDD VDD rstni  sky130_fd_sc_hd__buf_2
XBRATE1 RATE1  VSS VSS VDD VDD rate1i sky130_fd_sc_hd__buf_2
XBRATE0 RATE0  VSS VSS VDD VDD rate0i sky130_fd_sc_hd__buf_2
XBRST   READY  VSS VSS VDD VDD rst    sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Bias and common mode
* -----------------------------------------------------------------------------
XBIAS VDD VSS IREF VREFP VREFN vcm ibres en2 en8 bias

* -----------------------------------------------------------------------------
* Loop filter
* -----------------------------------------------------------------------------
* SUM and AIN are joined here, so a loop-gain bench can break the core alone.
XRES VDD VSS INP INN sump sumn sump sumn outp outn vcm ibres TRIM0 TRIM1 TRIM2
+ en4 en2 rst resonator

* -----------------------------------------------------------------------------
* Quantizer
* -----------------------------------------------------------------------------
XCMP VDD VSS outp outn clki cmpp cmpn strongarm
XLAT VDD VSS cmpn cmpp bit bitb srlatch
XBOUT bitb VSS VSS VDD VDD DOUT sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Feedback DAC
* -----------------------------------------------------------------------------
XDAC VDD VSS bit bitb ck75i READY VREFP VREFN sump sumn dac

* -----------------------------------------------------------------------------
* RC calibration
* -----------------------------------------------------------------------------
* RATE is taken by the logic only while RSTN is low, and the enables move
* only while READY holds the filter in reset.
XREP VDD VSS VREFP VREFN repen charge clkc TRIM0 TRIM1 TRIM2 en4 en2 dec
+ replica
XCAL VDD VSS clki rstni rate1i rate0i dec TRIM2 TRIM1 TRIM0 en4 en2 en8 charge
+ clkc repen READY rctrim_cosim

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
CWCLK  clki  VSS 20f
CWCK75 ck75i VSS 20f
CWBIT  bit   VSS 5f
CWBITB bitb  VSS 5f
CWOUTP outp  VSS 10f
CWOUTN outn  VSS 10f

.ends modulator
