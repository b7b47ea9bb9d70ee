* =============================================================================
* modulator.spice  DIVRESO top level, third-order CT delta-sigma
* =============================================================================
* The calibration logic is a d_cosim model named rctrim_logic, which the
* testbench defines because only a deck can give the path of the compiled RTL.

.subckt modulator VDD VSS INP INN VREFP VREFN IREF CLK CLK75 RSTN DOUT READY
+ TRIM2 TRIM1 TRIM0

* -----------------------------------------------------------------------------
* Clock and control buffers
* -----------------------------------------------------------------------------
xbclk   CLK    VSS VSS VDD VDD clki   sky130_fd_sc_hd__clkbuf_2
xbck75  CLK75  VSS VSS VDD VDD ck75i  sky130_fd_sc_hd__clkbuf_2
xbrstn  RSTN   VSS VSS VDD VDD rstni  sky130_fd_sc_hd__buf_2
xbrst   READY  VSS VSS VDD VDD rst    sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Bias and common mode
* -----------------------------------------------------------------------------
xbias VDD VSS IREF VREFP VREFN vcm ibres bias

* -----------------------------------------------------------------------------
* Loop filter
* -----------------------------------------------------------------------------
* SUM and AIN are joined here, so a loop-gain bench can break the core alone.
xres VDD VSS INP INN sump sumn sump sumn outp outn vcm ibres TRIM0 TRIM1 TRIM2
+ rst resonator

* -----------------------------------------------------------------------------
* Quantizer
* -----------------------------------------------------------------------------
xcmp VDD VSS outp outn clki cmpp cmpn strongarm
xlat VDD VSS cmpn cmpp bit bitb srlatch
xbout bitb VSS VSS VDD VDD DOUT sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Feedback DAC
* -----------------------------------------------------------------------------
xdac VDD VSS bit bitb ck75i READY VREFP VREFN sump sumn dac

* -----------------------------------------------------------------------------
* RC calibration
* -----------------------------------------------------------------------------
xrep VDD VSS VREFP VREFN repen charge clkc TRIM0 TRIM1 TRIM2 dec replica
xcal VDD VSS clki rstni dec TRIM2 TRIM1 TRIM0 charge clkc repen READY
+ rctrim_cosim

* -----------------------------------------------------------------------------
* Wire loads (estimated, remove when drawn)
* -----------------------------------------------------------------------------
cwclk  clki  VSS 20f
cwck75 ck75i VSS 20f
cwbit  bit   VSS 5f
cwbitb bitb  VSS 5f
cwoutp outp  VSS 10f
cwoutn outn  VSS 10f

.ends modulator
