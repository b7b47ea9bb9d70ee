DIVRESO model noise
* =============================================================================
* model_noise.spice  input-referred noise of the filter with the DAC in its gap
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
* Input and DAC in its gap
* -----------------------------------------------------------------------------
vsig   sig    0      dc 0 ac 1
esp    srcp   vcm    sig 0  0.5
esn    srcn   vcm    sig 0 -0.5
rinp   srcp   inp    1k noisy=0
rinn   srcn   inn    1k noisy=0
vhi    hi     0      {vdd}
ren    hi     en     1k noisy=0
rc75   0      ck75   1k noisy=0
rd     hi     d      1k noisy=0
rdb    0      db     1k noisy=0

* -----------------------------------------------------------------------------
* Core and DAC
* -----------------------------------------------------------------------------
xres vdd 0 inp inn sump sumn sump sumn outp outn vcm ibres t0 t1 t2 e4 e2 rst
+ resonator
xdac vdd 0 d db ck75 en vrefp vrefn sump sumn dac
ldcp   outp   sump   1meg
ldcn   outn   sumn   1meg
clp    outp   0      20f
cln    outn   0      20f

* the band of the rate, fclk/80
.csparam band_hz = {fclk/80}

.control
op
noise v(outp, outn) vsig dec 50 20 $&band_hz 1
setplot noise2
echo "noise_total $&inoise_total"
.endc

.end
