TANSY trim controller d_cosim fuse path check
* =============================================================================
* trim_cosim_fuse.sp : fuse_in reaches trim outside test mode
* =============================================================================

.param vdd   = 1.2
.param ftclk = 1meg
.param edge  = 2n

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* fuse_in = 10110 with test_mode low, so every vector bit is told apart
vosc  osc_a  0 pulse(0 {vdd} 0    {edge} {edge} {0.25u-edge}     0.5u)
vtclk tclk_a 0 pulse(0 {vdd} 0    {edge} {edge} {0.5/ftclk-edge} {1/ftclk})
vrst  rst_a  0 pulse(0 {vdd} 2.3u {edge} {edge} 1                2)
vhigh high_a 0 dc {vdd}

* -----------------------------------------------------------------------------
* Controller
* -----------------------------------------------------------------------------

aadc [high_a 0 high_a high_a 0 0 rst_a tclk_a osc_a]
+    [fuse4 fuse3 fuse2 fuse1 fuse0 test_mode rst_n tclk clk_osc] to_digital

atrim [fuse4 fuse3 fuse2 fuse1 fuse0 test_mode rst_n tclk clk_osc]
+     [no_clock done out4 out3 out2 out1 out0 trim4 trim3 trim2 trim1 trim0] trim_cosim

adac [no_clock done out4 out3 out2 out1 out0 trim4 trim3 trim2 trim1 trim0]
+    [no_clock_a done_a out4_a out3_a out2_a out1_a out0_a
+     trim4_a trim3_a trim2_a trim1_a trim0_a] to_analog

.model to_digital adc_bridge(in_low=0.6 in_high=0.6)
.model to_analog  dac_bridge(out_low=0 out_high=1.2)
.model trim_cosim d_cosim(simulation="build/cosim/tansy_trim_cosim.so")

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.control
set num_threads=1
tran 20n 20u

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
let flags    = vecmax(v(out4_a)) + vecmax(v(out3_a)) + vecmax(v(out2_a))
let flags    = flags + vecmax(v(out1_a)) + vecmax(v(out0_a))
let flags    = flags + vecmax(v(done_a)) + vecmax(v(no_clock_a))
let raised   = flags gt 0.6
echo "code = $&code"
echo "raised = $&raised"
.endc

.end
