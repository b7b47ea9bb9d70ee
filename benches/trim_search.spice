DIVRESO trim search
* =============================================================================
* trim_search.spice  calibration search through the RTL
* =============================================================================
* Runs by hand in a run folder of the trim bench, beside header.spice,
* cells.spice and the compiled logic rctrim.vvp. The bench runs a copy with
* its includes made absolute and fclk set to the rate of the row.

.param fclk = 4e6

.include header.spice
.include cells.spice
.include ../spice/replica.spice
.include ../spice/rctrim_cosim.spice
.include block_sources.spice

.model rctrim_logic d_cosim simulation="ivlng" sim_args=["rctrim.vvp"]

* -----------------------------------------------------------------------------
* Clock, rate and reset release
* -----------------------------------------------------------------------------
* The top level buffers CLK once for the quantizer and the logic. RSTN rises
* on a falling edge, half a clock from any sampling edge, and the search
* ends 54 clocks after the release.
.param trel  = {4.5*tclk}
.param tstop = {trel+57*tclk}
vclk   clk_s   0      pulse(0 {vdd} {tclk-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk   clk_s   clk    50
xbclk  clk     0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2
cwclk  clki    0      20f
vrstn  rstn_s  0      pwl(0 0 {trel-0.5n} 0 {trel+0.5n} {vdd})
rrstn  rstn_s  rstn   50
vrate1 rate1_s 0      {rate1_lvl}
rrate1 rate1_s rate1  1k
vrate0 rate0_s 0      {rate0_lvl}
rrate0 rate0_s rate0  1k

* -----------------------------------------------------------------------------
* Calibration
* -----------------------------------------------------------------------------
xcal vdd 0 clki rstn rate1 rate0 dec trim2 trim1 trim0 en4 en2 en8 charge clkc
+ repen ready rctrim_cosim
xrep vdd 0 vrefp vrefn repen charge clkc trim0 trim1 trim2 en4 en2 dec replica
cready ready 0 20f
xwitness vdd vdd 0 sky130_fd_pr__res_high_po w=0.69 l=199.5

.csparam clock_s = {tclk}
.csparam stop_s  = {tstop}
.csparam read_s  = {tstop-20n}
.csparam half_v  = {vdd/2}

.control
save v(ready) v(trim2) v(trim1) v(trim0) v(en4) v(en2) v(en8)
* A 0.1 ns step keeps the first time point at 10 ps. From 20 ps, 3 of 60
* mismatch runs stopped at the start with a time step too small.
tran 0.1n $&stop_s 0 5n

meas tran tready when v(ready)=$&half_v rise=1
meas tran bit2 find v(trim2) at=$&read_s
meas tran bit1 find v(trim1) at=$&read_s
meas tran bit0 find v(trim0) at=$&read_s
meas tran enable4 find v(en4) at=$&read_s
meas tran enable2 find v(en2) at=$&read_s
meas tran enable8 find v(en8) at=$&read_s
let code = 4 * (bit2 gt half_v) + 2 * (bit1 gt half_v) + (bit0 gt half_v)
let enables = 4 * (enable4 gt half_v) + 2 * (enable2 gt half_v) + (enable8 gt half_v)
echo "search clock $&clock_s enables $&enables"
echo "search code $&code ready $&tready"
let witness = @r.xwitness.rbody[resistance]
echo "witness $&witness"
.endc

.end
