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
- A one-shot start-up boost fires once for each EN rise or supply ramp. While it runs, IBIAS flows into a small start diode at the input diode's current density, whose copy sets a boost current of four times IBIAS and a trip current. The boost pulls VBP down until half of the mirror current passes a copy of IBIAS from the same start diode, which happens with the mirror at 0.42 to 0.49 of the reference over the corners, and a latch then holds it off until EN falls. Without IBIAS the boost current is zero, and a dip of IBIAS or of the supply while running cannot fire it again. An NMOS holds the cascode gate VBPC at VSS while the boost runs, and a small guard pulls VBPC to VSS whenever it rises above VBP, so the bias leaves the state in which VBPC starves the cascodes without help from the boost (design note 5.5). VREF is held at VSS and the latch is cleared while EN is low, so the boost fires again after a drop as short as 50 ns.

The blocks and their files are listed below.

| Block | File | Contents |
|---|---|---|
| `tansy_dac` | `xschem/tansy_dac.sch` | input diode with low-voltage cascode, VREF copy, cascode bias, 40-unit base and 1-2-4-8-16 bits as finger devices, current-steering bit switches, steering, one-shot start-up boost with start diode and trip latch, VBPC guard, enable gating |
| `tansy_comp` | `xschem/tansy_comp.sch` | PMOS-input first stage, NMOS common-source second stage |
| `tansy_ramp` | `xschem/tansy_ramp.sch` | two cap_cmim of 17.6 um square, NMOS reset switches |
| `tansy_latch` | `xschem/tansy_latch.sch` | current-set delay and buffer on each input, SR latch, make-before-break steering phases, reset drive, CLK buffer |
| `tansy_rref` | `xschem/tansy_rref.sch` | 400 kohm rppd, eight segments of 0.5 by 98.2 um |
| `tansy_core` | `spice/tansy_core.spice`, `layout/tansy_core.tcl` | DAC, two comparators, ramp, latch; the drawn core |
| `tansy` | `spice/tansy.spice` | core and resistor |
| `tansy_trim` | `rtl/tansy_trim.sv` | trim controller, successive approximation over both-edge counts |
| `tansy_model` | `rtl/tansy_model.sv` | real-number model of the macro, parameters from the model bench |

The datasheet is `doc/datasheet.rst`.

## 2 Layout

The core is drawn in Magic by `layout/tansy_core.tcl`, which places the kit's device generators (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`) from one device file a block (`layout/tansy_dac.tcl`, `tansy_comp.tcl`, `tansy_ramp.tcl`, `tansy_latch.tcl`) and wires them with the steps in `layout/draw.tcl`. Devices sit in rows with a tap strip each. Every terminal rises or drops on Metal2 to a Metal3 track of its net in the channel above or below its row, and a net that leaves its channel has a Metal4 spine over its own devices. The DAC mirror is an array of 0.3 um unit fingers in three groups by gate length, each filled in point-symmetric pairs with dummies around it, and the comparators are mirror images about the axis that the capacitors share. `doc/layout.rst` gives the floorplan and the matching plan, and section 4 of `doc/design_review.rst` its review. The resistor is not drawn.

The core measures 212.6 by 270.9 um (57,597 um², the `tansy_core.area_um2` figure of the CI run below). `make layout` writes the GDS, the netlist for LVS, Magic's extraction through `signoff extract` and the netlist that the rows simulate, all under `build/`. Magic extracts 347 devices, with every unit finger and dummy on its own. `layout/merge.py` writes each group of parallel fingers of one width as one device of the whole width, as the schematic draws it, drops the dummies and keeps every wire capacitor (986 in the build of commit a880bb3, 989 in that of the CI run below), so the simulated core has the schematic's 154 MOS and 5 MIMs. A simulated microsecond of it costs about a quarter more than one of the first circuit's schematic (design note 3.4). `make layout` also prints the wiring of the ramps and VREF and their largest coupling from a logic net (`layout/parasitics.py`). In the build of commit a880bb3 the ramps carried 16.4 and 19.6 fF and VREF 23.8 fF, where the build of the CI run below gave 20.0 fF on the second ramp. In both the largest coupling from a logic net was 0.25 fF on a ramp, from EN, which is static while the oscillator runs, and 2.4 fF on VREF, from phi2_n, which switches at every steering edge. The schematic's wire loads in `spice/wires/` are written from this extraction by `make wires`, and `make test` fails when they differ from it.

