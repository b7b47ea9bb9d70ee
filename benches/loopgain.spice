DIVRESO core loop gain by double injection
* =============================================================================
* loopgain.spice  op-amp loop gain inside the resonator network
* =============================================================================

.include spice/opamp.spice
.include spice/cmfb.spice
.include spice/capbank.spice
.include spice/resonator.spice
.include spice/bias.spice
.include spice/strongarm.spice

.param vdd=1.8 vcm=0.9 iref=2u vrefp=1.3 vrefn=0.5 fclk=4e6
.csparam fclk_hz = {fclk}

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
* Core
* -----------------------------------------------------------------------------
* The core has a supply branch of its own, so the operating point gives the
* current of the op-amp and CMFB alone.
VCORE VDD     VDDCORE 0
XDUT  VDDCORE 0 INP INN SUMP SUMN AINP AINN OUTP OUTN VCM IBRES T0 T1 T2 EN4 EN2
+ RST resonator

* Comparator as the load, held in evaluation, where its input pair conducts
* and loads the outputs most
RCLK  LOGICHI CLK 1k
XCMP  VDD 0 OUTP OUTN CLK DECP DECN strongarm

* The 1 MH inductors close the DC loop only, so an offset cannot rail the
* op-amp in the operating point. They are open over the band.
LDCP  OUTP SUMP 1meg
LDCN  OUTN SUMN 1meg

* -----------------------------------------------------------------------------
* Injection at the joined summing node and op-amp input
* -----------------------------------------------------------------------------
VINP  AINP SUMP dc 0 ac 0.5
VINN  SUMN AINN dc 0 ac 0.5
IINP  0    AINP dc 0 ac 0
IINN  AINN 0    dc 0 ac 0

.control
set noaskquit
op
let i_core_ua = 1e6 * i(vcore)
print i_core_ua

* voltage injection
ac dec 40 10 1g
let tv = -(v(sump) - v(sumn)) / (v(ainp) - v(ainn))

* first-stage gain at 1 kHz, positive while the cross-coupled load stays
* below its diode; a latched stage turns its sign
let stage1 = -real((v(xdut.xamp.x1p) - v(xdut.xamp.x1n)) / (v(ainp) - v(ainn)))
meas ac stage1_gain find stage1 at=1e3

* current injection
alter vinp acmag = 0
alter vinn acmag = 0
alter iinp acmag = 0.5
alter iinn acmag = 0.5
ac dec 40 10 1g
* VINN points from SUMN to AINN, so its current enters the network negated
let isum = i(vinp) + i(vinn)
let iamp = 1 - isum
let ti = isum / iamp

let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180 / pi * cph(t)
let f = real(frequency)

* 0 dB crossings, interpolated on the log grid
let n = length(f)
let k = 1
let count = 0
let last_falling = -1
let fx = vector(40)
let px = vector(40)
while k < n
  let g0 = gain_db[k - 1]
  let g1 = gain_db[k]
  if (g0 >= 0 & g1 < 0) | (g0 < 0 & g1 >= 0)
    let a = g0 / (g0 - g1)
    let fk = f[k - 1] * (f[k] / f[k - 1]) ^ a
    let pk = phase_deg[k - 1] + a * (phase_deg[k] - phase_deg[k - 1])
    if count < 40
      let fx[count] = fk
      let px[count] = pk
      if (g1 < g0) & (fk > 1e6)
        let last_falling = count
      end
      let count = count + 1
    end
  end
  let k = k + 1
end

* phase folded into (-180, 180]
let j = 0
while j < count
  let p = px[j]
  while p > 180
    let p = p - 360
  end
  while p <= -180
    let p = p + 360
  end
  let px[j] = p
  let j = j + 1
end

if last_falling >= 0
  let ugbw_mhz = fx[last_falling] / 1e6
  let pm_deg = 180 + px[last_falling]
  if pm_deg > 180
    let pm_deg = pm_deg - 360
  end
  let ugbw_per_clock = fx[last_falling] / fclk_hz
  print ugbw_mhz ugbw_per_clock pm_deg
else
  echo "no falling crossing above 1 MHz"
end

let j = 0
while j < count
  if j < last_falling | last_falling < 0
    let m = j + 1
    let value = px[j]
    let freq = fx[j] / 1e3
    echo phase_x{$&m}_deg = $&value
    echo freq_x{$&m}_khz = $&freq
  end
  let j = j + 1
end
.endc

.end
