# hesper-lfp

A chopper-stabilised neural recording front end for local field potentials (10-100 uV, 0.5-300 Hz),
as a SKY130 hard macro: one capacitively coupled chopper amplifier channel with 40 dB of gain into a
10 pF next stage, 1.5 uVrms of in-band input-referred noise, chopping at 4 kHz, a 6-bit production
offset trim and its Python trim procedure. Supply 1.71-1.89 V, 0-70 C.

Every analog block is on transistors; the core (OTA, CMFB, trim DAC, output chopper) is drawn
(layout/, gdstk), checked by DRC and LVS and extracted back into the channel, so every row of the
channel runs on the extracted core; the blocks around it (input capacitors, choppers,
pseudo-resistors, restore path, bias) are schematic with junction areas. The logic is synthesised to
kit standard cells and simulated at transistor level in every channel bench; it has its own Icarus
benches (a self-checking bench against a reference model, and a reset test) and goes through the
kit's stock OpenROAD flow. A Python model (lfp/model.py) takes its parameters from block runs of
each corner and sample and is compared with the transistors on the trimmed ripple. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
            10k (bench)                  Cfb 100f
 INP  ──/\/\──┐              ┌──────────────────[CHfb]◄─────────────────────────┐
 INN  ──/\/\──┤              │   ┌──── pseudo-R (x2) ◄──┐                       │
                             │   ├──── restore (x2) ◄───┤ (rst: lfp_ctrl)      │
            [CHin]──Cin 10p──┴───┴─► gp/gn ──[ OTA ]── op/on ═ opx/onx ──[CHout]──┴─► OUTP/OUTN (10 pF each)
                                              Cc+Rz inside │   ▲ CMFB (DDA) senses opx/onx
                                              trim DAC on the stage-1 load nodes
 PHI1 PHI2 EN TRIM[5:0] ─► lfp_ctrl ─► chopper drives, trim enables, power-down
                           lfp_bias (beta multiplier + start-up) ─► OTA, CMFB, DAC, VCM, clamp