The two capacitors' bottom plates, Metal5 18.8 um wide, stand 0.6 um apart, the space that M5.f asks beside Metal5 wider than 10 um over a run of more than 10 um. The kit's KLayout deck, which signoff's drc runs, reports that rule where a narrow line faces a wide shape but not where two wide shapes face each other: in scratch runs of the kit's `run_drc.py` on drawn tests, two 18.8 um plates 0.4 um apart passed and a 1 um line 0.4 um from one plate failed. `layout/wide_space.py` therefore checks M1.e, M1.f, Mn.e and Mn.f on Metal1 to Metal5 of the built core in `make test`, with the values of the kit's rule table, and `tests/test_wide_space.py` plants plates 0.4 um apart in a copy of the layout and expects M5.f. The layouts of every commit up to 791b234 that these documents cite, from which the figures in section 3 come, the crossings' of commit a880bb3 aside, and the drawn states in `records/attempts` and `records/bias_change` have these plates 0.4 um apart, which that check reports as M5.f (each rebuilt in a scratch copy and checked, not kept).

![Core layout, drawn by layout/png.py (make layout-png) from the GDS of make layout](doc/layout.png)

## 3 Results

Every transistor figure below comes from the extracted core, none from the schematic. They are the tables that `signoff run signoff/tansy.toml` and `signoff run signoff/tansy_core.toml` wrote in a run of `.ci/run` on a clean clone of commit fc093d0 with an empty HOME on 8 cores, which ended with SIGNOFF PASS on both after 24.8 minutes. In both configurations `tansy_core` is simulated from the netlist of `make layout` (the `extracted` key), and the resistor and the kit buffer from their SPICE netlists. Signoff's own table marks the rows of `signoff/tansy.toml` 'met on the schematic', because the resistor and the buffer in the same benches have no layout. Range rows run at 1.2 V and 27 C with six fixed mismatch seeds at each corner, the trim search, start-up, drift and model rows at each corner, and drift at 1.1 and 1.32 V and -40 and 85 C. The model row compares the model with the extracted core, and the controller's rows come from its own bench, reset test and flow, each run once.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Frequency error after the trim search, typical | at most 3.5 % | 0.226 % | typical | met |
| Frequency error after the trim search, every corner | at most 3.5 % | 1.153 % | fast | met |
| Frequency at code 1 (one step to spare below 2.00 MHz) | at most 2 MHz | 1.8646 MHz | fast sample 1 | met |
| Frequency at code 30 (one step to spare above 2.00 MHz) | at least 2 MHz | 2.0696 MHz | slow sample 5 | met |
| Largest frequency step between adjacent codes | at most 2.5 % | 2.265 % | slow sample 5 | met |
| Frequency drift with the code frozen, 1.1 to 1.32 V, -40 to 85 C | at most 8 % | 2.501 % | typical 1.32 V, 85 C | met |
| Frequency drift with the code frozen (stretch) | at most 4 % | 2.501 % | typical 1.32 V, 85 C | met (stretch) |
| First rising CLK edge after EN | at most 1 us | 0.778 us | slow | met |
| Worst period from the third on, against steady state | at most 2 % | 1.742 % | fast | met |
| Enabled supply current | at most 8 uA | 5.496 uA | typical | met |
| Enabled supply current against the 4.5 uA budget (stretch) | at most 4.5 uA | 5.496 uA | typical | missed (stretch) |
| Disabled supply current | at most 50 nA | 22.95 nA | fast | met |
| Frequency shift for a 30% move of the bench reference (stretch) | at most 1 % | 7.695 % | fast | missed (stretch) |
| Model frequency against the transistors (model against the extracted core) | at most 2 % | 1.224 % | slow | met |
| Failed checks of the self-checking bench around the model | at most 0 | 0 | one run | met |
| Unknown output bits after reset in Icarus | at most 0 | 0 | one run | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 283.01 ns | one run | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.1155 ns | one run | met |
| Violations after detailed routing | at most 0 | 0 | one run | met |
| VREF, VBP and VBPC after supply ramps and EN drops, against the EN step | at most 1 % | 0.094 % | slow | met |
| Boost pulses after the first release, every start-up case | at most 0 | 0 | every corner | met |
| First rising CLK edge after EN, drawn and extracted core | at most 1 us | 0.778 us | slow | met |

