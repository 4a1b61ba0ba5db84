# =============================================================================
# trim.py   Trim search on the transistor macro, controller in the loop
# =============================================================================

import os

from bench_io import ROOT, measure, report, report_cost, run_dir, waveform
from run_deck import environment, simulate

TARGET    = 2.0e6
ENABLE    = 0.2e-6
RELEASE   = 1.0e-6
AFTER     = 3            # whole periods measured after the final code
SETTLED   = 1            # periods skipped after the last TRIM change
DONE_RUN  = 3e-6         # run on after done
STOP      = 240e-6       # longest search, six windows, and DONE_RUN

# The search runs with the 2 ns largest step of the other decks and their
# reruns after a stall.
RERUNS    = (("reltol=0.9e-4", 1.0), ("", 0.5), ("reltol=0.8e-4", 0.5))

DECK = """* trim search, controller through d_cosim
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

vdd    vdd 0 {vdd}
vss    vss 0 0
ven    en_drive 0 pwl(0 0 {enable} 0 {enable_end} {vdd})
xfix   vdd vss en_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive clk
+      tansy_fixture reference={iref}

* tester clock and controls through 2 kohm, 1 ns edges
vtclk  tclk_drive 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rtclk  tclk_drive tclk_pin 2k
ctclk  tclk_pin 0 5f
vrst   rst_drive 0 pwl(0 0 {release} 0 {release_end} {vdd})
rrst   rst_drive rst_pin 2k
vtest  test_pin 0 {vdd}

* controller
aadc   [vss vss vss vss vss test_pin rst_pin tclk_pin clk]
+      [fuse4 fuse3 fuse2 fuse1 fuse0 test_mode rst_n tclk clk_osc] to_digital
atrim  [fuse4 fuse3 fuse2 fuse1 fuse0 test_mode rst_n tclk clk_osc]
+      [no_clock done out4 out3 out2 out1 out0 trim4 trim3 trim2 trim1 trim0] trim_cosim
adac   [trim4 trim3 trim2 trim1 trim0 done no_clock]
+      [trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive done_a no_clock_a] to_analog

.model to_digital adc_bridge(in_low={half} in_high={half})
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model trim_cosim d_cosim(simulation="{library}")

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(done_a) > {half}
tran 2n {stop} 0 2n
let t_end = time[length(time)-1] + {done_run}
if t_end < {stop}
  delete all
  stop when time > $&t_end
  resume
end
rusage trantime
wrdata trim.txt v(clk) v(done_a) v(no_clock_a) v(trim4_drive) v(trim3_drive) v(trim2_drive) v(trim1_drive) v(trim0_drive)
.endc
.end
"""




folder = run_dir()
vdd = float(environment("SIGNOFF_VDD"))
library = os.path.join(ROOT, "build", "cosim", "tansy_trim_cosim.so")
if not os.path.isfile(library):
    raise SystemExit(f"no controller library at {library}; run make cosim")

deck = DECK.format(vdd=vdd, half=vdd / 2, iref=environment("SIGNOFF_IREF"), enable=ENABLE, enable_end=ENABLE + 1e-9,
                   release=RELEASE, release_end=RELEASE + 1e-9, library=library, stop=STOP,
                   done_run=DONE_RUN)
title, _, body = deck.replace("$ROOT", ROOT).partition("\n")
includes = f".include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}\n"
simulate("trim.sp", f"{title}\n{includes}", body, stem="trim", reruns=RERUNS)

# search result
signals = ["v(clk)", "v(done_a)", "v(no_clock_a)"] + [f"v(trim{bit}_drive)" for bit in range(4, -1, -1)]
time, clk, done, stopped, *bits = waveform("trim.txt", *signals)
done_edges = measure.crossings(time, done, vdd / 2, "rise")
if not done_edges:
    raise SystemExit("done never rose")
if measure.value_at(time, stopped, time[-1]) > vdd / 2:
    raise SystemExit("the search ended with no_clock")
code = sum(16 >> index for index, bit in enumerate(bits) if measure.value_at(time, bit, time[-1]) > vdd / 2)

# frequency after the final code, over whole periods
# The period in which TRIM last moved is skipped, because the ramp in
# progress then charged at two currents.
changes = [edge for bit in bits for edge in measure.crossings(time, bit, vdd / 2, "rise")
           + measure.crossings(time, bit, vdd / 2, "fall")]
final = max([done_edges[0]] + changes)
edges = measure.rising_edges(time, clk, vdd / 2, start=final)
if len(edges) < SETTLED + AFTER + 1:
    raise SystemExit(f"{len(edges) - 1} whole periods after the final code, {SETTLED + AFTER} needed")
frequency = measure.frequency(time, clk, vdd / 2, start=edges[SETTLED], min_periods=AFTER)

report("code", code, 0)
report("done_us", done_edges[0] * 1e6, 3)
report("final_code_us", final * 1e6, 3)
report("periods_after_final", len(edges) - 1 - SETTLED, 0)
report("f_mhz", frequency / 1e6, 4)
report("error_pct", abs(frequency / TARGET - 1) * 100, 3)
report_cost("trim.log")
