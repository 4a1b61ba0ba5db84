# TANSY supply and reference-shift attempts

## 1 Contents

The two stretch rows `supply_budget` and `iref_shift` are out of reach of the built core, whose comparators and latch delays are biased from IBIAS, as design notes 4.6 and 4.7 argue. Each of the six attempts behind that argument is kept here as a patch against commit a15e850, which changes the schematic and the core layout alike. `attempts.toml` gives for each attempt, and for the unchanged head as the reference, the DRC and LVS result, every `signoff sim` command as it was run, its figures, copied from the line that the run printed in its `command.log`, and its CPU time.

The attempts are listed below.

| Patch | Change |
| --- | --- |
| `supply_1_comparators_half.patch` | comparator tail and second stage, W 0.68 to 0.34 um |
| `supply_2_comparators_and_latch_half.patch` | the same, and the latch delay sources, W 2.6 to 1.3 um |
| `supply_3_comparators_quarter.patch` | comparator tail and second stage, W 0.68 to 0.17 um |
| `shift_1_comparators_double.patch` | comparator tail and second stage, W 0.68 to 1.36 um |
| `shift_2_latch_double.patch` | latch delay sources, W 2.6 to 5.2 um |
| `shift_3_comparators_and_latch_double.patch` | both, at 1.36 and 5.2 um |

Every run is on the extracted core with no mismatch samples. The supply attempts ran `supply` at typical and `range` at slow, and the shift attempts `iref` at fast and `range` at slow and fast. The range rows are judged at 1.2 V and 27 C at each process corner, so `range` ran there with `--at` and once more at the corner's own supply and temperature.

## 2 Rerunning an attempt

An attempt needs a clone of its own, because the build and every run folder are written inside it.

```
attempts=$PWD/records/attempts
git worktree add --detach ../tansy_supply_1 a15e850
cd ../tansy_supply_1
git apply $attempts/supply_1_comparators_half.patch
make netlists layout
signoff run signoff/tansy_core.toml --only drc,lvs
signoff sim signoff/tansy.toml supply --corner typical --samples 0 --out /tmp/tansy_attempts/supply_1/supply_typical
signoff sim signoff/tansy.toml range --corner slow --samples 0 --at vdd=1.2 --at temp=27 \
    --out /tmp/tansy_attempts/supply_1/range_slow_at
```

The commands start in the project's root. The patch is read from the present tree, so that the recorded patch is the one applied. The figures are in `spec/BENCH/CORNER/command.log` under each `--out` folder (the folder is `slow_temp_27.0_vdd_1.2` for a run with `--at`). `signoff sim` prints only the first figures of a range run. A range run takes about 4 CPU minutes, a supply or iref run about 1.5.