In `signoff/tansy_core.toml` DRC found no violation in the kit's KLayout deck, which does not see the capacitor plates' space of section 2, and LVS matched 159 devices and 11 ports. The two stretch rows that are missed stand in `signoff/pending` with their best figures: the analysis and three attempts of design notes 4.6 and 4.7 show them out of reach while the comparators and latch delays are biased from IBIAS, and each attempt is kept as a patch with its commands and figures in `records/attempts`. A drawn bias change that leaves IBIAS, kept the same way in `records/bias_change`, met the reference shift and the field gap but missed two other rows and is not adopted (design note 7.3). In the same run the trim search found code 14 at typical, 25 at slow and 5 at fast, with done 187.0, 188.0 and 224.0 us after the reset release, and no stall in any of the 44 simulated runs. At fast the pair 5 and 6 tied, a sixth window counted code 6 again, and code 5 was kept at 1.153% low, inside the 1.93% bound of datasheet section 6.3. The boost fired once in every start-up case at every corner. The disabled current of 22.95 nA splits into DAC 8.8 nA, latch 13.6 nA and 0.35 nA for each comparator (`leakage` bench, the split from the leaf schematics). The bench sink delivered its reference within 0.74% in every run, and the resistor read 400.06 kohm at typical (435.81 kohm at slow, 364.13 kohm at fast) with VREF within 0.39% of the delivered current times R. The enabled current rose from 4.33 uA on the first circuit's schematic to 5.64 uA, because the comparators and latch delays were given the currents that their drawn loads need (design note 3.3), and fell to 5.50 uA with the one-shot boost, which draws nothing once it has released, where the earlier detector drew a standing current. All six planted faults were caught. Without mismatch, the step from code 0 to 1 on the extracted core was 2.196% at typical, 2.220% at slow and 2.150% at fast, also its largest step at each corner (`signoff sim` range runs with `--samples 0` on the tree of commit 5693ff2). The figures behind each change of the drawn core are in design notes 3.1 to 3.6 and 5.1 to 5.8.

The model bench's comparison in the same run is given below, model against extracted core. The model's parameters come from the bench's block runs of the leaf schematics at the same corner and from the extracted core's wiring, never from a fit to the core.

| Corner | Code 0, model / core (MHz) | Code 16 | Code 31 | Worst error |
|---|---|---|---|---|
| typical | 1.5441 / 1.5327 | 2.0731 / 2.0583 | 2.5355 / 2.5191 | 0.743 % |
| slow | 1.3252 / 1.3175 | 1.7721 / 1.7621 | 2.1677 / 2.1415 | 1.224 % |
| fast | 1.8016 / 1.7868 | 2.3891 / 2.3723 | 2.8897 / 2.8741 | 0.828 % |

The controller's bench ran 63 cases with 268 checks and no failure, and 37 of its 43 searches on the model ended on the nearest code, the rest within two counts of it. Its scoreboard compared 343 windows, 53 of which read 127 or 128, and saw 5 picks of the upper code, 4 sixth windows at code 0 (one of which led to code 1) and 11 after a tie. A 2.016 MHz source read 129 at all 48 phases, where twice the rising count would have read 128 at 24. The routed controller has 712 standard cells (10,397 um² of cells, 30,464 um² of core, 1,836 fillers) with 283.01 ns of setup slack and 0.116 ns of hold slack at the worse of the slow and fast corners, with a 5% derate. The Monte Carlo of the trim search over 1,000 parts of the model (`doc/montecarlo.rst`, commit a15e850, with the DAC's spreads from unit instances) gave a trim error of 1.337% at three sigma and 1.489% at worst, and a worst step of 2.312%.

