DIVRESO model DAC
* =============================================================================
* model_dac.spice  return-to-zero pulse into the summing nodes
* =============================================================================
* Runs by hand in a run folder of the model bench, beside header.spice and
* cells.spice. The bench runs a copy with its includes made absolute and fclk
* set to the rate of the row.

.param fclk       = 4e6
.param dac_first  = 2
.param dac_clocks = 4

.include header.spice
.include cells.spice
.include block_sources.spice

* -----------------------------------------------------------------------------
* Pulse clock and bit
* -----------------------------------------------------------------------------
* CLK75 is high from 12.5 % to 87.5 % of the period. The bit is high for the
* first dac_first + dac_clocks clocks and low for dac_clocks after them.
.param switch_at = {(dac_first+dac_clocks)*tclk}
vck75  ck75_s 0      pulse(0 {vdd} {tclk/8-0.5n} 1n 1n {0.75*tclk-1n} {tclk})
rck75  ck75_s ck75   50
xbck75 ck75   0 0 vdd vdd ck75i sky130_fd_sc_hd__clkbuf_2
cwck75 ck75i  0      20f
vbit   bit_s  0      pwl(0 {vdd} {switch_at+2n} {vdd} {switch_at+3n} 0)
rbit   bit_s  bit    100
xinv   bit    0 0 vdd vdd bitb sky130_fd_sc_hd__inv_1
ven    en     0      {vdd}

* -----------------------------------------------------------------------------
* DAC into held summing nodes
* -----------------------------------------------------------------------------
* The summing nodes are held at the common mode, as the op-amp holds them in
* conversion, and the current into them is the DAC's, read as the current
* that their sources sink.
vsump  sump   0      {(vrefp+vrefn)/2}
vsumn  sumn   0      {(vrefp+vrefn)/2}
xdac vdd 0 bit bitb ck75i en vrefp vrefn sump sumn dac

* one clock more, so the tail of the last pulse is seen past its clock edge
.csparam stop_s = {(dac_first+2*dac_clocks+1)*tclk}

.control
set wr_singlescale
set wr_vecnames
save i(vsump) i(vsumn)
tran 0.1n $&stop_s 0 0.5n
let idac = (i(vsump) - i(vsumn)) / 2
wrdata dac.dat idac
.endc

.end
