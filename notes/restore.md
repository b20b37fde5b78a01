# The restore path (lfp_restore): what sits on gp/gn

Design review, second round, S3 (c): the path's off-state leakage at ff 70 C, its charge at release,
and the noise row with it in place.

## Off-state leakage, ff 70 C

`make restore-off` (that is `signoff sim runs/lfp_runs.toml restore_off --corner ff -j 1`), run on
2026-12-25 with the replica-biased switch (two pfet_01v8 w=1.68 l=0.5 per side, gate at vdd when
open), schematic of lfp_restore and lfp_bias, ff (1.89 V, 70 C, res/cap low), gmin 1e-18:

| figure | value |
|---|---|
| current into gn, gn = vcm + 10 mV, rst low | 18.4 fA |
| current into gp, gp = vcm - 10 mV | -18.4 fA |
| current into gn with 0 V across (common leakage) | -0.001 fA |
| off resistance, 20 mV over the differential current | 5.4e11 ohm |

Beside the pseudo-resistor's Rp of 0.94-1.0e12 ohm near 0 V at ff 70 C (its block runs,
cir/lfp_pseudor.spice), the open path brings the inputs' DC resistance to about 3.5e11 ohm, above
the 1e11 ohm that the noise and gain budgets of the architecture need. The first cut (gate at 0 V
when closed, w=0.42 l=10 devices) gave 1.23e12 ohm. Not run at the other corners (ff 70 C is the
leakiest of the three).

## Closed: loop margins

Bench loop_rst (rows pm_restore, cm_pm_restore) on the extracted core, 2026-12-25, `signoff sim
signoff/lfp.toml loop_rst --corner C -j 1`: differential phase margin 83.6 / 94.8 / 81.2 deg and
common-mode 68.0 / 69.5 / 65.5 deg at tt / ss / ff (limits 55 and 45) with the replica's sink at
l=10; with the sink at l=5 (about half the switch's resistance, trim settling attempt 4; a
scratch copy, `signoff sim signoff/lfp.toml loop_rst --corner tt,ss,ff`, 2026-12-25, evening)
76.4 / 92.1 / 71.1 deg and 66.2 / 67.8 / 65.1 deg. The CI's figures are in the README's table.

## Noise with the path in place

Bench noise includes lfp_restore, open (rst low), at every corner: the noise row holds with it
(0.77-0.85 uVrms at 0 and 70 C, runs of `signoff sim signoff/lfp.toml noise --corner C -j 1` at
tt, ss and ff on 2026-12-25, schematic blocks and the extracted core; CI's run is in the README's
table).