![Frequency against trim code at each corner and sample, extracted core](doc/range.png)

![Drift with the code frozen at each corner, extracted core and model](doc/drift.png)

![CLK and VREF after EN at typical, codes 0 and 31, extracted core](doc/startup.png)

The plots are made by `make plots` (doc/plots.py) from the run folders of the CI run that each names. The datasheet, `doc/datasheet.rst`, collects these results with the model, the controller's operation and the tester procedure.

The shortest benches ran once at 32 crossings of the specification's process, supply, temperature and passive ranges on the extracted core (`make crossings` on commit a880bb3, with the benches at their present setting of reltol 3e-4): the twelve crossings of the MOS corners with supply and temperature, ss, ff and tt against the other passives at both ends of the supply and temperature ranges, and four passive crossings at 1.2 V and 27 C for the range. All 172 figures with a limit were met. The first edge came at most 0.778 us after EN, the worst later period was 1.689% and the bias state within 0.153%, the boost fired once in each of the 288 start-up cases and never after its first release, and the disabled current was at most 22.95 nA. At the passive crossings f(1) was at most 1.867 MHz, f(30) at least 2.0988 MHz and the largest step 2.237% without mismatch. At ss with bcs passives, -40 C and 1.1 V, where the earlier boost fired every 0.29 us, the worst later period was 0.94%. The table is `doc/crossings.rst`.

Two `.ci/run`s on clean clones were made for the present controller. The first, on commit ccf4876 with the benches at reltol 1e-4, ended with SIGNOFF PASS on both configurations but took 35.0 minutes and 206.6 CPU-minutes of signoff time (design note 6.4). The final run, on commit fc093d0 with the benches at reltol 3e-4, gives the figures above and the sign-off's cost below. The whole `.ci/run` took 24.8 minutes on 8 cores, and the machine's own count of busy CPU time (`/proc/stat`, every process) over it, the build and tests included, was 138.6 CPU-minutes. The `signoff run`s, which ran at once, took 24.5 and 2.5 minutes and 131.8 and 5.2 CPU-minutes of user time (0.9 and 0.05 of system time) on `signoff/tansy.toml`, faults included, and `signoff/tansy_core.toml`, inside the aims of 30 minutes and 200 CPU-minutes.

The table below counts each bench from the final run by `doc/cost.py`: the simulated microseconds, the transient times that ngspice printed for them (stalled attempts included) and their product, and the CPU time of the benches that simulate no circuit. The transient times include time spent waiting for a core while the runs of both configurations shared the eight cores, so the table is an upper bound on each bench's share.

| Bench | Runs | Simulated us a run | Transient s a simulated us | Transient minutes |
|---|---|---|---|---|
| `drift` | 12 | 13.5 | 3.71 | 10.0 |
| `iref` | 3 | 16.5 | 4.07 | 3.4 |
| `leakage` | 1 | 3.0 | 1.70 | 0.1 |
| `model` | 3 | 26.0 | 3.11 | 4.0 |
| `range` | 18 | 42.9 | 4.07 | 52.4 |
| `startup` | 3 | 73.5 | 2.99 | 11.0 |
| `supply` | 1 | 12.0 | 4.03 | 0.8 |
| `trim` | 3 | 203.7 | 4.23 | 43.0 |
| all simulations of `signoff/tansy.toml` | 44 | 1909 in all | 3.92 | 124.8 |
| `flow` (no circuit simulation) | 1 | | | 5.3 |
| `logic` (no circuit simulation) | 1 | | | 0.1 |
| `startup` of `tansy_core.toml` (EN steps and drops) | 3 | 27.4 | 4.51 | 6.2 |

The planted faults' runs printed 3.9 more transient minutes. The trim search, three runs of 191 to 228 us (the fast one took a sixth window), sets the wall time, and with range it takes three quarters of the work. In the run of ccf4876 the same table came to 6.00 transient seconds a simulated microsecond, and in the run of a55772b, the last before the present controller, to 5.29 with six windows in every search (230 us a run).

