# Bench wall times

## On the extracted core (2026-12-25)

Since the channel's sign-off runs on the extracted core (536 devices: every finger of the drawn
core is its own device, where the schematic writes `m=N mult=N` instances, about 100), a transient
of one channel takes about 1 minute of simulation per millisecond alone on this machine (8 cores),
against about 18 s on the schematic, and 3-5 minutes under load (eight to eleven ngspice runs at
once). Times read off the run folders of `.ci/run` in a fresh clone (started 2026-12-25 04:02,
`signoff run signoff/lfp.toml`, one ngspice thread a run, eight at once, other runs sharing the
machine):

| bench | runs | one run under CI's load | what it simulates |
|---|---|---|---|
| noise | 6 | 4-8 s | .op, .noise, .ac and a 1 ms settling transient, no logic |
| loop | 6 | 36-127 s | .op and four .ac sweeps |
| settle | 6 | 17-22 min | 4.3 ms |
| gain | 3 | over 30 min (22 ms) | not finished when this was written |

Runs alone (`signoff sim signoff/lfp.toml BENCH --corner C -j 1`, other runs sharing the machine):
trimstep (three channels, 4.5 ms) about 50 minutes at each corner; one ripple sample (seven 2 ms
captures) 15-30 minutes; loop_rst about 2 minutes.

A whole CI run therefore takes hours, far over the 30 minutes aimed at: the transient benches'
work is about 875 channel-milliseconds (ripple 24 samples x 7 captures x 2 ms, psrr 24 x 12 ms,
gain 3 x 22 ms, channel and recover 3 x 14 ms each, trimstep 3 x 3 channels x 4.5 ms, settle 6 x
4.3 ms, start-up and psrr_hf). signoff/lfp.toml sets patience = 4 and minutes on the long benches
so that no run meets a time-out. Not tried yet: a faster solver (ngspice's KLU reached a 3-channel
operating point in under two minutes where the default solver stepped gmin for several, and its
transient ran at about 5 minutes a millisecond of three channels under load, against about 11 for
the default solver in another run under a like load: not a clean comparison; it breaks .noise), and merging the drawn
core's parallel fingers in the netlist that the benches simulate.

The run of .ci/run started at 04:02 had not finished when the session ended (it ran with the
default 30-minute time-out, before the minutes and patience settings; its gain runs were still
going at 35 minutes); its figures so far are in the README.

## On the schematic (2026-12-24)

From the whole run `signoff run signoff/lfp.toml` of 2026-12-24 on this machine (8 cores, one
ngspice thread a run), read off the times of each run folder's first and last files under
build/signoff/lfp/spec/. Schematic netlists (no extraction yet). "runs" counts corners, temperatures
and mismatch samples.

| bench | runs | tt run (s) | longest run (s) | what it simulates |
|---|---|---|---|---|
| loop | 6 | 5 | 6 | .op and four .ac sweeps (Tian, DM and CM) |
| noise | 6 | 17 | 17 | .op, .noise and .ac |
| startup | 3 | 47 | 69 | four channels, 1.3 ms |
| settle | 6 | 57 | 68 | 3.3 ms, 0.2 us max step |
| channel | 3 | 105 | 122 | 14 ms from power-up |
| psrr | 24 | 107 | 118 | 12 ms, mismatch samples |
| ripple | 24 | 116 | 116 | trim search: about 6 runs of 1.05 ms each |
| recover | 3 | 125 | 125 | 14 ms |
| psrr_hf | 3 | 175 | 196 | 1.5 ms at 25 ns max step |
| gain | 3 | 187 | 198 | 22 ms |

The spec check of that run took 974 s in all; the planted fault (loop at every corner) 8 s.
A whole CI run (.ci/run in a fresh clone with an empty HOME, 2026-12-24) took 1019 s.
