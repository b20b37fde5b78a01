# Trim over mismatch samples (design review, second round, S1)

`make mismatch` (that is `signoff sim signoff/lfp.toml ripple --corner tt --samples 30 --schematic
--seed 2026 -j 3 --out build/mismatch`, then `python3 -m lfp.mismatch build/mismatch
build/mismatch/mismatch.md`) runs the production trim procedure (bench/ripple.py) on 30 mismatch
samples at tt, drawn with seed 2026 (CI's samples use the default seed), on the schematic core
(the same devices and mismatch as extracted, without the wiring's capacitance), with every
multi-copy device written `m=N mult=N` and each trim bit's cells as separate instances.

## Run of 2026-12-25: incomplete

The run was stopped after three of the 30 samples had finished (about 20 minutes a sample with
three jobs on the shared machine; the whole run did not fit the session beside CI). The three
finished samples, read from each sample's command.log (lfp.mismatch was not run: signoff writes
its values file only when the whole run ends):

| seed | trim code | slope (uV/code) | residue (uV) | ripple 0 C (mVpp) | ripple 70 C (mVpp) | in range |
|---|---|---|---|---|---|---|
| 20260001 | +5 | 103.9 | 31.9 | 1.17 | 1.79 | yes |
| 20260002 | -11 | 104.3 | -42.4 | 1.55 | 1.67 | yes |
| 20260003 | -2 | 104.0 | -28.0 | 0.76 | 0.97 | yes |

Samples 20260004 to 20260030 did not run. The spread of the code, the worst residue and whether
the range covers every seed are therefore not known from 30 seeds; the pending item
mismatch_30_seeds stays until the whole run is made.
