# TANSY bias change, drawn and not adopted

## 1 Contents

`bias_change.patch` holds a bias and delay change of the core that takes the comparators and the latch delays off IBIAS (design note 7.3). It applies to commit 91d9eec and changes the schematics, the core layout, the wire loads, the benches that name the core's nets and the planted comparator fault alike. The change was drawn and extracted, and it is clean in the kit's KLayout deck and in LVS, with the two timing capacitors' Metal5 plates 0.4 um apart as at its base commit, which M5.f forbids and that deck does not report (datasheet section 9), but it is not adopted: it meets the field gap and the reference shift at every corner, and misses the code 30 frequency of one mismatch sample at slow, the start-up settling at fast and the drift stretch row, with a compression well beyond the architecture's bound. Design review section 11 gives the review that was run on its schematic before it was drawn.

The patch makes these changes.

| Block | Change |
| --- | --- |
| `tansy_bias` (new) | weak-inversion beta multiplier, PMOS mirror 0.15/4 um over an NMOS diode 1/2 um and a fourfold NMOS 4/2 um, about 38 nA a branch; a stacked NMOS diode (0.5/1 um) gates a cascode (2/1 um) on the fourfold NMOS; EN switch in the resistor leg, clears at EN low, a kick from the DAC's boost into the NMOS diode with its own clear |
| `tansy_rbias` (new) | 1.1 Mohm of rppd in 22 segments, outside the drawn core like `tansy_rref` |
| `tansy_comp` | tail 0.51/2 um from VBIAS; input pair 1/0.5 um (ramp) and 2/0.5 um (VREF), which trips about n Vt ln 2 below VREF; enabled by RUN |
| `tansy_latch` | each delay node precharged to a replica level, charged by four times the bias current and read by an NMOS detector whose load carries half of it, so that it trips n Vt ln 4 above the start; MIM 2 um square; enabled by RUN |
| `tansy_dac` | RUN, that is EN and not the boost, and EN_N and the boost brought out |
| `tansy_core`, `tansy` | the bias block, the RBIAS pin and the bias resistor |

## 2 Rebuilding the change

The change needs a clone of its own, because the build and every run folder are written inside it.

```
git clone . ../tansy_bias_change
cd ../tansy_bias_change
git checkout 91d9eec
git apply records/bias_change/bias_change.patch
make netlists layout
signoff run signoff/tansy_core.toml --only drc,lvs
signoff sim signoff/tansy.toml field --corner slow --out /tmp/tansy_bias_change/field_slow
```

The runs below were made with the same commands, less the `--out` folders, in a clone of an earlier commit with the same design files, where the patch's changes were made. Every run is on the extracted core. A run with mismatch samples has no `--samples` option.

## 3 Figures

The table gives each bench that was run, its figures and the rows' verdicts. The CPU time is the bench's own figure, with up to ten ngspice processes on eight cores.

