DIVRESO core input-referred noise with the DAC in its gap
* =============================================================================
* noise.spice  in-band input-referred noise of the loop filter
* =============================================================================

.include spice/opamp.spice
.include spice/cmfb.spice
.include spice/capbank.spice
.include spice/resonator.spice
.include spice/bias.spice
.include spice/dac.spice

.param vdd=1.8 vcm=0.9 iref=2u vrefp=1.3 vrefn=0.5 fclk=4e6
.csparam fclk_hz = {fclk}

* -----------------------------------------------------------------------------
* Supplies, references and bias
* -----------------------------------------------------------------------------
* Bench resistors carry noisy=0 so that only the IP is counted.
VSUP  SUPPLY  0      {vdd}
RSUP  SUPPLY  VDD    1 noisy=0
CDEC  VDD     0      100p
VREF  CMSRC   0      {vcm}
RCM   CMSRC   VCM    1k noisy=0
VRP   REFPSRC 0      {vrefp}
RRP   REFPSRC VREFP  100 noisy=0
VRN   REFNSRC 0      {vrefn}
RRN   REFNSRC VREFN  100 noisy=0
IIREF VDD     IREF   {iref}
RIREF VDD     IREF   50meg noisy=0

* The core's VCM stays on the bench source, so the divider output is left
* on its own node.
XBIAS VDD 0 IREF VREFP VREFN VCMDIV IBRES EN2 EN8 bias

* -----------------------------------------------------------------------------
* Differential input source
* -----------------------------------------------------------------------------
VSIG  SIG     0      dc 0 ac 1
ESP   SRCP    CMSRC  SIG 0  0.5
ESN   SRCN    CMSRC  SIG 0 -0.5
RINP  SRCP    INP    1k noisy=0
RINN  SRCN    INN    1k noisy=0

* -----------------------------------------------------------------------------
* Logic levels: code 3, reset low, DAC enabled, CLK75 low (gap), rate
* -----------------------------------------------------------------------------
VHI   LOGICHI 0      {vdd}
RT0   LOGICHI T0     1k noisy=0
RT1   LOGICHI T1     1k noisy=0
RT2   0       T2     1k noisy=0
RRST  0       RST    1k noisy=0
VEN4  EN4SRC  0      {fclk < 6e6 ? vdd : 0}
REN4  EN4SRC  EN4    1k noisy=0
VEN2  EN2SRC  0      {fclk < 3e6 ? vdd : 0}
REN2  EN2SRC  EN2    1k noisy=0
VEN8  EN8SRC  0      {fclk > 6e6 ? vdd : 0}
REN8  EN8SRC  EN8    1k noisy=0
REN   LOGICHI EN     1k noisy=0
RC75  0       CLK75  1k noisy=0
RD    LOGICHI D      1k noisy=0
RDB   0       DB     1k noisy=0

* -----------------------------------------------------------------------------
* Core and DAC
* -----------------------------------------------------------------------------
XDUT  VDD 0 INP INN SUMP SUMN SUMP SUMN OUTP OUTN VCM IBRES T0 T1 T2 EN4 EN2 RST
+ resonator
XDAC  VDD 0 D DB CLK75 EN VREFP VREFN SUMP SUMN dac
LDCP  OUTP SUMP 1meg
LDCN  OUTN SUMN 1meg
CLP   OUTP 0 20f
CLN   OUTN 0 20f

.control
set noaskquit
op

* The band is fclk/80 at every rate. The figure scaled by the root of
* 50 kHz over the band compares the rates on the 4 MHz limit.
let band = fclk_hz / 80
noise v(outp, outn) vsig dec 50 20 $&band 1

* After the analysis the totals plot is current, and the spectra are in noise1
let vn_in_uv = inoise_total * 1e6
let vn_norm_uv = vn_in_uv * sqrt(50e3 / (fclk_hz / 80))
setplot noise1

* Input-referred power of each group, on the same frequency grid
let f = frequency
let n = length(f)
let df = f * 0
let df[0] = (f[1] - f[0]) / 2
let df[n - 1] = (f[n - 1] - f[n - 2]) / 2
let k = 1
while k < n - 1
  let df[k] = (f[k + 1] - f[k - 1]) / 2
  let k = k + 1
end
let gain2 = (onoise_spectrum / inoise_spectrum) ^ 2
let weight = df / gain2
let p_total = mean(inoise_spectrum ^ 2 * df) * n

let s_dac = f * 0
foreach side p n
  foreach unit 1 2 3 4 5 6
    let s_dac = s_dac + onoise_r.xdac.xr{$side}{$unit}.rbody ^ 2 + onoise_r.xdac.xr{$side}{$unit}.rhead ^ 2
  end
end
let share_rdac_pct = 100 * mean(s_dac * weight) * n / p_total
* The extracted core has renumbered devices, so its resistors and op-amp are
* counted together as what the DAC leaves.
let share_core_pct = 100 - share_rdac_pct
* A model that dropped the poly noise would read low, so the total is
* withheld unless the DAC resistors, of the same poly as the core's, show
* about their thermal share.
print share_rdac_pct share_core_pct
let rdac_share = share_rdac_pct
setplot noise2
if noise1.rdac_share > 5
  print vn_in_uv vn_norm_uv
else
  echo "the DAC resistors make almost no noise, total not judged"
end
.endc

.end