```

| block | file | what it is |
|---|---|---|
| lfp_ota | cir/lfp_ota.spice | fully differential two-stage Miller OTA: low-Vt PMOS pair 2 x 400 um2, stacked NMOS loads split fixed (3/4) and CMFB-driven (1/4), NMOS second stage, Cc 1.37 pF + res_high_po Rz per side, clamp PMOS on the tail |
| lfp_cmfb | cir/lfp_cmfb.spice | continuous-time CMFB on a degenerated differential-difference pair |
| lfp_trim | cir/lfp_trim.spice | 5-bit binary-weighted current DAC (about 20 nA LSB) on the stage-1 load nodes, sign-steered |
| lfp_bias | cir/lfp_bias.spice | beta multiplier on res_high_po (current as 1/R^2, gm tracks Rz), start-up, VCM and clamp taps |
| lfp_chop | cir/lfp_chop.spice | transmission-gate chopper, three sizes (input, feedback, output) |
| lfp_pseudor | cir/lfp_pseudor.spice | two MOS-bipolar high-Vt PMOS in series, wells on their own sources |
| lfp_restore | cir/lfp_restore.spice | the restore path beside the pseudo-resistors (op -> gn, on -> gp, about 25 Mohm at tt, its gate biased by a replica) and the detector of a cut-off input pair |
| lfp_core | cir/lfp_core.spice, layout/ | the drawn core: OTA, CMFB, trim, output chopper; op/on and opx/onx kept apart |
| lfp_channel | cir/lfp_channel.spice | the top: core, CHin, CHfb, Cin, Cfb (cap_mim_m3_1), pseudo-resistors, bias, logic |
| lfp_ctrl | rtl/lfp_ctrl.sv | EN synchronised on PHI1; idle and reset are the straight chopper phase; trim and enable straight from the pins; the restore window (3 chop periods after EN, 12 after a trim code change, and while the detector is high), gated by PHI2 |

The channel is non-inverting: OUTP - OUTN = +100 (INP - INN) at baseband.

## Results

Corners of the specification: tt (1.80 V, 27 C), ss (1.71 V, 0 C, res/cap high), ff (1.89 V, 70 C,
res/cap low); rows marked "0/70 C" also run at 0 and 70 C at each corner; mismatch rows run 8 fixed
seeds at each corner. Each figure names its source and run:

- **CI**: `.ci/run` in a fresh clone with an empty HOME, started 2026-12-25 22:23 (commit 7916c72,
  the restore switch's replica sink at l=5), that is `signoff run` on both configurations on the
  **extracted core** with the schematic blocks around it; exit 0 in 6256 s; figures read from its
  run folders
  (build/signoff/lfp/spec/);
- **sim**: `signoff sim signoff/lfp.toml BENCH --corner C` on 2026-12-25, extracted core.

The noise figure is an estimate from .noise (ngspice has no periodic noise analysis), as the
specification defines it.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| gain at 100 Hz | 39-41 dB | 39.83 | 39.84 | 39.80 | met, CI |
| settling to 1 % after a chop edge (0/70 C) | <= 40 us | 5.26 / 5.19 | 7.05 / 6.47 | 4.05 / 4.04 | met, CI |
| DM phase margin (0/70 C) | >= 55 deg | 95.9 / 95.5 | 101.2 / 96.3 | 95.5 / 95.5 | met, CI |
| CM phase margin (0/70 C) | >= 45 deg | 65.4 / 67.4 | 67.7 / 69.3 | 62.8 / 65.0 | met, CI |
| input-referred noise 1-300 Hz, estimate (0/70 C) | <= 1.5 uVrms | 0.79 / 0.83 | 0.85 / 0.85 | 0.77 / 0.82 | met, CI |
| ripple, trimmed at 27 C, worst of 0/70 C, 8 seeds | <= 60 mVpp | 1.70 | 1.37 | 2.52 | met, CI (worst seed) |
| supply rejection 100 Hz-1 kHz, 8 seeds | >= 60 dB | 97.5 | 98.4 | 91.2 | met, CI (worst seed) |
| supply current (tt only) | <= 140 uA | 80.8 uA | - | - | met, CI |
| function_tt / function: from power-up, 2 mV 300 Hz | 39-41 dB | 39.80 | 39.76 | 39.81 | met, CI |
| bias start-up (10 us and 1 ms ramps, EN) | <= 100 us | 13.1 | 12.7 | 11.3 | met, CI |
| model agreement, trimmed ripple, 4 seeds at tt | <= 1 | 0.27 (worst) | - | - | met, CI |
| logic bench failures / reset unknowns | 0 / 0 | 0 / 0 | - | - | met, CI (Icarus) |
| flow: setup / hold slack, violations | >= 0 / >= 0 ns, 0 | 14.42 / 0.148 ns, 0 | - | - | met, CI (OpenROAD, slow and fast corners, 5% derate) |
| core_pm: the drawn core alone (0/70 C) | >= 55 deg | 96.1 / 95.6 | 101.4 / 96.4 | 95.7 / 95.6 | met, CI (signoff/lfp_core.toml) |
| pm_restore / cm_pm_restore: restore path closed | >= 55 / 45 deg | 76.4 / 66.2 | 92.1 / 67.8 | 71.1 / 65.1 | met, CI |
| latch_recovery: gain after the electrode common mode arrives | 39-41 dB | 39.81 | 39.79 | 39.80 | met, CI |
| trim_settle: 3.7 ms after a 0 to +31 code change | <= 10 % | 1.21 % | 15.1 % | 2.06 % | CI; ss pending (Open items) |
| stretch: supply rejection at 1 MHz | >= 40 dB | 104.0 | 119.3 | 110.0 | met, CI |
| stretch: residual offset after trim, model | <= 10 uV | 0.03 (nominal); 16.5-32.6 over 4 seeds | 0.03 | 0.02 | CI: met at the nominal corners, missed by all 4 seeds (stretch, gates nothing) |

The model against the transistors (bench model, CI, tt, seeds 1-4): the same trim code in three
of the four seeds (2, 3, -5; seed 3: -8 on the model, -9 on the transistors); trimmed ripple
0.23-1.00 mVpp on the model against 0.84-1.70 mVpp on the transistors (the model's edge residue
comes from one capture at code 0); gain 39.53-39.57 dB against 39.83 dB on the gain bench; noise
0.87-0.88 uVrms against 0.77-0.85; supply rejection 71-78 dB at 100 Hz against 97-103 dB on the
transistors: the model's in-band supply term is pessimistic by about 25 dB (doc/datasheet.md).

Also: the channel's input impedance at 300 Hz is 12.2 Mohm, -7 deg (`make zin`, tt, 2026-12-25);
the macro's area is about 0.050 mm^2 with the drawn core 0.0268 mm^2 (`make area`); the restore
path's off resistance at ff 70 C is 5.4e11 ohm beside the pseudo-resistor's 1e12 (`make
restore-off`, notes/restore.md); all 30 mismatch samples of `make mismatch` (tt, seed 2026,
schematic core, vclamp still at 24/36) trim inside the range, codes -13 to +16 (sigma 7.5), worst
residue 53 uV, trimmed ripple at most 2.2 mVpp (notes/mismatch.md). After power-up with the trimmed code already on TRIM,
the signed ripple is off its settled value by up to 4.7 mV (ss; 9.9 mVpp) until the pseudo-resistors
settle it, and within 0.07 mV with the datasheet's enable sequence (`make powerup`, three samples a
corner, extracted core, 2026-12-25; power_up_with_code, pending). Wall times are in notes/runtime.md. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

![channel at tt](doc/channel_tt.png)

The plot (`make demo`, here from the CI run's channel bench at tt on the extracted core): from
power-up, the output averaged over each chop period against the input x 100, and two chop periods
close up.

## The drawn core

![lfp_core layout](doc/lfp_core_layout.png)

layout/lfp_core.py (gdstk, `make layout`) draws lfp_core as one column on the core's vertical axis,
90.71 x 295.435 um = 26,799 um^2 (0.0268 mm^2), as signoff prints it; from the bottom:

- the trim DAC: the 31 unit cells in one array, each bit's cells spread across it, mirrored so that
  its sign switches face the OTA;
- the OTA's devices: the input pair common-centroid with dummies at the ends and a guard ring, the
  stage-1 loads and the stage-2 devices interdigitated and symmetric about the axis;
- the Miller network (Cc as cap_mim_m3_1, Rz as res_high_po), its two sides mirrored;
- the CMFB pairs, interdigitated about the axis;
- the output chopper on top, its halves mirrored, its outputs at the core's edges.

Routing is met3 across and met4 up; vdd and vss are met4 straps at both edges; every port is a
labelled pin on metal in the top cell. signoff/lfp_core.toml runs the kit's KLayout DRC, Magic's
full rules, LVS against cir/lfp_core.spice, capacitance extraction, and the locked row core_pm (bench
core_loop: the extracted core alone, Tian's probe, at 0 and 70 C). The PNG is `make layout-png`
(layout/render.py, from the GDS).

## Sign-off

The project needs the tool **signoff** (installed on this kind of machine; `signoff help`). It judges
every row of the specification, locked in signoff/lfp.limits.toml (a copy of the lock), over corners
and mismatch, and plants the faults of tests/faults/. Its last line is the verdict, and
**only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that failed stands in signoff/pending, each
with its reason; the present state is OPEN.

## Build and test

```
make            # the logic (Yosys synthesis to sky130_fd_sc_hd, its transistor netlist), the core's GDS,
                # and the core's extracted netlist with merged fingers (make extracted)
