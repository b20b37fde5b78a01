# Bench wall times

## The restore path's NMOS and the benches from a power-down and a cold start (2026-12-26, evening)

What the change adds to every run: lfp_restore's NMOS, its replica and source and the mux of its
gate are eight devices more, and the PMOS replica's sink four fewer (four l=10 where eight l=5
were): bench gain at tt took 176.0 s against 173.6 s for the landed design, two runs side by side
on the same machine (an intermediate cut with the same devices; a cut with twenty added devices
took 162.6 against 149.0 s, 9 %, and was not kept: notes/failures.md). Bench gain runs 11.52 ms
(the window from 1.5 ms after EN) where it ran 11.3; bench channel 6.3 ms (the 1 ms supply ramp
and EN at 1.1 ms) where it ran 5.3, on the kit cells; the Cfb fault now reruns bench recover (6 ms)
at each corner in place of bench gain (11.3 ms).

Two whole `.ci/run`s on this session's machine that evening, each in a fresh clone with an empty
HOME and shared/ beside it, the machine otherwise idle: the new commit first, then the landed one
as the baseline. This machine ran the same benches 1.4 to 1.9 times slower than the morning's run
(07:40, the table below), and its speed moved between the two runs too (bench ripple's 24 samples
took 3,921 s in the first, 5,488 s in the second; their trim searches differ, the mismatch draws
having moved), so what the pair can show is that the change adds no cost beyond that spread:

