# TANSY

TANSY is a trimmed 2.00 MHz relaxation-oscillator hard macro in IHP SG13G2 for the digital core of a passive HF/UHF RFID tag. In UHF mode the tag has no carrier to recover a clock from, so PIE decoding and backscatter timing run from this oscillator. The macro is enabled only while the field powers the tag, so its first edge comes within a microsecond of EN.

## 1 Design

One trimmed current charges a timing capacitor from 0 V until it reaches VREF. A comparator then flips an SR latch, the latch steers the current to the second capacitor, and the first capacitor is reset while the second one ramps. The reset is hidden, so it takes no part in the period.

The 1 uA reference sunk from IBIAS sets both the threshold and the charge. A PMOS mirror copies it 1:1 into a 400 kohm rppd resistor (VREF = 0.40 V), and the five-bit DAC gives Ich = Iref (40 + code)/56, so

    T/2 = Ceff VREF / Ich + td = 56 R Ceff / (40 + code) + td

Iref and VDD cancel from the first term. The comparator and latch delay td carries most of the remaining supply and temperature dependence, and it compresses the trim steps by its share of the half period that does not follow the ramp slope.

```
            VDD
             |
 IBIAS --[input diode]--VBP--+--[VREF copy]----VREF----[rppd 400k]-- VSS
             |               |                   |
          (boost)            +--[DAC 40+code]--SUM--+--[steer 1]--[cascode]--RAMP1--[comp 1]--+
                             |                      +--[steer 2]--[cascode]--RAMP2--[comp 2]--+
                             |                                      |  |                  |
                             +--> comparator tails,      [MIM][reset]  [MIM][reset]    [delay, SR latch]-- CLK
                                  latch delays
```

The design points that set TANSY apart are listed below.

- Threshold and charge come from one reference, so the ramp time follows R times C.
- Two capacitors run ping-pong with the reset hidden in the other ramp.
- Steering sits above one cascode per capacitor, so each ramp sees a cascode drain directly and keeps its headroom at 1.1 V.
- Each DAC bit steers its current either into the sum node or to VSS, so its units never leave saturation and a code change settles within a period.
- The comparators are two-stage amplifiers with PMOS input pairs whose n-wells are tied to their common source. Each latch input passes a delay set by a current from VBP into a small MIM, which does not follow the ramp slope and keeps every trim step below 2.3% without mismatch.
- A start-up boost pulls VBP down until VREF, the 1:1 copy of the mirror current, turns on a level device against a small copy of that current. It ends on a level, not after a time. While it runs, an NMOS holds the cascode gate VBPC at VSS, so the input diode and the VREF branch always conduct and the bias has one stable state, whether EN steps, drops or rises with the supply.

The blocks and their files are listed below.

| Block | File | Contents |
|---|---|---|
| `tansy_dac` | `xschem/tansy_dac.sch` | input diode with low-voltage cascode, VREF copy, cascode bias, 40-unit base and 1-2-4-8-16 bits as finger devices, current-steering bit switches, steering, start-up boost with VBPC hold, enable gating |
| `tansy_comp` | `xschem/tansy_comp.sch` | PMOS-input first stage, NMOS common-source second stage |
| `tansy_ramp` | `xschem/tansy_ramp.sch` | two cap_cmim of 18 um square, NMOS reset switches |
| `tansy_latch` | `xschem/tansy_latch.sch` | current-set delay and buffer on each input, SR latch, make-before-break steering phases, reset drive, CLK buffer |
| `tansy_rref` | `xschem/tansy_rref.sch` | 400 kohm rppd, eight segments of 0.5 by 98.2 um |
| `tansy_core` | `spice/tansy_core.spice` | DAC, two comparators, ramp, latch |
| `tansy` | `spice/tansy.spice` | core and resistor |
| `tansy_trim` | `rtl/tansy_trim.sv` | trim controller, successive approximation over both-edge counts |

## 2 Results

