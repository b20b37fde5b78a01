# Trim over mismatch samples (design review, second round, S1)

`make mismatch` (that is `signoff sim signoff/lfp.toml ripple --corner tt --samples 30 --schematic
--seed 2026 -j 3 --out build/mismatch`, then `python3 -m lfp.mismatch build/mismatch
build/mismatch/mismatch.md`) runs the production trim procedure (bench/ripple.py) on 30 mismatch
samples at tt, drawn with seed 2026 (CI's samples use the default seed), on the schematic core
(the same devices and mismatch as extracted, without the wiring's capacitance), with every
multi-copy device written `m=N mult=N` and each trim bit's cells as separate instances.

## Run of 2026-12-25, 15:00-15:46: all 30 samples

`make mismatch MISMATCH_JOBS=6` in /work/main at commit d755a0e (six samples at a time, one
ngspice thread each), 46 minutes. The design then still had vclamp at 24/36 of vdd; it moved to
23/36 right after this run (notes/failures.md, the crossing), which this table does not include.
The table below is what `python3 -m lfp.mismatch build/mismatch build/mismatch/mismatch.md` wrote,
copied unchanged (a generated table; its generator is lfp/mismatch.py):

| corner | seed | trim code | slope (uV/code) | residue (uV) | ripple 0 C (mVpp) | ripple 70 C (mVpp) | in range | reason |
|---|---|---|---|---|---|---|---|---|
| tt | 20260001 | -3 | 102.8 | 30.39 | 0.842 | 1.005 | yes |  |
| tt | 20260002 | +3 | 102.8 | -13.08 | 0.8087 | 0.9968 | yes |  |
| tt | 20260003 | -4 | 105 | 34.94 | 0.909 | 1.07 | yes |  |
| tt | 20260004 | -7 | 102.9 | -5.692 | 1.304 | 1.277 | yes |  |
| tt | 20260005 | +12 | 103.4 | 45.04 | 0.5109 | 0.6685 | yes |  |
| tt | 20260006 | -6 | 103 | 9.559 | 0.9209 | 0.6731 | yes |  |
| tt | 20260007 | +4 | 103.3 | 9.927 | 0.7094 | 0.676 | yes |  |
| tt | 20260008 | -5 | 104.4 | -47.12 | 0.3252 | 0.4752 | yes |  |
| tt | 20260009 | -6 | 102.6 | 7.693 | 0.6977 | 0.6699 | yes |  |
| tt | 20260010 | +5 | 103.8 | 26.1 | 1.359 | 1.713 | yes |  |
| tt | 20260011 | -4 | 103.1 | 42.75 | 0.4063 | 0.2178 | yes |  |
| tt | 20260012 | -10 | 103.2 | -3.195 | 0.629 | 0.558 | yes |  |
| tt | 20260013 | -1 | 104.4 | -20.73 | 1.308 | 1.661 | yes |  |
| tt | 20260014 | +1 | 107.3 | 53.05 | 0.6179 | 0.8176 | yes |  |
| tt | 20260015 | +13 | 103 | -42.74 | 1.2 | 1.252 | yes |  |
| tt | 20260016 | +0 | 104.5 | 18.89 | 1.434 | 2.173 | yes |  |
| tt | 20260017 | +16 | 102.6 | 46.12 | 0.841 | 0.9187 | yes |  |
| tt | 20260018 | +9 | 102.3 | 16.87 | 1.194 | 1.126 | yes |  |
| tt | 20260019 | +1 | 103.7 | 23.7 | 0.2604 | 0.4134 | yes |  |
| tt | 20260020 | -13 | 103.3 | -42.06 | 1.515 | 1.682 | yes |  |
| tt | 20260021 | +6 | 104.2 | -39.77 | 0.5588 | 0.6222 | yes |  |
| tt | 20260022 | -4 | 102.8 | 49.4 | 0.278 | 1.108 | yes |  |
| tt | 20260023 | +3 | 103.3 | 11.81 | 1.028 | 1.352 | yes |  |
| tt | 20260024 | -12 | 103.6 | -15.58 | 0.3773 | 0.1917 | yes |  |
| tt | 20260025 | +11 | 103.7 | -5.353 | 0.796 | 0.9396 | yes |  |
| tt | 20260026 | -11 | 103.6 | 45.21 | 0.472 | 0.5227 | yes |  |
| tt | 20260027 | -3 | 103.5 | -20.86 | 0.7912 | 0.6409 | yes |  |
| tt | 20260028 | +3 | 102.9 | -42.43 | 0.3653 | 0.2443 | yes |  |
| tt | 20260029 | +5 | 104.4 | 35.64 | 1.058 | 1.453 | yes |  |
| tt | 20260030 | +0 | 101.7 | -42.79 | 1.337 | 1.65 | yes |  |

- netlist (values.csv): schematic
- samples: 30; out of range or failed: 0
- trim code over the 30 that converged: min -13, max +16, mean +0.10, sigma 7.54 (sample standard deviation, n - 1)
- worst residue: 53.05 uV (seed 20260014)
- worst ripple at 0 C: 1.515 mVpp (seed 20260020); at 70 C: 2.173 mVpp (seed 20260016)
- worst ripple (worse of 0 and 70 C): 2.173 mVpp (seed 20260016)

Read from it: every one of the 30 samples trims inside the range (codes -13 to +16 of -31..+31,
sigma 7.5 codes, so the range is about four sigma each side); the worst residue is 53 uV at the
output (under half of that sample's 107 uV step, as a search that ends on the nearest code
leaves); the trimmed ripple is at most 2.2 mVpp at 70 C against the 60 mVpp limit. No seed failed
or fell outside the range. The seeds 20260001-20260003 trim to other codes than in the earlier
partial run (+5, -11, -2 then, 03:55): the channel's netlist changed between the two runs, among
other things the order of lfp_chan_open's blocks (09:34), which sets the order in which a sample
draws its mismatch; that this is the whole cause was not traced.