The integration settings were chosen by accuracy first. `make accuracy` on a clean clone of commit fc093d0 compared each with a reference (second-order Gear, reltol 1e-4, largest step 0.25 ns) at typical over 10 us on the schematic of the whole macro, as the table below shows. The time points of code 16 are counted by ngspice and do not depend on the load of the machine, while the CPU seconds were taken with the demo running beside the comparison.

| Setting | Code 0 | Code 16 | Code 31 | Time points, code 16 | CPU s a simulated us |
|---|---|---|---|---|---|
| Decks: second-order Gear, reltol 3e-4, trtol 1, KLU, 2 ns | +0.035 % | +0.049 % | +0.064 % | 14,855 | 4.13 |
| The same at reltol 2e-4 | +0.027 % | +0.038 % | +0.051 % | 16,596 | 4.54 |
| The same at reltol 1e-4, the decks' setting before design note 6.4 | +0.019 % | +0.030 % | +0.039 % | 20,025 | 5.41 |

## 4 Ports

The macro ports are listed below. Digital levels are VSS and VDD.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.32 V |
| IBIAS | input | 1 uA reference sunk by the tag's bias generator, cut inside when EN is low. Added capacitance on IBIAS slows the settling after EN; 1 pF fails the 2% settling at the fast and typical corners (datasheet section 3.1) |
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

## 5 Verification

Every row of the specification has one bench in `benches/`, named as its figure (`trim.error_pct`, `range.max_step_pct` and so on). A bench is a plain ngspice deck with a Python script that reads the waveforms through the measurement package in `measure/`, which has its own tests. The IBIAS reference comes from a low-voltage cascode sink of kit NMOS devices fed by the corner's `iref`, EN and TRIM come through 2 kohm with 1 ns edges, and CLK drives a kit buffer and 20 fF. The trim bench runs the controller in the loop through ngspice's d_cosim with a Verilator model built by `make cosim`. Besides its figures, every bench prints the sink current that it delivered (`ibias_ua`), its simulated time (`sim_us`) and the CPU time of its transients (`cpu_s`). The project's own row `startup_state` holds every start-up case to the bias state of the EN step within 1%. The startup bench runs EN steps at codes 0 and 31, EN drops of 50 ns, 200 ns and 1 us, and supply ramps of 1 and 20 us with EN tied to the supply, which count for settling and bias state but give no first edge, because CLK can run before the supply reaches 1.1 V. Two more cases print under their own names: IBIAS at 0.7 times `iref` from the start (`low`), and IBIAS arriving 2 us after EN (`late`), whose first edge is timed from the arrival. The bench counts the boost pulses of every case against half of the supply at each moment, and the project's row `startup_boost_refires` holds the pulses after the first release of each case (`startup.boost_refires`) at 0 at every corner.

The `field` bench runs the macro at code 16 through one field gap of the tag (supply to 1.1 V and IBIAS to 0.7 times over 1 us, held 13.1 us, then 1.32 V and 1.1 times for 3 us) and then under 50 mV of supply ripple at 13.56 MHz and 320 kHz, and the project's rows `field_sag`, `field_overshoot`, `field_ripple` and `field_boost` hold the means of the gap and the overshoot and the worst period under ripple within 2.5% of the steady frequency and the boost at no pulse. The `noise` bench estimates the period jitter from `.noise` at the ramp crossings (`noise.jitter_ps`, held by the row `noise_jitter`, which has no bound and gates nothing), because ngspice's devices are silent in transient.

Two configurations sign the design off. `signoff/tansy.toml` (kind models) holds every row of the macro and simulates the extracted core (`layout` and `extracted` keys of `tansy_core`) with the resistor as its schematic. `signoff/tansy_core.toml` (kind analog) holds the drawn core to DRC and LVS and its own row `startup_drawn`, with the startup bench loading VREF with the resistor's schematic as the core's next stage. The range bench runs all 32 codes in one transient, each held about 2.2 periods of its group's slowest code (the slow corner's holds, scaled for typical and fast), and checks the code at the middle of every hold. The leakage bench splits the disabled current by block with the leaf schematics on supplies of their own beside the whole macro. The leaf schematics carry wire loads on every net, from `spice/wires/`, which `layout/wires.py` sets to each net's wiring in the extracted core. The build inserts them into copies of the netlists under `build/sim/`, so the netlists of the cells stay free of them for LVS.