Every figure below comes from the schematic (with estimated wire loads), none from an extracted layout or from the model. They are the table that `signoff run signoff/tansy.toml` wrote in a run of `.ci/run` on a clean clone of commit ccb6098, with an empty HOME on 8 cores, which ended with SIGNOFF OPEN after 55 minutes. A second such run, of commit 2c7d8a9 (the same circuits and benches, with these results written in), gave the same figures and the same reruns, and took 66 minutes. Range rows run at 1.2 V and 27 C with six fixed mismatch seeds at each corner; the trim search, start-up and drift rows at each corner, and drift at 1.1 and 1.32 V and -40 and 85 C. `signoff/pending` lists every row and part that is not built.

| Row | Limit | Worst | Where | Runs | Status |
|---|---|---|---|---|---|
| Frequency error after the trim search, typical | at most 3.5 % | 0.026 % | typical (code 14, 2.0005 MHz) | 1 | met |
| Frequency error after the trim search, every corner | at most 3.5 % | 0.42 % | fast | 3 | met |
| Frequency at code 1 | at most 2.0 MHz | 1.9134 MHz | fast, sample 4 | 18 | met |
| Frequency at code 30 | at least 2.0 MHz | 2.1054 MHz | slow, sample 6 | 18 | met |
| Largest step between adjacent codes | at most 2.5 % | 2.461 % | slow, sample 1 | 18 | met |
| Drift with the code frozen, 1.1 to 1.32 V, -40 to 85 C | at most 8 % | 1.721 % | slow, 1.32 V, -40 C | 12 | met |
| First rising CLK edge after EN | at most 1.0 us | 0.513 us | slow | 3 | met |
| Worst period from the third on | at most 2.0 % | 0.622 % | fast | 3 | met |
| Enabled supply current | at most 8 uA | 4.564 uA | typical, code 31 | 1 | met |
| Disabled supply current | at most 50 nA | 27.2 nA | fast, 1.32 V, 85 C | 1 | met |
| Drift with the code frozen (stretch) | at most 4 % | 1.721 % | slow, 1.32 V, -40 C | 12 | met |
| Enabled current against the 4.5 uA budget (stretch) | at most 4.5 uA | 4.564 uA | typical, code 31 (4.211 uA at code 16) | 1 | missed |
| Shift for a 30% move of Iref (stretch) | at most 1 % | 3.064 % | typical | 3 | missed, as the review expected |

The rows of the model, the controller's bench and reset test and its flow are not measured yet and stand in `signoff/pending`. The disabled current of 27.2 nA splits into DAC 16.1 nA, latch 10.5 nA and 0.3 nA for each comparator (`leakage` bench, same run).

![Frequency against trim code at each corner and sample, schematic](doc/range.png)

![CLK and VREF after EN at typical, codes 0 and 31, schematic](doc/startup.png)

The plots are made by `make plots` (doc/plots.py) from the run folders of the same CI run.

The benches took the times below in that run, with eight runs sharing the 8 cores, read from the times of the files in each run folder. A transient that stalls runs again (section 4); 12 of the 41 runs had one or two such reruns, 13 reruns in the range runs and 2 each in drift and iref. Range runs with a rerun took 10.9 to 21.1 min, those without 7.8 to 10.2 min.

| Bench | Runs | Time of one run |
|---|---|---|
| `trim` | 3 | 37 to 41 min |
| `range` | 18 | 8 to 21 min |
| `drift` | 12 | 3.8 to 6.4 min |
| `iref` | 3 | 2.7 to 4.4 min |
| `startup` | 3 | 2.2 to 2.9 min |
| `supply` | 1 | 1.7 min |
| `leakage` | 1 | 0.4 min |

## 3 Ports

The macro ports are listed below. Digital levels are VSS and VDD.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.32 V |
| IBIAS | input | 1 uA reference sunk by the tag's bias generator, cut inside when EN is low |
| EN | input | 1 runs the oscillator, 0 stops it, resets both capacitors and holds CLK low |
| TRIM[4:0] | input | trim code, static while running |
| CLK | output | oscillator clock |

The trim controller ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk_osc | input | CLK of the macro |
| tclk | input | 1 MHz tester clock |
| rst_n | input | asynchronous reset, active low |
| test_mode | input | 1 runs the search after reset is released |
| fuse_in[4:0] | input | stored code, driven to trim outside test mode |
| trim[4:0] | output | code to the macro's TRIM pins |
| fuse_out[4:0] | output | code found by the search |
| done | output | search finished and fuse_out valid |
| no_clock | output | a window counted no oscillator edge |

