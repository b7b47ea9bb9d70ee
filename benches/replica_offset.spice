DIVRESO replica comparator offset
* =============================================================================
* replica_offset.spice  replica StrongARM input offset by a slow ramp
* =============================================================================

.include spice/strongarm_replica.spice
.include spice/srlatch.spice

.param vdd=1.8 vmid=0.9 ramp_start=-5m ramp_end=5m

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
VSUP  SUPPLY 0    {vdd}
RSUP  SUPPLY VDD  0.5
CDEC  VDD    0    100n

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* The threshold side sits at the midpoint and the replica side ramps through
* it by 0.4 mV a microsecond, 0.1 mV a clock. Both inputs carry the 4.4 pF of
* a replica bank, so the kickback is common mode as in the replica.
VTH   THS    0    {vmid}
RTH   THS    VTH  1k
CTH   VTH    0    4.4p
VRC   RCS    0    pwl(0 {vmid+ramp_start} 1u {vmid+ramp_start} 26u {vmid+ramp_end})
RRC   RCS    VC   1k
CRC   VC     0    4.4p

* -----------------------------------------------------------------------------
* Clock
* -----------------------------------------------------------------------------
VCLK  CLKS   0    pulse(0 {vdd} 1.1u 1n 1n 124n 250n)
RCLK  CLKS   CLKC 50

* -----------------------------------------------------------------------------
* Comparator and latch, as in the replica
* -----------------------------------------------------------------------------
XCMP  VDD 0 VC VTH CLKC CMPP CMPN strongarm_replica
XLAT  VDD 0 CMPN CMPP DEC DECB srlatch

* The default relative tolerance leaves about 1 mV of numerical error on a
* 0.9 V node, which made the decisions toggle at random along the ramp, so the
* tolerance is tightened for this deck.
.option reltol=1e-5 vntol=1e-8

.control
set noaskquit
save v(dec) v(rcs) v(ths) v(vdd)
tran 1n 27u 0 2n

* The inputs are read at their sources, because the kickback moves both nodes
* at the decision. The decision comes in the clock after the input crossed
* the offset, so half a clock of ramp is taken off.
let decision = v(dec) - v(vdd) / 2
meas tran tdec when decision=0 rise=1 from=3u
meas tran vside find v(rcs) at=tdec
meas tran vref find v(ths) at=tdec
let offset = (vside - vref - 0.05m) * 1000

* A decision that does not follow a rising clock edge is no decision, so the
* figure is left out and the run fails.
let lag = tdec - 1.1u
let phase = lag - 250n * floor(lag / 250n)
if phase < 60n
  echo "offset_mv = $&offset"
else
  echo "replica offset bench: DEC rose $&phase s after a clock edge"
end
.endc

.end
