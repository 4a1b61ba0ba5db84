# TANSY bias change, drawn and not adopted

## 1 Contents

`bias_change.patch` holds a bias and delay change of the core that takes the comparators and the latch delays off IBIAS (design note 7.3). It applies to commit 6c3388d and changes the schematics, the core layout, the wire loads, the benches that name the core's nets and the planted comparator fault alike. The change was drawn and extracted, and it is clean in DRC and LVS, but it is not adopted: it meets the field gap and the reference shift, and misses the overshoot after the gap at slow and the code 30 frequency of one mismatch sample at slow. Design review section 11 gives the review that was run on its schematic before it was drawn.

The patch makes these changes.

| Block | Change |
| --- | --- |
| `tansy_bias` (new) | weak-inversion beta multiplier, PMOS mirror 0.15/4 um over an NMOS diode 1/2 um and a fourfold NMOS 4/2 um, about 40 nA a branch; EN switch in the resistor leg, clears at EN low, a kick from the DAC's boost with its own clear |
| `tansy_rbias` (new) | 1.35 Mohm of rppd in 27 segments, outside the drawn core like `tansy_rref` |
| `tansy_comp` | tail 0.51/2 um from VBIAS; input pair 1/0.5 um (ramp) and 2/0.5 um (VREF), which trips about n Vt ln 2 below VREF; enabled by RUN |
| `tansy_latch` | each delay node precharged to a replica level, charged by four times the bias current and read by an NMOS detector whose load carries half of it, so that it trips n Vt ln 4 above the start; MIM 2 um square; enabled by RUN |
| `tansy_dac` | RUN, that is EN and not the boost, and EN_N and the boost brought out |
| `tansy_core`, `tansy` | the bias block, the RBIAS pin and the bias resistor |

## 2 Rebuilding the change

The change needs a clone of its own, because the build and every run folder are written inside it.

```
git clone . ../tansy_bias_change
cd ../tansy_bias_change
git checkout 6c3388d
git apply records/bias_change/bias_change.patch
make netlists layout
signoff run signoff/tansy_core.toml --only drc,lvs
signoff sim signoff/tansy.toml field --corner slow --out /tmp/tansy_bias_change/field_slow
```

The runs below were made with the same commands in a copy of a working tree whose extracted core is the one that the patch builds, checked line by line against the netlist of `make layout` in such a clone. Every run is on the extracted core. A run with mismatch samples has no `--samples` option, and the others have `--samples 0` where the bench has samples.

## 3 Figures

The table gives each bench that was run, its figures and the row's verdict. The CPU time is the bench's own figure. The machine ran up to ten ngspice processes on eight cores at the time, so the times are high.

