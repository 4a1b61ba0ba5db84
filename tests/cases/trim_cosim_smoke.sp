TANSY trim controller d_cosim smoke test
* =============================================================================
* trim_cosim_smoke.sp : trim search with a fixed oscillator clock
* =============================================================================

.param vdd   = 1.2
.param fosc  = 2.1meg
.param ftclk = 1meg
.param edge  = 2n

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

vosc  osc_a  0 pulse(0 {vdd} 0    {edge} {edge} {0.5/fosc-edge}  {1/fosc})
vtclk tclk_a 0 pulse(0 {vdd} 0    {edge} {edge} {0.5/ftclk-edge} {1/ftclk})
vrst  rst_a  0 pulse(0 {vdd} 2.3u {edge} {edge} 1                2)
vtest test_a 0 dc {vdd}

* -----------------------------------------------------------------------------
* Controller
* -----------------------------------------------------------------------------

* Instance vectors are listed MSB first:
*   in  = {fuse_in[4:0], test_mode, rst_n, tclk, clk_osc}
*   out = {no_clock, done, fuse_out[4:0], trim[4:0]}
aadc [0 0 0 0 0 test_a rst_a tclk_a osc_a]
+    [fuse4 fuse3 fuse2 fuse1 fuse0 test_mode rst_n tclk clk_osc] to_digital

atrim [fuse4 fuse3 fuse2 fuse1 fuse0 test_mode rst_n tclk clk_osc]
+     [no_clock done out4 out3 out2 out1 out0 trim4 trim3 trim2 trim1 trim0] trim_cosim

adac [no_clock done trim4 trim3 trim2 trim1 trim0]
+    [no_clock_a done_a trim4_a trim3_a trim2_a trim1_a trim0_a] to_analog

.model to_digital adc_bridge(in_low=0.6 in_high=0.6)
.model to_analog  dac_bridge(out_low=0 out_high=1.2)
.model trim_cosim d_cosim(simulation="build/cosim/tansy_trim_cosim.so")

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

* The deck runs from the project root. A run with another oscillator clock
* passes it on the command line (ngspice -b -D fosc=1.9meg).
.control
set num_threads=1
if $?fosc
  alterparam fosc = $fosc
  reset
end

tran 20n 260u

meas tran done_t when v(done_a)=0.6 rise=1
let last     = length(time) - 1
let trim_bit = v(trim4_a)[last] gt 0.6
let code     = 16 * trim_bit
let trim_bit = v(trim3_a)[last] gt 0.6
let code     = code + 8 * trim_bit
let trim_bit = v(trim2_a)[last] gt 0.6
let code     = code + 4 * trim_bit
let trim_bit = v(trim1_a)[last] gt 0.6
let code     = code + 2 * trim_bit
let trim_bit = v(trim0_a)[last] gt 0.6
let code     = code + trim_bit
let stopped  = v(no_clock_a)[last] gt 0.6
let done_us  = done_t * 1e6
echo "code = $&code"
echo "no_clock = $&stopped"
echo "done_us = $&done_us"
.endc

.end
