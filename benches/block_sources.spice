* =============================================================================
* block_sources.spice  supplies, references and rate of the block decks
* =============================================================================
* The including deck sets fclk before it includes the sign-off header, whose
* own fclk then takes over at a row of another rate.

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vdd    0.5
csup   vdd    0      100n
vrp    vrp_s  0      {vrefp}
rrp    vrp_s  vrefp  100
vrn    vrn_s  0      {vrefn}
rrn    vrn_s  vrefn  100

* -----------------------------------------------------------------------------
* Rate
* -----------------------------------------------------------------------------
* Logic levels of RATE[1:0] and of the enables that the logic decodes from it.
.param tclk      = {1/fclk}
.param rate1_lvl = {fclk > 6e6 ? vdd : 0}
.param rate0_lvl = {(fclk > 3e6 && fclk < 6e6) ? vdd : 0}
.param en4_lvl   = {fclk < 6e6 ? vdd : 0}
.param en2_lvl   = {fclk < 3e6 ? vdd : 0}
.param en8_lvl   = {fclk > 6e6 ? vdd : 0}