| Command | Figures | Rows | CPU (s) |
| --- | --- | --- | --- |
| `signoff run signoff/tansy_core.toml --only drc,lvs` | core area 59,936 um² | DRC and LVS pass | |
| `signoff sim signoff/tansy.toml field --corner typical` | sag 1.049 %, overshoot 0.684 %, ripple 1.057 %, no boost | all met | 149.9 |
| `signoff sim signoff/tansy.toml field --corner slow` | sag 0.315 %, overshoot 3.174 %, ripple 1.724 %, no boost | `field_overshoot` missed | 130.7 |
| `signoff sim signoff/tansy.toml field --corner fast` | sag 0.351 %, overshoot 0.002 %, ripple 0.751 %, no boost | all met | 178.5 |
| `signoff sim signoff/tansy.toml startup --corner typical` | first edge 0.682 us, settle 1.498 %, state 0.035 %, no refire | all met | |
| `signoff sim signoff/tansy.toml startup --corner slow` | first edge 0.805 us, settle 1.368 %, state 0.053 %, no refire | all met | |
| `signoff sim signoff/tansy.toml startup --corner fast` | first edge 0.568 us, settle 1.563 %, state 0.087 %, no refire | all met | |
| `signoff sim signoff/tansy.toml range --corner slow -j 3` | six samples at 1.2 V and 27 C: f(30) 1.9877 to 2.0951 MHz, f(1) 1.298 to 1.3528 MHz, largest step 2.063 to 2.101 % | `range_high` missed by sample 1 | |
| `signoff sim signoff/tansy.toml range --corner fast -j 3` | six samples: f(1) 1.828 to 1.9377 MHz, largest step 1.980 to 2.046 % | all met | |
| `signoff sim signoff/tansy.toml drift --corner fast --at vdd=1.1 --at temp=-40` | code 0, 16 and 31: -4.294, -5.636 and -6.708 % | `drift` met, stretch `drift_tight` missed | 61.2 |
| `signoff sim signoff/tansy.toml supply --corner typical --samples 0` | 5.331 uA at code 16, 5.606 uA at code 31 | met, below 5.641 uA | 83.5 |
| `signoff sim signoff/tansy.toml iref --corner typical --samples 0` | 0.288 % | stretch `iref_shift` met | 106.0 |
| `signoff sim signoff/tansy.toml iref --corner slow --samples 0` | 0.587 % | stretch `iref_shift` met | 93.9 |
| `signoff sim signoff/tansy.toml iref --corner fast --samples 0` | 0.239 % | stretch `iref_shift` met | 110.5 |
| `signoff sim signoff/tansy.toml leakage --corner fast` | 32.061 nA, of it 6.587 nA in the bias block | met | 5.7 |
| `signoff sim signoff/tansy.toml model --corner typical` | 0.147 % | met | |

Not run on the change: `range` at typical, `drift` at typical and slow and at the other supply and temperature ends of fast, `trim`, `noise`, the model at slow and fast, the planted faults, `make crossings` and `make montecarlo`.

## 4 What is open

- The bias current follows the supply. From the gap at 1.1 V to the overshoot at 1.32 V at slow it rose by 8.6 % in the review's schematic run. DC sweeps of the loop alone with its 27 resistor segments, from 1.1 to 1.32 V (scratch decks, not kept), put the cause in the fourfold NMOS, whose drain moves with VDD: its current rose 8.66 % at ss and -40 C and 7.03 % at tt and 27 C, and doubling the NMOS or the PMOS lengths left 7.5 to 9.1 %. An NMOS diode of 0.5/1 um stacked on the NMOS diode and a 2/1 um cascode on the fourfold NMOS, gated from that stack, cut the rise to 0.76 % at ss and -40 C, 0.58 % at tt and 0.78 % at ff and 85 C, and the current fell from 37.3 to 30.2 nA at tt, so the resistor would shrink to about 22 segments. That cascode has not been drawn or run in the oscillator.
- The range lost margin. The nominal compression rose to about 17 %, against the 11 % of the built core, and the comparator's deliberate offset spreads by 7.4 mV (one sigma) in 30 schematic copies, so one of the six samples at slow fell below 2.00 MHz at code 30. A larger input pair (2/1 and 4/1 um) was drawn and run in scratch steady decks with no mismatch, and it slowed the comparator, which moved f(30) at slow, 1.2 V and 27 C to 2.0155 MHz.
- Larger bias devices, which would cut the bias block's own mismatch, settle too slowly after the kick, because the kick pulls VBIAS far below its level before the heavier NMOS gate has risen. With the mirror at 0.6/16 um the start-up bench's settling read 4.644 % at typical and 5.004 % at slow, and with all four devices at twice the area (0.3/8, 1.4/2.8 and 5.6/2.8 um) 2.412 % and 2.188 %, against 2 %. The first of these ran on the extracted core with the two sizes edited in its netlist, the second on a layout of its own.
- The worst drift of the built core is 2.501 %. The change reached 6.708 % at fast, 1.1 V and -40 C, beyond the 4 % stretch row, because the bias is PTAT and the comparator's delay still follows it.
