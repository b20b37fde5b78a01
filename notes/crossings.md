# The corners' crossings (design review, second round, S5)

`make crossings`: the benches loop, noise, startup and channel at four crossings of the
specification's process, supply and temperature (crossings/lfp_crossings.toml), each run as
`signoff sim crossings/lfp_crossings.toml BENCH --corner C -j 2 --out build/crossings/BENCH.C`,
outside CI, on the extracted core with the schematic blocks around it. Figures read from each
run's log (build/crossings/BENCH.C.log).

## Run of 2026-12-25, 15:47-16:02 (vclamp at 23/36 of vdd)

The sixteen commands of `make crossings`, started together instead of one after another (a
script in /tmp; the same command lines), in /work/main with cir/lfp_bias.spice at 23/36 (the
commit after d07378f). Every row of the four benches met at every crossing:

| crossing | loop: pm / cm_pm, 0 C; 70 C (deg) | noise 0 / 70 C (uVrms) | startup (us) | channel: function (dB), supply (uA) |
|---|---|---|---|---|
| ss_lv_cold_rclow | 103.7 / 63.4; 97.3 / 64.7 | 0.798 / 0.807 | 12.7 | 39.78, 101.9 |
| ff_lv_hot_rchigh | 95.5 / 69.3; 95.0 / 71.1 | 0.833 / 0.879 | 14.2 | 39.73, 68.7 |
| ff_hv_cold | 95.1 / 67.9; 95.0 / 68.9 | 0.797 / 0.846 | 15.3 | 39.81, 73.1 |
| ss_hv_hot | 95.9 / 67.9; 95.7 / 68.2 | 0.767 / 0.813 | 13.8 | 39.81, 93.1 |

This run was made with the restore switch's replica sink at l=10. The sink at l=5 (about half the
switch's resistance; notes/failures.md, trim settling attempt 4, 2026-12-25 22:00) touches only
the restore path, which loop, noise and startup hold open (its replica draws about 20 nA from each
OTA output instead of 10); the crossings were not run again with it.

Limits: pm >= 55, cm_pm >= 45 deg; noise <= 1.5 uVrms; startup <= 100 us; function 39-41 dB,
supply current <= 140 uA. The noise bench now holds the logic's outputs as static levels at
every crossing (bench noise as CI runs it), so ss_hv_hot has its figure too.

## Run of 2026-12-25, 01:21-03:09 (vclamp at 24/36), kept for the record

Run once, one command after another, while the working tree changed, so each line gives the time
its bench ran: before 02:02 the restore path's first cut (gate at 0 V, three chop periods); from
02:02 the replica-biased switch and from 02:07 lfp_ctrl's two windows; the noise bench ran in its
static-level form (no logic, nodesets) at every crossing but ss_hv_hot, where it ran with the logic.

Crossings: ss_lv_cold_rclow = (ss, 1.71 V, 0 C, res and cap low); ff_lv_hot_rchigh = (ff, 1.71 V,
70 C, res and cap high); ff_hv_cold = (ff, 1.89 V, 0 C); ss_hv_hot = (ss, 1.89 V, 70 C). Loop and
noise run at 0 and 70 C at each, as their rows do.

| crossing | bench (time) | row | figure | limit | status |
|---|---|---|---|---|---|
| ss_lv_cold_rclow | loop (01:22) | pm, cm_pm | 70 C: pm 97.5 deg; 0 C: no figure, "\|T\| peaks at 4.5e-7: no loop gain" | >= 55, >= 45 deg | missed at 0 C |
| ss_lv_cold_rclow | noise (01:22) | noise | 0.795 / 0.801 uVrms (0 / 70 C) | <= 1.5 uVrms | met |
| ss_lv_cold_rclow | startup (01:29) | startup | no figure: "the current is still outside the band at the end" | <= 100 us | missed |
| ss_lv_cold_rclow | channel (01:40) | function, supply_current | no figure: "the output does not follow the input at the end" | 39-41 dB, <= 140 uA | missed |
| ff_lv_hot_rchigh | loop (01:40) | pm, cm_pm | pm 95.1-95.6 deg, cm_pm 71.8-72.1 deg | >= 55, >= 45 deg | met |
| ff_lv_hot_rchigh | noise (01:41) | noise | 0.828 / 1.149 uVrms (0 / 70 C) | <= 1.5 uVrms | met |
| ff_lv_hot_rchigh | startup (01:48) | startup | 13.9 us | <= 100 us | met |
| ff_lv_hot_rchigh | channel (01:58) | function, supply_current | 39.77 dB, 68.7 uA | 39-41 dB, <= 140 uA | met |
| ff_hv_cold | loop (01:59) | pm, cm_pm | pm 95.2 deg, cm_pm 69.1-69.4 deg | >= 55, >= 45 deg | met |
| ff_hv_cold | noise (02:00) | noise | 0.806 / 0.865 uVrms | <= 1.5 uVrms | met |
| ff_hv_cold | startup (02:07) | startup | 14.6 us | <= 100 us | met |
| ff_hv_cold | channel (02:27) | function, supply_current | 39.82 dB, 73.1 uA | 39-41 dB, <= 140 uA | met |
| ss_hv_hot | loop (02:31) | pm, cm_pm | pm 95.8-96.0 deg, cm_pm 62.5-66.5 deg | >= 55, >= 45 deg | met |
| ss_hv_hot | noise (02:34, with the logic) | noise | no figure: ngspice "no such plot named noise1" (.noise did not run) | <= 1.5 uVrms | not measured (the logic's form of the bench; bench noise no longer holds the logic) |
| ss_hv_hot | startup (02:48) | startup | 11.7 us | <= 100 us | met |
| ss_hv_hot | channel (03:08) | function, supply_current | 39.83 dB, 93.1 uA | 39-41 dB, <= 140 uA | met |

## ss_lv_cold_rclow: the OTA held latched (mended)

Every block that misses there misses for one reason, found in scratch runs at that crossing: the
OTA's clamp gate vclamp, a ratio tap of vdd (24/36), sits only 0.57 V under vdd at 1.71 V, while
at ss, 0 C and res low the tail units' overdrive is at its largest and the clamps' turn-on voltage
at its highest. The clamps then cannot take the tail current before the tail runs out of room,
the OTA holds the latched state (inputs and outputs near vdd) from power-up, and the loop has no
gain (loop at 0 C), the bias current stays off its enabled value (startup: about 100 uA per copy
against 94 uA) and the channel does not follow (channel). A mend tried in a scratch copy places
vclamp by a replica of a tail unit and two clamp fingers, at the same distance under the latch edge
at every corner; its first try read 991 us for the bias start-up at that crossing (limit 100 us),
but that bench's four copies then shared one input pair, which alone gave 991 us at ss on the
design as it is (notes/failures.md, start-up bench), so the try was not judged and not kept.
The mend kept (notes/failures.md): vclamp one segment lower on the same string, 23/36 of vdd, which
leaves the clamps room at that crossing; the table above is its run.