| | commit e701e36 (this change), 18:47:37 | commit c3e3c5e (landed), 19:38:41 |
|---|---|---|
| `.ci/run`, exit 0 in | 2945 s | 2992 s |
| spec check of signoff/lfp.toml | 2023 s, 28 of 28 | 2194 s, 25 of 26 |
| faults | 905 s, 5 of 5 | 782 s, 5 of 5 (its last 8 minutes beside `make powerup`'s three runs) |
| ngspice time, spec / faults / lfp_core | 16,924 / 1,798 / 223 s | 18,134 / 1,902 / 240 s |
| ngspice time, all (the trim fault's DC tests not read) | 18,944 s | 20,276 s |

ngspice time a bench (lfp.runtime), first / second run: psrr 4,432 / 4,382; ripple 3,921 / 5,488;
views 1,796 / 1,607; channel 1,655 / 1,326; trimstep 1,397 / 1,306; model 1,174 / 1,140; settle
740 / 871; gain 630 / 765; psrr_hf 441 / 449; recover 394 / 392; startup 150 / 200; loop, noise,
loop_rst 193 / 209; faults: views port order 1,139 / 989, Cfb 404 (bench recover) / 656 (bench
gain), CMFB load split 254 / 257; core_loop 223 / 240. Scaled by the baseline to the morning's run
(1,770 s, about 11,510 s of ngspice time), the change would take about 1,740 s and 10,750 s there;
with the evening's spread between runs, anywhere near the morning's figures. Not measured on the
machine that gives CI its verdict.

The review's mends (commit f59c805: the benches' start checks, bench channel saving v(vdd), and a
sixth planted fault, tests/faults/restore_nmos_gate_stuck.patch, three runs of bench gain) ran
after both, 2026-12-26 20:55:50, the same way: exit 0 in 2850 s, spec 2013 s (28 of 28), faults
819 s (6 of 6); ngspice time 16,728 s spec, 2,210 s faults (the new fault 585 s), 202 s lfp_core:
about 19,140 s. Its figures equal the 18:47 run's but the views row's, which moved by under
0.004 dB, 0.0002 mV and 0.001 % between the two runs of the same design (lfp_ctrl co-simulated in both).

## The co-simulated logic: CI within its budget (2026-12-26)

Since 2026-12-26 every chopping bench but channel runs lfp_ctrl co-simulated (rtl/cosim.py,
README: the logic's two views). The whole `.ci/run` in a fresh clone with an empty HOME and
shared/ beside it, started 2026-12-26 06:46:57 at commit a6d7236, the machine to itself: exit 0 in
1626 s (spec check 1182 s, faults 435 s, signoff/lfp_core.toml beside them). Its ngspice time,
read by `python3 -m lfp.runtime` (make runtime) from its run folders: each run's log's last write
less its deck's (signoff's run.sp and run.log, lfp.deck's NAME.sp and NAME.log), summed a bench.
The faults' runs are in build/signoff/lfp/faults/NAME/run/; the trim fault's DC tests run in a copy
that signoff removes, so they are not read (about 20 s: three 6.6 s runs in a scratch run of
2026-12-26). Where a bench runs two or three ngspice processes at once (views, trimstep), each
run's time is its own wall time, so the machine's load lengthens it.

| bench | runs | ngspice s, 2026-12-26 06:46 | ngspice s, 2026-12-26 07:40 | ngspice s, 2026-12-25 11:05 (kit cells) | each run now |
|---|---|---|---|---|---|
| ripple | 24 samples, 167 runs | 2 600 | 2 720 | 13 233 | DC test, then 3-5 captures of 1.8 ms, each 10-26 s |
| psrr | 24 | 2 480 | 2 531 | 12 139 | 11.3 ms, 90-110 s |
| views | 3 x 2 | 940 | 946 | (new) | kit cells 4.25 ms, up to 243 s; co-simulated, about 60 s |
| trimstep | 3 x 3 | 844 | 890 | 3 485 | three one-channel runs of 4.5 ms side by side, up to 110 s |
| channel | 3 | 726 | 824 | 802 | kit cells, 5.3 ms from power-up, up to 258 s |
| model | 4 samples, 76 runs | 685 | 725 | 2 478 | block runs, then the trim as bench ripple runs it |
| settle | 6 | 457 | 438 | 2 014 | 3.8 ms (4.3 ms before), up to 84 s |
| gain | 3 | 378 | 355 | 1 524 | 11.3 ms, up to 127 s |
| recover | 3 | 216 | 215 | 2 005 (14 ms then) | 5.25 ms, up to 79 s (6 ms since b6b7e0b) |
| psrr_hf | 3 | 214 | 244 | 3 697 (25 ns steps then) | 1.5 ms at 100 ns, up to 86 s |
| loop, noise, loop_rst | 6, 6, 3 | 112 | 99 | under 200 | .op, .ac, .noise |
| startup | 3 x 4 | 55 | 100 | 1 549 | four one-copy runs of 1.3 ms, up to 6 s |
| spec check, all |  | 9 707 | 10 088 | about 45 000 |  |
| faults: views port order | 3 x 2 | 574 | 694 | (new) |  |
| faults: Cfb as two units | 3 | 409 | 403 | (row function then) | now row gain |
| faults: CMFB load split | 6 | 137 | 165 |  |  |
| signoff/lfp_core.toml: core_loop | 6 | 126 | 141 |  |  |
| the whole run |  | 10 954 read, about 10 970 with the trim fault | 11 491 read, about 11 510 with the trim fault | about 47 000 |  |

The budget is 1 800 s of wall time on eight cores and 12 000 s of ngspice time (so that two cores
fit in CI's 7 200 s); this run is 1 626 s and about 10 970 s. The run of the review's mends
(2026-12-26 07:40:21, commit b6b7e0b: d_cosim's delay 100 ps, bench recover over 6 ms, the views
and trimstep runs through lfp.deck.run_all), with shared/ beside the clone and the machine to
itself, took 1770 s (spec 1200 s, faults 559 s, the views fault's six runs 555 s of them) and about
11 510 s of ngspice time (the 07:40 column); the same benches ran 5-20 % longer than at 06:46
with no change to their decks but recover's, so the wall time has little margin left. The first whole run of the conversion
(2026-12-26 06:11, commit d1fe506) took 1998 s: spec 1304 s (9 146 s of ngspice time), faults
685 s, the views bench at 4.75 ms with its two views one after the other and its rows last among
the project's rows, so that its kit-cell run (211 s) was the spec check's tail and its planted
fault, which signoff gives one core of eight (five faults), ran six runs in a row (813 s). Then:
the views bench at 4.25 ms (the gain window moved up to 1.5 ms, the capture to 3.0 ms), its two
views side by side, its rows first among the project's, and trimstep's three channels side by
side: 1626 s.

What each cut was checked against, at tt (`signoff sim`, extracted core, 2026-12-26; kit-cell
figures from the decks of commit 8e9eff3~1 with the kit view, run the same day):

| bench | kit cells | co-simulated | wall s, kit -> co-simulated |
|---|---|---|---|
| gain | 39.825 dB | 39.870 dB (the DFT's grid, notes/failures.md; 0.0001 dB apart on the simulator's points) | 362 -> 109 |
| psrr, nominal | 100.73 dB, gain 39.811 | 100.77 dB, gain 39.825 | 427 -> 107 |
| psrr_hf | 103.97 dB | 104.30 dB | 318 -> 71 |
| settle, 0 C | 5.258 us | 5.289 us (3.8 ms run: 5.287) | 278 -> about 65 |
| zin | 12.199 Mohm, -7.06 deg | 12.206 Mohm, -6.82 deg | 179 -> 57 |
| recover, the new timing | 39.970 dB | 39.982 dB | 184 -> 58 |
| ripple, samples 1 / 2 | code 2 / 3, 1.408 / 1.704 mVpp | code 2 / 3, 1.430 / 1.711 mVpp | 439 -> 125 (both) |
| trimstep | 1.209 % | 1.064 % (settled +31 code 5 uV apart) | 893 -> 57 |
| startup | 11.79 us | 12.55 us (the 2 us step, notes/failures.md) | 320 -> 25 |

Cuts tried and dropped: max steps of 10 and 20 us on gain and psrr, and 5-20 us on a ripple capture
(the same figures, no time saved: the chop edges set the step); psrr's window from 1.05 ms (2 %);
psrr_hf on the early clocks (its figures moved 0.2 and 1.6 dB); PHI1's edges as 1 ns PWL segments
for the co-simulated view (ch1 within 0.1 ns of the kit cells' for 13 % more time points).

## What a channel transient costs (2026-12-25, before the co-simulated logic)

Every transient bench simulates the whole channel: the analog blocks (the extracted core, 235
instances once its parallel fingers are merged, and the schematic blocks around it) and lfp_ctrl at
transistor level, about 720 transistors of kit cells. Timed with ngspice's `rusage all` on decks
that signoff built, one ngspice thread each, with three to five other runs on the machine's eight
cores:

| deck (tt, 27 C) | simulated | time points | analysis time | note |
|---|---|---|---|---|
| settle, schematic core, old lfp_ctrl (1012 transistors) | 0.5 ms, max step 0.2 us | 3423 | 82 s | |
| the same, Magic's extraction unmerged | 0.5 ms | 3439 | 103 s | |
| the same, extraction merged (m=N mult=N) | 0.5 ms | 3438 | 80 s | |
| the same, merged, KLU solver | 1 ms, max step 2 us | - | over 4 min (stopped) | slower, and breaks .noise |
| the same, merged, `bypass=1` | 1 ms, max step 2 us | 2422 | 49 s against 58 s | output off by 0.2-0.5 mV: not used |
| ripple capture, code 0, sample 1, max step 0.5 us | 2 ms | - | 155 s (8 runs at once) | signed ripple -613.354 uV, 1.2446 mVpp |
| the same, max step 2 us | 2 ms | 4544 | 89 s | -613.357 uV, 1.2448 mVpp |
| the same, max step 5 us | 2 ms | 3987 | 76 s | -613.352 uV, 1.2450 mVpp |
| the same, 5 us, reltol 1e-3 | 2 ms | 2745 | 64 s | -611.942 uV: not used |
| the same, 5 us, PHI2 as plain ramps | 2 ms | 3472 | 87 s (more load) | -613.584 uV, 1.2458 mVpp |
| psrr, sample 1, max step 5 us | 12 ms | 22698 | 442 s | 100.54 / 99.54 dB, gain 39.803 dB |
| psrr, sample 1, max step 2 us (signoff sim) | 12 ms | - | - | 100.50 / 99.54 dB, gain 39.803 dB |

About two thirds of each time point's cost is the devices' evaluation, and about two thirds of the
time points fall in the 10 ns chop edges (about 90 each, 16 edges a millisecond): the logic's
switching and the 1 ns PWL segments that keep lfp_ctrl's flops from racing (notes/failures.md).

## What the sign-off ran until 2026-12-25

Per corner and sample, after the changes of 2026-12-25 (notes/failures.md, CI over its two hours),
all with lfp_ctrl's kit cells:

| bench | runs | each |
|---|---|---|
| ripple | 24 (8 seeds x 3 corners) | a DC test of the trim (two .op, seconds), then three or four 2 ms captures at 27 C and the trimmed code at 0 and 70 C |
| psrr | 24 | 12 ms |
| model | 4 (tt) | block runs (.op, .ac, .noise: under a minute), then the trim as bench ripple runs it |
| gain | 3 | 12 ms |
| channel | 3 | 5.3 ms from power-up |
| recover | 3 | 14 ms |
| settle | 6 | 4.3 ms at max step 0.2 us |
| trimstep | 3 | three channels for 4.5 ms |
| psrr_hf | 3 | 1.5 ms at max step 100 ns (25 ns until 2026-12-25, 15:20) |
| startup | 3 | four channels for 1.3 ms |
| loop, noise, loop_rst | 6, 6, 3 | AC, noise and operating points, seconds to a minute |
| logic, flow | 1, 1 | Icarus (seconds); OpenROAD on sky130hd (about 1.5 minutes) |
| faults | 4 in lfp.toml | load split (loop, every corner), logic (Icarus), Cfb (channel, every corner), trim sign (ripple's DC test, every sample) |

## Whole CI runs

- 2026-12-24, schematic core, before the restore path: `.ci/run` in a fresh clone, 1019 s.
- 2026-12-25 (previous session): on the extracted core with the 16-flop lfp_ctrl, not finished in
  the two hours that CI allows.
- 2026-12-25 09:34, `.ci/run` in a fresh clone at commit 43e8942 (before the short first chop
  period, the search's neighbour skip and the cuts below), with three to five scratch runs sharing
  the eight cores for most of it; stopped at 81 minutes, with ripple done and psrr at 23 of 24
  runs begun, when its pace showed a whole run would pass the two hours. Minutes a run (median,
  longest), read off its run folders: gain 13.3 (13.5), settle 13.2 (13.9), loop 0.5, noise under
  0.1, ripple 13.0 (17.5) a sample, psrr 10.5 (12.4). Then cut: the nominal corners' model runs
  without the transistors' trim, ripple captures of 1.8 ms (short first chop period) and the
  search's neighbour skipped when the computed code's residue is under a quarter of a code, gain
  and psrr over 11.3 ms (the same short first period, windows from 1.3 ms), settle at a 0.5 us max
  step.
- 2026-12-25 11:05, `.ci/run` in a fresh clone at commit 278d617 with the machine to itself: the
  spec check of signoff/lfp.toml took 5773 s (its own count), the whole `.ci/run` 6188 s, with signoff/lfp_core.toml not reached (the loop over the
  configurations stopped at lfp.toml's failure). It found
  the start-up bench's shared inputs (row startup missed at tt and ss; bench mended, notes/failures.md)
  and read trim_settle at ss as 23.8 % (pending). Its tail was the rows that signoff/lfp.toml adds
  after the locked ones (trimstep about 18 minutes, recover 13), then the faults (406 s), two of
  which counted as not caught: a row left without a figure is no catch. Since then: recover over 5 ms (one 300 Hz period; the channel followed
  again within 0.25 ms at every corner), and signoff/lfp_core.toml beside signoff/lfp.toml (make
  signoff), for the tail.
  The faults mended (the channel bench gives its gain when the channel does not follow; the trim
  fault checked by the ripple bench's DC test at the three corners, seconds); signoff/lfp_core.toml
  alone took 13 s (`signoff run`, SIGNOFF PASS, 2026-12-25 12:50). A whole run of the final commit
  was not made in this session: from the run above, less recover's 9 ms a corner, about 6000 s.
- Commit 188bd27 (the end of that session) landed: the project's CI ran `.ci/run` on it in 6840 s
  (the issues tool's record of the stop; its log is not kept for a run that passed), about 650 s
  more than the 6188 s above, on another machine and with recover already cut. 360 s under the
  two hours is too little margin.
- 2026-12-25, 15:00: the run folders of the 11:05 run (start and end times of each) show the spec
  check's 45 000 s of ngspice time packed on eight cores for 5773 s: ripple 13 233 s (24 runs),
  psrr 12 139 s (24), psrr_hf 3 697 s (3), trimstep 3 485 s (3), model 2 478 s (4 samples, 3
  nominal), settle 2 014 s, recover 2 005 s, startup 1 549 s, gain 1 524 s, channel 802 s, the
  rest under 200 s. The eight cores were busy to the end but for the last 900 s, when only
  trimstep and recover ran. The sample counts are the specification's; only a run's own length
  can be cut. psrr_hf's max step went from 25 to 100 ns, ten points a period of its 1 MHz tone:
  at tt (`signoff sim signoff/lfp.toml psrr_hf --corner tt -j 1`, in a scratch copy, 2026-12-25)
  410 s with six other runs on the machine, gain 38.982 dB and rejection 102.50 dB against
  38.982 and 102.48 dB from the CI run's 1199 s at 25 ns.
- 2026-12-25 16:03, `.ci/run` in a fresh clone with an empty HOME at commit f8f6ef9 (psrr_hf at
  100 ns, vclamp at 23/36): exit 0 in 7022 s; spec 6465 s (20 of 21 items, trim_settle at ss
  pending), faults 549 s (4 of 4), signoff/lfp_core.toml SIGNOFF PASS. One scratch run (trimstep at
  ss, 26 minutes, one core) shared the machine for its first part. Every bench ran 15-25 % longer
  than in the 11:05 run (psrr 14 557 s of ngspice time against 12 139 s; ripple 15 206 against
  13 233), with no change to their decks but psrr_hf's: the machine itself was slower. Checked
  after it: bench channel at tt, the design before and after the vclamp change side by side on the
  otherwise idle machine, 292.2 and 292.5 s (against 268 s in the 11:05 CI run with seven other
  runs beside it). The ngspice time summed over the run is 47 200 s, about 2 000 s under the
  11:05 run's once the slower machine is allowed for; the last 1 000 s were again trimstep alone.
- Commit 08cb3b2 (the end of that session) landed: the project's CI ran `.ci/run` on it in
  6658 s (the issues tool's record of the stop).
- 2026-12-25 22:23, `.ci/run` in a fresh clone with an empty HOME at commit 7916c72 (the restore
  switch's replica sink at l=5; benches channel, recover and startup reading the electrode and EN
  from shared include files): exit 0 in 6256 s; spec 5830 s (20 of 21 items, trim_settle at ss
  pending), faults 415 s (4 of 4), signoff/lfp_core.toml SIGNOFF PASS. `make powerup` (six
  ngspice runs) shared the machine for the run's first 30 minutes. No bench's length changed; the
  run was on another machine than the 16:03 run's, so the two times say little about each other.