| Command | Figures | Rows | CPU (s) |
| --- | --- | --- | --- |
| `signoff run signoff/tansy_core.toml --only drc,lvs` | core area 60,255 um² | DRC and LVS pass | |
| `signoff sim signoff/tansy.toml field --corner typical` | sag 0.670 %, overshoot 0.362 %, ripple 1.019 %, no boost | all met | 164.1 |
| `signoff sim signoff/tansy.toml field --corner slow` | sag 0.291 %, overshoot 2.201 %, ripple 1.413 %, no boost | all met | 141.5 |
| `signoff sim signoff/tansy.toml field --corner fast` | sag 0.110 %, overshoot 0.106 %, ripple 1.005 %, no boost | all met | 178.6 |
| `signoff sim signoff/tansy.toml startup --corner typical` | first edge 0.686 us, settle 1.615 %, state 0.035 %, no refire | all met | |
| `signoff sim signoff/tansy.toml startup --corner slow` | first edge 0.811 us, settle 1.165 %, state 0.053 %, no refire | all met | |
| `signoff sim signoff/tansy.toml startup --corner fast` | first edge 0.574 us, settle 2.416 %, state 0.076 %, no refire | `startup_settle` missed | |
| `signoff sim signoff/tansy.toml range --corner slow -j 3` | six samples at 1.2 V and 27 C: f(30) 1.9925 to 2.1436 MHz, f(1) 1.291 to 1.3674 MHz, largest step 2.008 to 2.135 %, compression 14.61 to 24.71 % | `range_high` missed by sample 6 | |
| `signoff sim signoff/tansy.toml range --corner fast -j 3` | six samples: f(1) 1.8019 to 1.935 MHz, largest step 1.914 to 2.058 % | all met | |
| `signoff sim signoff/tansy.toml drift --corner fast --at vdd=1.1 --at temp=-40` | worst of codes 0, 16 and 31: 5.424 % | `drift` met, stretch `drift_tight` missed | 63.0 |
| `signoff sim signoff/tansy.toml supply --corner typical --samples 0` | 5.599 uA at code 31 | met, below 5.641 uA | 66.9 |
| `signoff sim signoff/tansy.toml iref --corner typical --samples 0` | 0.304 % | stretch `iref_shift` met | 74.7 |
| `signoff sim signoff/tansy.toml iref --corner slow --samples 0` | 0.646 % | stretch `iref_shift` met | 70.8 |
| `signoff sim signoff/tansy.toml iref --corner fast --samples 0` | 0.445 % | stretch `iref_shift` met | 91.2 |
| `signoff sim signoff/tansy.toml leakage --corner fast` | 31.995 nA, of it 6.515 nA in the bias block | met | |
| `signoff sim signoff/tansy.toml model --corner typical` | 0.153 % | met | |
| `signoff run signoff/tansy.toml --only faults` | model_match 10.602 to 18.846 % with the comparators on VBPC, supply_off 1039.322 nA with the IBIAS switches tied on, and the three controller faults failing `logic_bench`, each in its own faulted run; the run was stopped during its run of the clean design, which it makes one bench at a time | each of the five rows failed on its fault | |

Not run on the change: `range` at typical, `drift` at typical and slow and at the other supply and temperature ends of fast, `trim`, `noise`, the model at slow and fast, `make crossings` and `make montecarlo`.

## 4 What was tried

The first drawn state is kept as `first_state.patch`, which applies to the same commit; the planted comparator fault inside it was written before its comparators were enabled by RUN and no longer applies to its own core. It had no cascode, a kick that pulled VBIAS to VSS and 27 resistor segments, and the figures of its extracted core are in design note 7.3. Its overshoot after the gap came to 3.174 % at slow, because the fourfold NMOS's drain moves with VDD. DC sweeps of the loop alone from 1.1 to 1.32 V (scratch decks, not kept) gave a current rise of 8.66 % at ss and -40 C and 7.03 % at tt and 27 C, and doubling the NMOS or the PMOS lengths left 7.5 to 9.1 %. The stacked diode and the cascode cut it to at most 0.78 % in the same sweeps. An intermediate state with the cascode and the kick to VSS (not kept) gave an overshoot of 2.195 % at slow and a start-up settling of 2.115 % at typical, and the kick into the NMOS diode of the present state brought the settling at typical to 1.615 %.

Larger bias devices, which would cut the bias block's own mismatch, settled too slowly after the kick in the first state: with the mirror at 0.6/16 um the settling read 4.644 % at typical and 5.004 % at slow (sizes edited in the extracted netlist), and with all four devices at twice the area 2.412 % and 2.188 % (a layout of its own). A larger input pair (2/1 and 4/1 um), drawn and run in scratch steady decks without mismatch, slowed the comparator and moved f(30) at slow to 2.0155 MHz.

## 5 What is open

- The compression came to 16.25 to 17.19 % without mismatch on the review's schematic and 14.61 to 24.71 % over the six samples at slow, against about 11 % for the built core and the architecture's bound of 12 % on the delay share. The comparator runs slower on its PTAT tail, and the latch delay node takes a step from the coupling of its own enable when the delay starts. The range margin at slow went with it.
- The comparator's deliberate offset spreads by 7.4 mV (one sigma) in the review's 30 schematic copies, and the bias block's small devices add their own spread.
- The start-up settling at fast is 2.416 %, because the kick still overdrives the loop. A kick that releases at the operating point would also allow larger bias devices.
- The worst drift of the built core is 2.501 %. The change reached 5.424 % at fast, 1.1 V and -40 C, beyond the 4 % stretch row, because the bias is PTAT and the comparator's delay follows it.