The model bench (`benches/model.py`) gives the real-number model its parameters at each corner from block runs of the leaf schematics, wired as in the core with both ramps forced by sources, and from the ramp and core wiring of the extracted netlist. It then runs the whole macro on the extracted core at codes 0, 16 and 31 in one transient, code 0 from the EN step and then TRIM stepped to 16 and to 31, and the model in Icarus Verilog at the same codes, and prints the worst difference (`model.error_pct`). The leaf schematics carry the couplings of the extracted core inside each leaf, which the delays need (design note 4.1). The logic bench (`benches/logic.py`) runs the controller in Icarus Verilog against the model on synthetic parameter sets that put 2.00 MHz nearest each code, beside the lower midpoint of four codes and beyond both ends, with the oscillator stopped high, low, in mid-window and with only one of the two synchronised gates opened or closed, resets and test-mode drops in mid-search, and a reset test that starts every flop at X. Its scoreboard counts the clk_osc edges that find the controller's gate high, predicts each trial code, the sixth window and the final code from its own counts and target, and fails on any difference from the controller, or when no window read 127 or 128, no search took the upper code of the pair or no sixth window ran at code 0 and after a tie. Count cases replace the model by a clock source of the bench's own whose frequency follows TRIM from a table of exact counts, which forces each kind of pick, and a 2.016 MHz source at 48 phases must read 129 or 130 in every window. The flow bench (`flow/run.py`) takes the controller through the kit's stock OpenROAD flow and times the routed design at the slow and fast corners with a 5% derate.

Six planted faults are `[[fault]]` entries, each a patch whose first lines say that it is a deliberate test bug. In `signoff/tansy_core.toml`, the eight L20 fingers of bit 3 are wired to the bit 4 drain track in the layout, which LVS must refuse. In `signoff/tansy.toml`, both IBIAS switch gates are tied to VDD in the schematic and the layout alike, which the disabled current (`supply_off`) must catch. Both comparators are biased from VBPC in place of VBP in the core's netlist and its layout, a slip that no block run of the leaf cells sees, which `model_match` must catch. Three slips in `rtl/tansy_trim.sv` must each be caught by `logic_bench`: the successive approximation keeps a bit on the wrong side of the target, the final pick always keeps the lower code of the pair, and the target count is 126 in place of 128.

The benches run second-order Gear at reltol = 3e-4 with trtol = 1, a 2 ns largest step and KLU, settings that `make accuracy` holds within 0.2% of a reference at reltol = 1e-4 and 0.25 ns (section 3). ngspice can still stop with 'timestep too small' when a fast edge drives a Newton solution into NaN, because the kit's PSP model has no voltage limiting. Two inverters before each latch input removed the stalls at the latch, but a long step through any slow edge into a gain stage can still give one. As no setting is proved free of them, each deck runs through `benches/run_deck.py`, which runs the deck as it is and, only after a stall, runs it again with reltol = 0.9e-4 at the deck's own steps, then with every transient's steps halved, then halved with reltol = 0.8e-4, so that no rerun is coarser than the deck (1 ns for the 2 ns decks, 0.5 ns for the model bench's block runs at 1 ns). A deck whose transient lines the runner cannot read fails before its first run, and `tests/test_run_deck.py` checks every deck against the ladder. The trim bench takes the same steps, and reruns its whole search. Each bench prints `stall_reruns`, and it fails when the last attempt stalls too. Design notes 2.6, 2.7 and 2.14 give the history.

