# The restore path (lfp_restore): what sits on gp/gn

Design review, second round, S3 (c): the path's off-state leakage at ff 70 C, its charge at release,
and the noise row with it in place.

## Off-state leakage, ff 70 C

`make restore-off` (that is `signoff sim runs/lfp_runs.toml restore_off --corner ff -j 1`), run on
2026-12-25, schematic of lfp_restore and lfp_bias, ff (1.89 V, 70 C, res/cap low), gmin 1e-18:

| figure | value |
|---|---|
| current into gn, gn = vcm + 10 mV, rstb at vdd | 8.11 fA |
| current into gp, gp = vcm - 10 mV | -8.10 fA |
| current into gn with 0 V across (common leakage) | 0.006 fA |
| off resistance, 20 mV over the differential current | 1.23e12 ohm |

Beside the pseudo-resistor's Rp of 0.94-1.0e12 ohm near 0 V at ff 70 C (its block runs,
cir/lfp_pseudor.spice), the open path brings the inputs' DC resistance to about 5.5e11 ohm, above
the 1e11 ohm that the noise and gain budgets of the architecture need. Not run at the other corners
(ff 70 C is the leakiest of the three).
