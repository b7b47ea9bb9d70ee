DIVRESO whole-circuit conversion from reset release
* =============================================================================
* modulator.spice  whole modulator, calibration then the conversion record
* =============================================================================

.include spice/resonator.spice
.include spice/replica.spice
.include spice/rctrim_cosim.spice
.include spice/modulator.spice

.param fclk  = 4e6
.param nrec  = 2000
.param tclk  = {1/fclk}
.param fin   = {20e3*fclk/4e6}
.param ain   = {0.5*10**(-3/20)/2}
.param trel  = {4*tclk}

* 4 clocks in reset, 120 to calibrate and settle, the record and one spare
.param tstop = {nrec*tclk + 121*tclk + trel}
.csparam tstop = {tstop}
.csparam tmax  = {tclk/10}

* RATE from the clock: 00 at 2 MHz, 01 at 4 MHz, 10 at 8 MHz
.param rate1 = {fclk > 6e6 ? vdd : 0}
.param rate0 = {fclk > 3e6 && fclk < 6e6 ? vdd : 0}

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
* Each source sits behind its own impedance. A 0 V source at every pin
* gives the current into the IP, positive inward.
VSUP   vsup   0 {vdd}
RSUP   vsup   vdd_s 0.5
CSUP   vdd_s  0 100n
VVDD   vdd_s  vdd_pin 0

VRP    vrp_s  0 {vrefp}
RRP    vrp_s  vrp_r 100
VIVRP  vrp_r  vrefp_pin 0

VRN    vrn_s  0 {vrefn}
RRN    vrn_s  vrn_r 100
VIVRN  vrn_r  vrefn_pin 0

IIREF  vdd_s  iref_s {iref}
RIREFO iref_s 0 100meg
VIIREF iref_s iref_pin 0

* -----------------------------------------------------------------------------
* Clocks and reset
* -----------------------------------------------------------------------------
* 1 ns edges, 50% points on k*tclk for CLK and at 12.5% and 87.5% of the
* period for CLK75. The breakpoints of the edges keep the time step short
* while the StrongARM regenerates. With 2 ns edges the step inside the
* edge grew to about 0.8 ns and spanned the decision, so the filter swing
* nearly doubled.
VCLK   clk_s  0 pulse(0 {vdd} {-0.5n+tclk} 1n 1n {tclk/2-1n} {tclk})
RCLK   clk_s  clk 50
VCK75  ck75_s 0 pulse(0 {vdd} {tclk/8-0.5n} 1n 1n {0.75*tclk-1n} {tclk})
RCK75  ck75_s ck75 50
VRSTN  rstn_s 0 pwl(0 0 {trel-0.5n} 0 {trel+0.5n} {vdd})
RRSTN  rstn_s rstn 50
VRATE1 rate1_s 0 {rate1}
RRATE1 rate1_s rate1 50
VRATE0 rate0_s 0 {rate0}
RRATE0 rate0_s rate0 50

* -----------------------------------------------------------------------------
* Input tone, -3 dBFS differential around VCM, 20 kHz at 4 MHz
* -----------------------------------------------------------------------------
VINP   inp_s  0 sin(0.9 {ain} {fin})
RINP   inp_s  inp 1k
VINN   inn_s  0 sin(0.9 {-ain} {fin})
RINN   inn_s  inn 1k

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
XMOD vdd_pin 0 inp inn vrefp_pin vrefn_pin iref_pin clk ck75 rstn rate1 rate0
+ dout ready trim2 trim1 trim0 modulator
CDOUT  dout  0 10f
CREADY ready 0 10f

.model rctrim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rctrim.vvp"]

* The extracted core has about 3,000 equations, where KLU factors faster
* than the default solver, and most devices sit still between the edges,
* so their evaluation is bypassed while their voltages hold.
.options klu bypass=1

.control
* ngspice cuts trtol to 1 for any XSPICE instance. It is set to 14, twice
* the usual 7, because at 7 about one time point in six was rejected on its
* truncation error while the figures agree at both settings.
set xtrtol=14
save v(rstn) v(ready) v(clk) v(dout) v(xmod.outp) v(xmod.outn) v(inp) v(inn)
+ v(vdd_pin) i(vvdd) v(vrefp_pin) i(vivrp) v(vrefn_pin) i(vivrn) v(iref_pin) i(viiref)
* Between the clock edges the filter only integrates, so the step may grow
* to a tenth of the period there (25 ns at 4 MHz). The PULSE breakpoints
* keep the steps short at the edges.
tran 5n $&tstop 0 $&tmax
let rstn      = v(rstn)
let ready     = v(ready)
let clk       = v(clk)
let dout      = v(dout)
let outp      = v(xmod.outp)
let outn      = v(xmod.outn)
let inp       = v(inp)
let inn       = v(inn)
let vdd_pin   = v(vdd_pin)
let i_vdd     = i(vvdd)
let vrefp_pin = v(vrefp_pin)
let i_vrefp   = i(vivrp)
let vrefn_pin = v(vrefn_pin)
let i_vrefn   = i(vivrn)
let iref_pin  = v(iref_pin)
let i_iref    = i(viiref)
* The post script takes t_valid from RSTN rising to the later of the last
* exit of OUTP-OUTN from +/-0.6 V and the centre of the first 40-clock window
* from which the bit density stays within 0.1 of the input, scaled to the
* DAC level of 0.75 (VREFP-VREFN).
set wr_singlescale
set wr_vecnames
wrdata modulator.dat rstn ready clk dout outp outn inp inn vdd_pin i_vdd vrefp_pin i_vrefp vrefn_pin i_vrefn iref_pin i_iref
.endc

.end
