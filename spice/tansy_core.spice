* ============================================================================
* tansy_core.spice   Oscillator core: DAC, comparators, ramp, latch
* ============================================================================

.subckt tansy_core vdd vss ibias en trim4 trim3 trim2 trim1 trim0 clk vref

* bias, trim DAC and steering
xdac  vdd vss ibias en trim4 trim3 trim2 trim1 trim0 phi1_n phi2_n vref vbp
+     ramp1 ramp2 tansy_dac

* comparators
xcmp1 vdd vss ramp1 vref vbp en set_n   tansy_comp
xcmp2 vdd vss ramp2 vref vbp en reset_n tansy_comp

* timing capacitors
xramp vss ramp1 ramp2 rst1 rst2 tansy_ramp

* latch and clock buffer
xlat  vdd vss en vbp set_n reset_n clk phi1_n phi2_n rst1 rst2 tansy_latch

.ends
