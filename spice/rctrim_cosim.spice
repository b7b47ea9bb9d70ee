* =============================================================================
* rctrim_cosim.spice  calibration logic in d_cosim with kit buffers
* =============================================================================
* The d_cosim model rctrim_logic is defined by the testbench, because only a
* deck can give the path of the compiled RTL (build/rtl/rctrim.vvp).

.subckt rctrim_cosim VDD VSS CLK RSTN RATE1 RATE0 DEC TRIM2 TRIM1 TRIM0 EN4 EN2
+ EN8 CHARGE CLKC REPEN READY

* -----------------------------------------------------------------------------
* Bridges
* -----------------------------------------------------------------------------
* The input thresholds are equal, because adc_bridge gives X between them and
* Icarus counts 0 to X and X to 1 as two rising edges. The delays are cut to
* 10 ps from the 1 ns default, so CHARGE and CLKC follow the same clock edge
* within a buffer delay.
* The outputs start low and stay low until the first clock edge with RSTN low
* resets the logic. An unknown output is driven low too, the reset level.
.model rctrim_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p
.model rctrim_out dac_bridge out_low=0 out_high={vdd} out_undef=0
+ t_rise=100p t_fall=100p

* In a d_cosim vector the first node drives the most significant bit, and the
* ports follow in the order of the module.
AIN  [CLK RSTN RATE1 RATE0 DEC] [dclk drstn drate1 drate0 ddec] rctrim_in
ALOG [dclk drstn drate1 drate0 ddec]
+    [dt2 dt1 dt0 den4 den2 den8 dcharge dclken drepen dready] rctrim_logic
AOUT [dt2 dt1 dt0 den4 den2 den8 dcharge dclken drepen dready]
+    [t2 t1 t0 en4 en2 en8 charge clken repen ready] rctrim_out

* -----------------------------------------------------------------------------
* Kit buffers and clock gate
* -----------------------------------------------------------------------------
* CLK comes from the clock buffer of the top level, which also serves the
* quantizer.
XDRV VDD VSS CLK t2 t1 t0 en4 en2 en8 charge clken repen ready TRIM2 TRIM1 TRIM0
+ EN4 EN2 EN8 CHARGE CLKC REPEN READY rctrim_drivers

.ends rctrim_cosim

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------
* The L ports take the bridge outputs. A bench without the logic drives them
* from sources and keeps every kit device of the block in the same order.

.subckt rctrim_drivers VDD VSS CLK LT2 LT1 LT0 LEN4 LEN2 LEN8 LCHARGE LCLKEN
+ LREPEN LREADY TRIM2 TRIM1 TRIM0 EN4 EN2 EN8 CHARGE CLKC REPEN READY

* output buffers
XBT2  LT2     VSS VSS VDD VDD TRIM2  sky130_fd_sc_hd__buf_4 $ drives all banks and the replica
XBT1  LT1     VSS VSS VDD VDD TRIM1  sky130_fd_sc_hd__buf_4 $ drives all banks and the replica
XBT0  LT0     VSS VSS VDD VDD TRIM0  sky130_fd_sc_hd__buf_4 $ drives all banks and the replica
XBEN4 LEN4    VSS VSS VDD VDD EN4    sky130_fd_sc_hd__buf_4 $ sub-bank 2 of all banks and the replica
XBEN2 LEN2    VSS VSS VDD VDD EN2    sky130_fd_sc_hd__buf_4 $ sub-banks 3 and 4, and the bias
XBEN8 LEN8    VSS VSS VDD VDD EN8    sky130_fd_sc_hd__buf_2 $ one bias segment
XBCHG LCHARGE VSS VSS VDD VDD CHARGE sky130_fd_sc_hd__buf_2 $ one replica gate
XBCEN LCLKEN  VSS VSS VDD VDD clkenb sky130_fd_sc_hd__buf_2 $ one and2 input
XBREN LREPEN  VSS VSS VDD VDD REPEN  sky130_fd_sc_hd__buf_2 $ replica enable
XBRDY LREADY  VSS VSS VDD VDD READY  sky130_fd_sc_hd__buf_2 $ reset and DAC enable

* comparator clock gate
* clkc_en is registered on the falling edge, so it moves only while CLK is
* low and the gate output cannot produce a runt pulse.
XCLKC CLK clkenb VSS VSS VDD VDD CLKC sky130_fd_sc_hd__and2_1 $ drives one StrongARM clock input

* wire loads (estimated, remove when drawn)
CWCLK   CLK    VSS 10f
CWCLKEN clkenb VSS 3f
CWT2    TRIM2  VSS 50f
CWT1    TRIM1  VSS 50f
CWT0    TRIM0  VSS 50f
CWEN4   EN4    VSS 50f
CWEN2   EN2    VSS 60f
CWEN8   EN8    VSS 10f
CWCHG   CHARGE VSS 5f
CWREN   REPEN  VSS 5f
CWRDY   READY  VSS 20f
CWCLKC  CLKC   VSS 5f

.ends rctrim_drivers
