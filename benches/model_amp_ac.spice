DIVRESO model op-amp AC
* =============================================================================
* model_amp_ac.spice  op-amp gain in its network load
* =============================================================================
* Runs by hand in a run folder of the model bench, beside header.spice and
* cells.spice. The bench runs a copy with its includes made absolute, fclk
* set to the rate of the row and trim_code to the code of the search.

.param fclk      = 4e6
.param trim_code = 3
.param load      = 20f
.param ldc       = 1meg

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
* Drive
* -----------------------------------------------------------------------------
* The op-amp input is driven through large capacitors and the ldc inductors
* close its DC loop, so the gain is read as a ratio of node voltages. The
* bench takes the inductor current out of the input admittance.
vacp   acp    0      dc 0 ac 0.5
vacn   acn    0      dc 0 ac 0.5 180
cacp   acp    ainp   1
cacn   acn    ainn   1
ldcp   outp   ainp   {ldc}
ldcn   outn   ainn   {ldc}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ainp) v(ainn) i(vacp) i(vacn)
ac dec 20 10 1g
let vin = v(ainp) - v(ainn)
let vout = v(outp) - v(outn)
let iin = (i(vacn) - i(vacp)) / 2
wrdata amp_ac.dat vin vout iin
.endc

.end