## 4 Verification

Every row of the specification has one bench in `benches/`, named as its figure (`trim.error_pct`, `range.max_step_pct` and so on). A bench is a plain ngspice deck with a Python script that reads the waveforms through the measurement package in `measure/`, which has its own tests. The IBIAS reference comes from a low-voltage cascode sink of kit NMOS devices fed by the corner's `iref`, EN and TRIM come through 2 kohm with 1 ns edges, and CLK drives a kit buffer and 20 fF. The trim bench runs the controller in the loop through ngspice's d_cosim with a Verilator model built by `make cosim`. Besides its figures, every bench prints the sink current that it delivered (`ibias_ua`), its simulated time (`sim_us`) and the CPU time of its transients (`cpu_s`). The project's own row `startup_state` holds every start-up case to the bias state of the EN step within 1%.

The simulated schematics carry estimated wire loads on every net, from `spice/wires/`. The build inserts them into copies of the netlists under `build/sim/`, so the netlists of the cells stay free of them for LVS.

The benches run second-order Gear at reltol = 1e-4 with trtol = 1, a 2 ns largest step (1 ns in the trim search) and KLU, settings that `make accuracy` holds within 0.2% of a 0.25 ns reference (section 2). ngspice can still stop with 'timestep too small' when a fast edge drives a Newton solution into NaN, because the kit's PSP model has no voltage limiting. Two inverters before each latch input removed the stalls at the latch, but a long step through any slow edge into a gain stage can still give one. As no setting is proved free of them, each deck runs through `benches/run_deck.py`, which runs the deck as it is and, only after a stall, runs it again with reltol = 0.9e-4, then with a largest step of 1 ns, then with both 1 ns and reltol = 0.8e-4. The trim bench reruns its 1 ns search with reltol = 0.9e-4, then 0.8e-4, then with a 0.5 ns step. Each bench prints `stall_reruns`, and it fails when the last attempt stalls too. Design notes 2.6, 2.7 and 2.14 give the history.

The review findings DR-1 to DR-12, RV-1 to RV-7 and those of the start-up scheme's own review, each with the run that covers it, are in `doc/design_review.rst`. Design failures met on the way are in `doc/design_notes.rst`. The crossings of the specification's ranges, run once outside CI by `make crossings`, are in `doc/crossings.rst`.

## 5 Use

A fresh machine needs the tools of the `chip` image (ngspice 45, xschem, Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The trimmed oscillator at typical, with the controller in the loop, runs with the command below. It prints the code found, the time of done and the trimmed frequency.

    make demo

The tests (measurement code and the controller's own testbench and d_cosim runs) pass with the command below. CI runs it through `.ci/run`, followed by `signoff run` on every configuration in `signoff/`.

    make test

The integration setting of the benches is checked against a reference with the command below. It simulates the schematic of the whole macro in the bench fixture at typical, 1.2 V and 27 C, at codes 0, 16 and 31 for 10 us, once with Gear 2 at reltol = 1e-4 and a largest step of 0.25 ns and once with each setting in `ACCURACY_SETTINGS` (default `gear2_1e4_t1_2n_klu` and `gear2_1e4_t1_1n_klu`, the settings of the decks and of the trim search; the sweep is `ACCURACY_SWEEP` in `mk/accuracy.mk`). It prints the mean frequency after 3 us of both runs, their difference in percent and the transient CPU seconds per simulated microsecond, and fails when a run stalls, a figure is missing or a setting is more than 0.2% off at any code.

    make accuracy

The shortest benches run at the sixteen crossings of the process, supply, temperature and passive ranges with the command below, which writes `doc/crossings.rst`. It takes about 11 minutes on 8 cores.

    make crossings

One bench at one corner runs with `signoff sim signoff/tansy.toml BENCH --corner typical` (add `--at vdd=1.2 --at temp=27` for the range bench, whose rows run there; `signoff sim` otherwise takes the corner's own supply and temperature). `make plots` redraws the curves in `doc/` from the last signoff run and needs matplotlib. `doc/cost.py` prints the counted CPU table of the last signoff run.