The review findings DR-1 to DR-12, RV-1 to RV-7, those of the start-up scheme's own review, FR-1 to FR-5 of the floorplan's review, PR-1 to PR-5 of the review of the plan for the model, controller and flow, RV-8, RV-10, RV-11, RV-13 to RV-15, RV-17, RV-18 and RV-20 to RV-22 of the review of the drawn core, BR-1 to BR-4 of the one-shot boost's review and CR-1 to CR-6 of the review of the controller change, each with the run that covers it, are in `doc/design_review.rst`. The other findings of the review of the drawn core (RV-9, RV-12, RV-16, RV-19 and RV-23) are not fixed yet. Design failures met on the way are in `doc/design_notes.rst`. The crossings of the specification's ranges, run once outside CI by `make crossings`, are in `doc/crossings.rst`.

## 6 Use

A fresh machine needs the tools of the `chip` image (ngspice 45, xschem, Magic, Verilator, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The first command below builds the leaf netlists and the core's layout, runs the model bench at typical for the model's parameters, runs the trim search of the controller against the model in Icarus Verilog, and then simulates the extracted core for 4.4 us at the code that the search found. It prints the code, the model's frequency and the core's. On a clean clone of commit fc093d0, with the netlists and layout built by its `.ci/run`, it printed code 14 after 188 tester periods, 2.0092 MHz on the model and 1.9957 MHz on the extracted core.

    make demo

The full trim search on transistors, with the controller in the loop through d_cosim, is the command below. It simulates about 191 us of the whole macro at typical, up to 240 us when the search takes a sixth window, and stops 3 us after done. At typical it took 792.5 seconds of transient time in the CI run of commit fc093d0, with other benches beside it.

    make trim

The Monte Carlo of the trim search over 1,000 virtual parts of the model, with the DAC's spreads from a DC mismatch run on transistors with one instance a drawn unit (`make dac-montecarlo`, 200 samples), writes `doc/montecarlo.rst` and `doc/montecarlo.png` and takes about 25 minutes on one core. A TRIM change while CLK runs, for the datasheet, is `make code-change`. `make flow` runs the controller's flow on its own and `make logic` its bench.

    make montecarlo

The core's layout, its LVS netlist, the extraction and the merged netlist for simulation are built with the command below, which prints the wiring of the ramps and VREF. `make layout-png` redraws `doc/layout.png` and needs `$PYTHON_EXE` with the klayout module.

    make layout

The tests (measurement code, the wiring report, the space beside wide metal of the built core, with the Python klayout module that `.ci/run` installs, the model bench's readings, the flow's report reading, the Monte Carlo's scripts and the controller's own testbench and d_cosim runs) pass with the command below. CI runs it through `.ci/run`, followed by `signoff run` on every configuration in `signoff/`.

    make test

The integration setting of the benches is checked against a reference with the command below. It simulates the schematic of the whole macro in the bench fixture at typical, 1.2 V and 27 C, at codes 0, 16 and 31 for 10 us, once with Gear 2 at reltol = 1e-4 and a largest step of 0.25 ns and once with each setting in `ACCURACY_SETTINGS` (default `gear2_3e4_t1_2n_klu`, the setting of every deck and of the trim search, and `gear2_1e4_t1_2n_klu`, their setting before design note 6.4; the sweep is `ACCURACY_SWEEP` in `mk/accuracy.mk`). It prints the mean frequency after 3 us of both runs, their difference in percent and the transient CPU seconds per simulated microsecond, and fails when a run stalls, a figure is missing or a setting is more than 0.2% off at any code.

    make accuracy

The shortest benches run at the 32 crossings of the process, supply, temperature and passive ranges on the extracted core with the command below, which writes `doc/crossings.rst`. It took 31 minutes with seven cores and 178 CPU-minutes on commit a880bb3.

    make crossings

One bench at one corner runs with `signoff sim signoff/tansy.toml BENCH --corner typical` (add `--at vdd=1.2 --at temp=27` for the range bench, whose rows run there; `signoff sim` otherwise takes the corner's own supply and temperature). `make plots` redraws the curves in `doc/` from the last signoff run and needs matplotlib. `doc/cost.py` prints the counted transient table of the last signoff run (`python3 doc/cost.py build/signoff/tansy_core` for the core's configuration).

