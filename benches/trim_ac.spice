DIVRESO trim resonator AC
* =============================================================================
* trim_ac.spice  resonator core AC at the searched code and at the reset code
* =============================================================================
* Runs by hand in a run folder of the trim bench, beside header.spice and
* cells.spice. The bench runs a copy with its includes made absolute, fclk
* set to the rate of the row and trim_code to the code of the search.

.param fclk       = 4e6
.param trim_code  = 3
.param reset_code = 3

.include header.spice
.include cells.spice
.include ../spice/replica.spice
.include ../spice/rctrim_cosim.spice
.include block_sources.spice

* -----------------------------------------------------------------------------
* Calibration devices at rest
* -----------------------------------------------------------------------------
* The same kit devices as the search session, in its order up to the witness
* resistor, so both draw the same mismatch. The clock and every logic output
* are held low.
rclk   0      clk    50
xbclk  clk    0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2
cwclk  clki   0      20f
xdrv vdd 0 clki 0 0 0 0 0 0 0 0 0 0 trim2 trim1 trim0 en4 en2 en8 charge clkc
+ repen ready rctrim_drivers
xrep vdd 0 vrefp vrefn repen charge clkc trim0 trim1 trim2 en4 en2 dec replica
cready ready 0 20f
xwitness vdd vdd 0 sky130_fd_pr__res_high_po w=0.69 l=199.5

.include core_inputs.spice

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
rinp   vcm    inp    1k
rinn   vcm    inn    1k
xres vdd 0 inp inn sump sumn sump sumn outp outn vcm ibres t0 t1 t2 e4 e2 rst
+ resonator
clp    outp   0      20f
cln    outn   0      20f

* The 1 MH inductors close the DC loop only, so a mismatch offset cannot rail
* the op-amp in the operating point. They are open over the band.
ldcp   outp   sump   1meg
ldcn   outn   sumn   1meg

* differential test current, as the DAC injects it
iacp   0      sump   dc 0 ac 0.5
iacn   sumn   0      dc 0 ac 0.5

* sweep from 2 kHz to 500 kHz at 4 MHz, scaled with the clock
.csparam ac_start = {2e3*fclk/4e6}
.csparam ac_stop  = {500e3*fclk/4e6}
.csparam reset0   = {vdd*(reset_code-2*floor(reset_code/2))}
.csparam reset1   = {vdd*(floor(reset_code/2)-2*floor(reset_code/4))}
.csparam reset2   = {vdd*floor(reset_code/4)}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* searched code
ac dec 60 $&ac_start $&ac_stop
let vout = v(outp) - v(outn)
wrdata ac_trimmed.dat vout

* reset code
alter vt2 dc = $&reset2
alter vt1 dc = $&reset1
alter vt0 dc = $&reset0
ac dec 60 $&ac_start $&ac_stop
let vout = v(outp) - v(outn)
wrdata ac_reset.dat vout

let witness = @r.xwitness.rbody[resistance]
echo "witness $&witness"
.endc

.end
