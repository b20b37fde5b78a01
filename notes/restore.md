# The restore path (lfp_restore): what sits on gp/gn

Design review, second round, S3 (c): the path's off-state leakage at ff 70 C, its charge at release,
and the noise row with it in place; case 3: the path must lift the inputs from near vss.

## Off-state leakage, ff 70 C

`make restore-off` (that is `signoff sim runs/lfp_runs.toml restore_off --corner ff -j 1`), run on
2026-12-26 with the PMOS pair and the NMOS beside it (cir/lfp_restore.spice), schematic of
lfp_restore and lfp_bias, ff (1.89 V, 70 C, res/cap low), gmin 1e-18:

| figure | value |
|---|---|
| current into gn, gn = vcm + 10 mV, rst low | 34.7 fA |
| current into gp, gp = vcm - 10 mV | -39.6 fA |
| current into gn with 0 V across (common leakage) | 0.001 fA |
| off resistance, 20 mV over the differential current | 2.7e11 ohm |

With the PMOS pair alone (the same bench, 2026-12-25) the off resistance was 5.4e11 ohm (18.4 fA);
the NMOS beside each pair adds the rest (not split here between its channel and its junctions):
at w=1.68 it gave 1.4e11 ohm (66-80 fA), at w=0.42, kept, 2.7e11 ohm. Beside the pseudo-resistor's Rp of 0.94-1.0e12 ohm near
0 V at ff 70 C (its block runs, cir/lfp_pseudor.spice), the open path brings the inputs' DC
resistance to about 2.1e11 ohm, above the 1e11 ohm that the noise and gain budgets of the
architecture need. Not run at the other corners (ff 70 C is the leakiest of the three).

## Closed: the lift from below and the loop margins

A scratch deck of lfp_restore with lfp_bias (op/on at vcm, rst high, gn swept; 2026-12-26,
`signoff sim` on a scratch configuration at tt, ss, ff): near 0 V across the path is 17.4 / 35.3 /
11.6 Mohm at tt / ss / ff; an input 0.1 V above vss draws 15 / 16 / 14 uA (the NMOS), one 200 mV
under its output 136 / 177 / 98 nA. The PMOS pair alone gave 1.4 / 0.43 / 2.6 nA anywhere
from 0 to 0.6 V.

Bench loop_rst (rows pm_restore, cm_pm_restore), extracted core, `signoff sim signoff/lfp.toml
loop_rst --corner tt,ss,ff`, 2026-12-26: differential phase margin 70.3 / 85.3 / 65.9 deg, common
mode 65.9 / 67.6 / 64.8 deg (limits 55 and 45). The CI's figures are in the README's table.

## Noise with the path in place

Bench noise includes lfp_restore, open (rst low), at every corner: the noise row holds with it
(CI's run at every corner, in the README's table).
