* =============================================================================
* core_inputs.spice  bias, code and enables of the resonator core
* =============================================================================
* The including deck sets trim_code, and block_sources.spice the levels of
* the rate.

* -----------------------------------------------------------------------------
* Bias of the rate
* -----------------------------------------------------------------------------
iiref  vdd    iref   {iref}
riref  vdd    iref   50meg
xbias vdd 0 iref vrefp vrefn vcm ibres e2 e8 bias

* -----------------------------------------------------------------------------
* Code, enables and filter reset
* -----------------------------------------------------------------------------
vt0    t0_s   0      {vdd*(trim_code-2*floor(trim_code/2))}
rt0    t0_s   t0     1k
vt1    t1_s   0      {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rt1    t1_s   t1     1k
vt2    t2_s   0      {vdd*floor(trim_code/4)}
rt2    t2_s   t2     1k
ve4    e4_s   0      {en4_lvl}
re4    e4_s   e4     1k
ve2    e2_s   0      {en2_lvl}
re2    e2_s   e2     1k
ve8    e8_s   0      {en8_lvl}
re8    e8_s   e8     1k
rrst   0      rst    1k