make test       # the test command: build, pytest, then signoff run on each configuration in signoff/
make demo       # the channel at tt, and build/demo/channel_tt.png
make sim BENCH=noise CORNER=tt   # one bench at one corner while designing
make plots      # the datasheet's curves (doc/*.png) from the last signoff run of signoff/lfp.toml
make area       # the macro's area: the drawn core, the blocks not drawn estimated
make logic-sim  # the logic's Icarus benches alone
make flow       # lfp_ctrl through the OpenROAD flow alone (build/flow/)
make layout-png # doc/lfp_core_layout.png from the GDS
make tables     # gm/ID tables swept in ngspice, and the OTA's first-cut sizes
make crossings  # outside CI: the shortest benches at the corners' crossings (notes/crossings.md)
make mismatch   # outside CI: the trim over 30 mismatch samples at tt (notes/mismatch.md)
make restore-off  # outside CI: the restore path's off-state leakage at ff 70 C (notes/restore.md)
make zin        # outside CI: the channel's input impedance at 300 Hz at tt (the datasheet)
make powerup    # outside CI: the trimmed channel after power-up, three samples a corner (the datasheet)
python3 -m lfp.trim CAPTURE...   # the trim procedure on capture files, as a tester runs it
```

CI runs `.ci/run`, which installs the pinned Python packages (requirements.txt) and any missing Debian
packages, checks that ngspice, Yosys, Magic, Netgen, KLayout, Icarus, signoff, the kit and the
OpenROAD flow are there, and runs `make test`, which builds the GDS from source.

Layout of the repository: cir/ (one hand-written SPICE block a file), rtl/ (logic and its synthesis),
bench/ (plain ngspice decks; the command benches bench/ripple.py (the trim procedure), bench/model.py
(the model against the transistors) and bench/logic.py (the Icarus benches in bench/logic/)), flow/
(the OpenROAD flow of lfp_ctrl), layout/ (the drawn core, gdstk), lfp/ (measurements, model, trim
procedure, deck building, area, sizing, plots), tests/ (pytest; self-made inputs in tests/cases/,
planted faults in tests/faults/), signoff/ (configuration, lock copy, pending list), runs/ (benches
outside CI), notes/ (design failures, bench wall times), doc/ (datasheet, design review cases,
plots).

## Design review

Each finding of the design review's first round and the test or run that covers it.

| id | finding | covered by |
|---|---|---|
| R1 | no defined chopper and logic state at the operating point | rtl/lfp_ctrl.sv (idle and reset are the straight phase, enable straight from EN); pseudo-resistors from op/on with no switch in the DC path (cir/lfp_channel.spice); every deck writes its .op and lfp.post checks ch1 high, ch2 low, en high, or gives no figure; loop and noise hold PHI1 at VDD |
| R2 | the settling bench stored its DC input on Cin | bench/settle.sp (0 V at .op, a 2 mV step mid-phase, edges judged 1 ms later against neighbouring half periods); tests/test_measure.py::test_settling_refuses_an_alternating_output |
| R3 | no gain budget | rows gain and function at every corner; the loop bench prints the loop crossover (151 kHz at ss, over the 120 kHz budget) |
| R4 | the CM loop did not fit the stage-2 current | row cm_pm at every corner and 0/70 C; planted fault tests/faults/cmfb_load_split.patch (the load split turned round in the schematic and the drawn core: the CMFB half at about 3/4), caught by cm_pm at every corner |
| R5 | the CM loop could not be probed after extraction | lfp_core keeps op/on and opx/onx as ports; lfp_chan_open exposes them; bench/loop.sp probes DM and CM there |
| R6 | noise referred by the wrong gain | lfp.measure.fold_noise refers by Gch from the same run's .ac; tests/test_measure.py::test_fold_noise_refers_by_the_chopped_gain_not_the_static; Rp >= 1e11 ohm at ff 70 C from the pseudo-resistor's block runs (cir/lfp_pseudor.spice), not yet a project bench |
| R7 | the start-up figure passed a dead bias | bench/startup.sp (t0 at VDD 95% or EN at VDD/2, reference from the enabled .op); lfp.measure.start_time fails below 90%; tests/test_measure.py::test_start_time_refuses_a_bias_that_never_starts |
| R8 | the ripple row could not fail | lfp.trim checks chop period and duty, whole periods, common mode and the slope's sign and size; tests/test_trim.py (flat, dead and sign-swapped captures must fail); bench/ripple.py runs that procedure |
| R9 | power-up re-biases only through the pseudo-resistors | bench/channel.sp from all nodes at 0 V at every corner (rows function_tt, function), with the time from EN to a working channel |
| R10 | CI time | psrr as one run per seed with both supply tones and a gain tone; trim search in three or four captures after a DC test of the trim; faults aimed at short benches; the core's parallel fingers merged in the netlist that the benches simulate; notes/runtime.md |

The second review (the first cut on the schematic) and the review of the plan for drawing the core,
and what answers each finding (doc/design_review.rst holds the second round's first two cases as
they were found):

| id | finding | covered by |
|---|---|---|
| S1 | every `m=N` device drew one mismatch with the sigma of a single copy | `m=N mult=N` on every multi-copy device, each trim bit's cells as separate instances (cir/); `make mismatch` (30 samples at tt, seed 2026, outside CI): notes/mismatch.md, tests/test_mismatch.py |
| S2 | a trim change was not settled for seconds | the restore path (cir/lfp_restore.spice) with a replica-biased switch, lfp_ctrl's long restore window after a code change; bench trimstep and row trim_settle at every corner (met at tt and ff, open at ss, pending); lfp.trim.wait_time; after power-up, bench powerup (`make powerup`) and the datasheet's enable sequence (power_up_with_code, pending); notes/failures.md (trim settling attempts, power-up with a trim code) |
| S3 | a late electrode common mode left the channel without gain | the restore path and its detector (cir/lfp_restore.spice, DET in rtl/lfp_ctrl.sv); row latch_recovery (bench recover) at every corner; off-state leakage at ff 70 C (`make restore-off`, notes/restore.md) |
| S4 | the start of chopping moved the OTA's offset at 0 C | found to be the operating point's tolerance frozen on the OTA's floating inputs (reltol x \|V\| on nodes held only by charge), not a circuit mechanism: scratch runs of 30 samples at tt 0 C with tight tolerances, notes/failures.md; what a tester sees is set by lfp_ctrl's restore window after EN, after which bench ripple captures (bench/ripple_run.sp) |
| S5 | the crossings failed where the corners passed | `make crossings` (crossings/lfp_crossings.toml, outside CI): notes/crossings.md; every row of loop, noise, startup and channel met at the four crossings (run of 2026-12-25, 15:47); at (ss, 1.71 V, 0 C, res/cap low) the OTA had held its latched state from power-up with vclamp at 24/36 of vdd, mended with vclamp at 23/36 (cir/lfp_bias.spice, notes/failures.md) |
| S6 | the noise bench's operating point came from the transient fallback | bench/noise.sp: the analog blocks with the logic's outputs as static levels (the kit's flip-flop cells defeat .noise's operating point) and nodesets, so .op, .noise and .ac converge directly at every corner; lfp.post noise checks gp, gn, op, on, x1p, x1n at each against a settling transient and the inputs' DC condition (5 mV); tests/test_post_noise.py; notes/failures.md |
| P2 | bounding Rp alone cannot meet a 20 ms trim settle | not a bound on Rp: the restore path after each code change (S2); pending item pseudor_rp_upper_bound stays open until row trim_settle is met at ss |
| P3 | a fast-settle switch can make the OTA ring, and its state can be undefined at DC | bench loop_rst (rows pm_restore, cm_pm_restore at every corner, its .op checked as a DC solution); rst gated by PHI2 & run, open at every static .op (lfp.post checks it) |
| P4 | command benches would keep simulating the schematic core | bench/ripple.py and bench/model.py list lfp_core in `cell`; lfp.deck fails when the netlist lacks a needed cell (tests/test_deck.py::test_build_fails_when_the_netlist_lacks_a_needed_cell); tests/test_config.py |
| P5 | a model-moving fault in the trim step cannot be caught | planted fault tests/faults/cfb_two_units.patch (Cfb as two units): row function fails at every corner, and bench model's ratio Cin/Cfb, read from its static block run, falls from 98.8 to 49.7 (a trial of that block run at tt); the trim fault is a separate one (tests/faults/trim_sign_swapped.patch, caught by the ripple bench's DC test of the trim) |
| P6 | EN falling during PHI2 leaves no non-overlap gap | rtl/lfp_ctrl.sv: ch1 = PHI1 \| (~run & ~PHI2), so ch1 rises only after PHI2 falls; bench/logic/lfp_ctrl_tb.sv drives EN falling and rising in each part of the chop period and checks the gap (it found the old drive's miss); bench channel lets EN fall in a PHI2 phase at transistor level and fails if ch1 and ch2 are ever high together or ch1 rises before PHI2 falls; planted logic fault tests/faults/logic_unsynchronised_ch2.patch |


## Open items

signoff/pending lists every row, part and fault not met or not built, with its reason. In short:

- **trim_settle at ss**: met at tt and ff on the extracted core, missed at ss 0 C (15.1 % in the
  CI run of 2026-12-25 22:23, with the restore switch's replica sink at l=5; 23.7 % with l=10, in
  the CI run of 16:03). Four attempts are recorded in notes/failures.md (trim settling); the fourth found
  the cause: the restore switch's resistance at ss 0 C is about three times tt's (the replica's
  sink has about 26 mV of room there), so twelve chop periods do not settle the inputs' common
  mode after a full-scale code change.
- **Power-up with a trim code** (power_up_with_code): after EN the short restore window leaves the
  OTA inputs' common mode tens of mV from the outputs', which shows as several mV of signed ripple
  (the sample's mismatch and the code) decaying over seconds, within the ripple row's 60 mVpp but
  not trimmed (`make powerup`; notes/failures.md, power-up with a trim code). The datasheet's
  enable sequence and the trim procedure's first step (EN with TRIM at another code, then the
  code) avoid it.
- **The restore window samples the input**: whatever the input holds during the window (after EN,
  after a trim code change, while the detector is high) stays as ripple at the chop frequency and
  decays with the pseudo-resistors' time constant. The trim procedure shorts the input; a user
  should enable the channel and change the code with the input quiet.
- **CI time**: the whole CI run took 6256 s (2026-12-25 22:23, this machine), close to the two hours
  allowed and far over the 30 minutes aimed at (notes/runtime.md); the sample counts are the
  specification's, and the channel's logic at transistor level and the chop edges set the cost of
  every transient.
