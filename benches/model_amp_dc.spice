DIVRESO model op-amp DC
* =============================================================================
* model_amp_dc.spice  op-amp transfer across the output swing
* =============================================================================
* Runs by hand in a run folder of the model bench, beside header.spice and
* cells.spice. The bench runs a copy with its includes made absolute, fclk
* set to the rate of the row, trim_code to the code of the search and
* sweep_v to 1.5 times the swing over the closed-loop gain.

.param fclk      = 4e6
.param trim_code = 3
.param load      = 20f
.param sweep_v   = 9m

.include header.spice
.include cells.spice
.include block_sources.spice
.include core_inputs.spice

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
* The summing nodes are held as the loop holds them in conversion, so the
* output sees the load it drives there.
rinp   vcm    inp    1k
rinn   vcm    inn    1k
vsump  sump   0      dc {(vrefp+vrefn)/2}
vsumn  sumn   0      dc {(vrefp+vrefn)/2}
xres vdd 0 inp inn sump sumn ainp ainn outp outn vcm ibres t0 t1 t2 e4 e2 rst
+ resonator
clp    outp   0      {load}
cln    outn   0      {load}

* -----------------------------------------------------------------------------
* Closed loop at DC
* -----------------------------------------------------------------------------
* 100 MOhm against 1 MOhm, so the output sweeps the swing while the input
* difference is read where the op-amp sees it.
vsw    sw     0      dc 0
esp    srcp   vcm    sw  0  0.5
esn    srcn   vcm    sw  0 -0.5
rgp    srcp   ainp   1meg
rgn    srcn   ainn   1meg
rfp    outp   ainp   100meg
rfn    outn   ainn   100meg

.csparam sweep_from = {-sweep_v}
.csparam sweep_to   = {sweep_v}
.csparam sweep_step = {sweep_v/30}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ainp) v(ainn)
dc vsw $&sweep_from $&sweep_to $&sweep_step
let vin = v(ainp) - v(ainn)
let vout = v(outp) - v(outn)
wrdata amp_dc.dat vin vout
.endc

.end
