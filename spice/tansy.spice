* ============================================================================
* tansy.spice   TANSY macro: oscillator core and threshold resistor
* ============================================================================

.subckt tansy vdd vss ibias en trim4 trim3 trim2 trim1 trim0 clk

xcore vdd vss ibias en trim4 trim3 trim2 trim1 trim0 clk vref tansy_core
xrref vref vss tansy_rref

.ends
