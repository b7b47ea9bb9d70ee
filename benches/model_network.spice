DIVRESO model network
* =============================================================================
* model_network.spice  element values of the loop filter at the code
* =============================================================================
* Runs by hand in a run folder of the model bench, beside header.spice and
* cells.spice. The bench runs a copy with its includes made absolute, fclk
* set to the rate of the row and trim_code to the code of the search.

.param fclk      = 4e6
.param trim_code = 3

.include header.spice
.include cells.spice
.include block_sources.spice
.include core_inputs.spice

* -----------------------------------------------------------------------------
* Network with every port held
* -----------------------------------------------------------------------------
* Every port of the network is held by a source, the op-amp input too, so
* the op-amp's own output current goes into the output sources and the
* network is seen alone. Three differential drives, one port at a time.
vinp   inp    0      dc {(vrefp+vrefn)/2} ac 0
vinn   inn    0      dc {(vrefp+vrefn)/2} ac 0
vsump  sump   0      dc {(vrefp+vrefn)/2} ac 0
vsumn  sumn   0      dc {(vrefp+vrefn)/2} ac 0
voutp  outp   0      dc {(vrefp+vrefn)/2} ac 0
voutn  outn   0      dc {(vrefp+vrefn)/2} ac 0
vainp  ainp   0      dc {(vrefp+vrefn)/2}
vainn  ainn   0      dc {(vrefp+vrefn)/2}
xres vdd 0 inp inn sump sumn ainp ainn outp outn vcm ibres t0 t1 t2 e4 e2 rst
+ resonator

* sweep from 4 kHz to 100 kHz at 4 MHz, scaled with the clock
.csparam ac_start = {4e3*fclk/4e6}
.csparam ac_stop  = {100e3*fclk/4e6}

.control
set wr_singlescale
set wr_vecnames
save v(xres.vxp) v(xres.vxn) v(xres.vyp) v(xres.vyn) i(vinp) i(vinn) i(vsump) i(vsumn)

* input drive
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac dec 40 $&ac_start $&ac_stop
let x = (v(xres.vxp) - v(xres.vxn)) / 2
let y = (v(xres.vyp) - v(xres.vyn)) / 2
let i_in = (i(vinn) - i(vinp)) / 2
let i_sum = (i(vsumn) - i(vsump)) / 2
wrdata network_in.dat x y i_in i_sum
alter vinp acmag = 0
alter vinn acmag = 0

* summing-node drive
alter vsump acmag = 0.5
alter vsumn acmag = 0.5
alter vsumn acphase = 180
ac dec 40 $&ac_start $&ac_stop
let x = (v(xres.vxp) - v(xres.vxn)) / 2
let y = (v(xres.vyp) - v(xres.vyn)) / 2
let i_in = (i(vinn) - i(vinp)) / 2
let i_sum = (i(vsumn) - i(vsump)) / 2
wrdata network_sum.dat x y i_in i_sum
alter vsump acmag = 0
alter vsumn acmag = 0

* output drive
alter voutp acmag = 0.5
alter voutn acmag = 0.5
alter voutn acphase = 180
ac dec 40 $&ac_start $&ac_stop
let x = (v(xres.vxp) - v(xres.vxn)) / 2
let y = (v(xres.vyp) - v(xres.vyn)) / 2
let i_in = (i(vinn) - i(vinp)) / 2
let i_sum = (i(vsumn) - i(vsump)) / 2
wrdata network_out.dat x y i_in i_sum
alter voutp acmag = 0
alter voutn acmag = 0
.endc

.end
