DIVRESO core common-mode step
* =============================================================================
* cmstep.spice  CMFB loop response to an output current step
* =============================================================================

.include spice/opamp.spice
.include spice/cmfb.spice
.include spice/capbank.spice
.include spice/resonator.spice
.include spice/bias.spice
.include spice/strongarm.spice

.param vdd=1.8 vcm=0.9 iref=2u vrefp=1.3 vrefn=0.5 fclk=4e6 istep=1u

* -----------------------------------------------------------------------------
* Supplies, references and bias
* -----------------------------------------------------------------------------
VSUP  SUPPLY  0      {vdd}
RSUP  SUPPLY  VDD    1
CDEC  VDD     0      100p
VREF  CMSRC   0      {vcm}
RCM   CMSRC   VCM    1k
VRP   REFPSRC 0      {vrefp}
RRP   REFPSRC VREFP  100
VRN   REFNSRC 0      {vrefn}
RRN   REFNSRC VREFN  100
IIREF VDD     IREF   {iref}
RIREF VDD     IREF   50meg

* The core's VCM stays on the bench source, so the divider output is left
* on its own node.
XBIAS VDD 0 IREF VREFP VREFN VCMDIV IBRES EN2 EN8 bias

* -----------------------------------------------------------------------------
* Inputs at the common mode, code 3, reset low, enables from the rate
* -----------------------------------------------------------------------------
RINP  CMSRC   INP    1k
RINN  CMSRC   INN    1k
VHI   LOGICHI 0      {vdd}
RT0   LOGICHI T0     1k
RT1   LOGICHI T1     1k
RT2   0       T2     1k
RRST  0       RST    1k
VEN4  EN4SRC  0      {fclk < 6e6 ? vdd : 0}
REN4  EN4SRC  EN4    1k
VEN2  EN2SRC  0      {fclk < 3e6 ? vdd : 0}
REN2  EN2SRC  EN2    1k
VEN8  EN8SRC  0      {fclk > 6e6 ? vdd : 0}
REN8  EN8SRC  EN8    1k

* -----------------------------------------------------------------------------
* Core, closed as in the modulator
* -----------------------------------------------------------------------------
XDUT  VDD 0 INP INN SUMP SUMN SUMP SUMN OUTP OUTN VCM IBRES T0 T1 T2 EN4 EN2 RST
+ resonator

* Comparator load, held in evaluation
RCLK  LOGICHI CLK 1k
XCMP  VDD 0 OUTP OUTN CLK DECP DECN strongarm

* DC loop only, open over the band
LDCP  OUTP SUMP 1meg
LDCN  OUTN SUMN 1meg

* -----------------------------------------------------------------------------
* Common-mode current step into both outputs
* -----------------------------------------------------------------------------
* Each step source has its own 20 MOhm shunt, as a real current source would.
ISTP  0    OUTP pulse(0 {istep} 2u 10n 10n 1 2)
ISTN  0    OUTN pulse(0 {istep} 2u 10n 10n 1 2)
RSHP  OUTP CMSRC 20meg
RSHN  OUTN CMSRC 20meg

* With the 1 MH inductors the first time step is badly conditioned, and the
* default solver stalls there at some corners. KLU pivots through it.
.option klu

.control
set noaskquit
tran 1n 8u 0 2n
let vocm = (v(outp) + v(outn)) / 2
linearize vocm
meas tran vbefore avg vocm from=1.5u to=2u
meas tran vafter avg vocm from=7u to=8u
let shift_mv = 1000 * (vafter - vbefore)

* The network's capacitors keep drawing part of the step for about a
* microsecond, so the output creeps on after the CMFB loop has settled. The
* loop's overshoot is read from its first peak and the trough after it, which
* the slow creep does not hide.
let t = time
let n = length(t)
let k = 0
while t[k] < 2.01u
  let k = k + 1
end
let top = vocm[k]
let bottom = 0
let state = 0
while (k < n) & (t[k] < 4u) & (state < 2)
  let level = vocm[k]
  let tolerance = 0.002 * abs(top - vbefore)
  if state = 0
    if level > top
      let top = level
    end
    if level < top - tolerance
      let bottom = level
      let state = 1
    end
  else
    if level < bottom
      let bottom = level
    end
    if level > bottom + tolerance
      let state = 2
    end
  end
  let k = k + 1
end
if state = 0
  let overshoot_pct = 0
else
  let overshoot_pct = 100 * (top - bottom) / (bottom - vbefore)
end

* A step that lowers the common mode, or moves it by more than 100 mV, means
* the loop is not regulating, and no overshoot is given.
if (shift_mv > 0) & (shift_mv < 100)
  print overshoot_pct
else
  echo "output common mode not regulated, overshoot not judged"
end
print shift_mv
.endc

.end
