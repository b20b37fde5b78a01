# hesper-lfp

A chopper-stabilised neural recording front end for local field potentials (10-100 uV, 0.5-300 Hz),
as a SKY130 hard macro: one capacitively coupled chopper amplifier channel with 40 dB of gain into a
10 pF next stage, 1.5 uVrms of in-band input-referred noise, chopping at 4 kHz, a 6-bit production
offset trim and its Python trim procedure. Supply 1.71-1.89 V, 0-70 C.

Every analog block is on transistors; the core (OTA, CMFB, trim DAC, output chopper) is drawn
(layout/, gdstk), checked by DRC and LVS and extracted back into the channel, so every row of the
channel runs on the extracted core; the blocks around it (input capacitors, choppers,
pseudo-resistors, restore path, bias) are schematic with junction areas. The logic is synthesised to
kit standard cells; it has its own Icarus benches (a self-checking bench against a reference
model, and a reset test) and goes through the kit's stock OpenROAD flow. In the channel's benches
it has two views with the same ports (mixed-signal as below): its kit cells at transistor level in
bench channel, and its RTL co-simulated by Icarus inside ngspice in every other chopping bench; a
row at every corner holds the two views together. A Python model (lfp/model.py) takes its parameters from block runs of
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
| lfp_restore | cir/lfp_restore.spice | the restore path beside the pseudo-resistors (op -> gn, on -> gp): a PMOS pair and an NMOS a side, each gate at its own replica's diode voltage, about 17 Mohm near 0 V across at tt and strong in both directions far from it, so the window after EN brings the OTA inputs from anywhere between vss and the outputs' common mode; and the detector of a cut-off input pair |
| lfp_core | cir/lfp_core.spice, layout/ | the drawn core: OTA, CMFB, trim, output chopper; op/on and opx/onx kept apart |
| lfp_channel | cir/lfp_channel.spice | the top: core, CHin, CHfb, Cin, Cfb (cap_mim_m3_1), pseudo-resistors, bias, logic |
| lfp_ctrl | rtl/lfp_ctrl.sv | EN synchronised on PHI1; idle and reset are the straight chopper phase; trim and enable straight from the pins; the restore window (3 chop periods after EN, 12 after a trim code change, and while the detector is high), gated by PHI2 |

The channel is non-inverting: OUTP - OUTN = +100 (INP - INN) at baseband.

## Mixed-signal: the logic's two views

lfp_ctrl has two views that define the same subcircuit, and each deck includes one after
cir/lfp_channel.spice, which includes neither:

| view | file | made by | used by |
|---|---|---|---|
| kit cells | build/lfp_ctrl.spice (bench/inc/logic_kit.sp) | Yosys to sky130_fd_sc_hd, rtl/netlist.py | bench channel (rows function_tt, function, supply_current, cold_start_gain), bench loop (.op and .ac), bench model's loop run, the views row's kit side |
| co-simulated | build/lfp_ctrl_cosim.spice (bench/inc/logic_cosim.sp) with build/lfp_ctrl.vvp | rtl/cosim.py from the synthesised netlist, iverilog | every other chopping bench: gain, settle, psrr, psrr_hf, recover, ripple, trimstep, startup, model's trim, views, and zin, powerup outside CI |

The co-simulated view runs rtl/lfp_ctrl.sv in Icarus inside ngspice (d_cosim). DET, which an analog
block drives, is received by the kit inv_1 that takes it in the synthesised netlist, at transistor
level, and bridged from that cell's output; PHI1, PHI2, EN and TRIM enter adc_bridges directly (one
threshold, 0.9 V). ch1, ch2b and rst leave through dac_bridges into the kit buffers that drive them
in the synthesised netlist; ch1b and ch2 follow from ch1 and ch2b through their kit cells, and the
outputs that copy a pin (en, enb, t0..t4, sgn, sgnb) keep their kit cells from the pin. So every
analog block still sees a kit driver and its edges, and no bridge stands between two analog
blocks. Facts that shape the decks (notes/failures.md, the co-simulated logic): Icarus runs one
analysis and one co-simulated channel a process, so these decks run `tran` alone, one channel
each, and check their start state at the transient's first point; d_cosim drives nothing at the
operating point, so the outputs that hold state cross so that it sees the idle straight phase.
The views row (bench views, rows logic_views_*) runs both views on one short stimulus at every
corner: EN toggled, the electrode common mode arriving late so that the detector fires, a trim
code change while chopping and a 10 mV supply tone, and bounds the differences in gain (0.05 dB),
chop-period means (1 mV), supply rejection (1 dB), the code's ripple step (10 %) and ch1/ch2
overlaps (none); a planted slip in the co-simulated view (PHI1 and PHI2 in the other order at the
d_cosim instance) must fail it.

## Results

Corners of the specification: tt (1.80 V, 27 C), ss (1.71 V, 0 C, res/cap high), ff (1.89 V, 70 C,
res/cap low); rows marked "0/70 C" also run at 0 and 70 C at each corner; mismatch rows run 8 fixed
seeds at each corner. Each figure names its source and run:

- **CI**: `.ci/run` in a fresh clone with an empty HOME and shared/ beside it, started 2026-12-26
  20:55:50 (commit f59c805, lfp_ctrl co-simulated in every chopping bench but channel), that is
  `signoff run` on both configurations on the **extracted core** with the schematic blocks around
  it; exit 0 in 2850 s on a machine slower than the one of the CI runs before (notes/runtime.md),
  SIGNOFF PASS on both, 28 of 28 rows and 6 of 6 faults; figures read from its run folders
  (build/signoff/lfp/spec/). Every figure equals that of the run of commit e701e36 (18:47:37,
  the same design and benches) but the views row's, which moved by under 0.004 dB, 0.0002 mV and 0.001 %;
- **sim**: `signoff sim signoff/lfp.toml BENCH --corner C` on the date named, extracted core.

The noise figure is an estimate from .noise (ngspice has no periodic noise analysis), as the
specification defines it.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| gain at 100 Hz (bench gain: EN from a long power-down, from 1.5 ms after EN) | 39-41 dB | 39.81 | 39.81 | 39.79 | met, CI |
| settling to 1 % after a chop edge (0/70 C) | <= 40 us | 5.18 / 4.78 | 6.94 / 6.04 | 4.01 / 3.71 | met, CI |
| DM phase margin (0/70 C) | >= 55 deg | 96.0 / 95.6 | 101.3 / 96.4 | 95.6 / 95.6 | met, CI |
| CM phase margin (0/70 C) | >= 45 deg | 65.2 / 67.0 | 67.5 / 68.9 | 62.5 / 64.7 | met, CI |
| input-referred noise 1-300 Hz, estimate (0/70 C) | <= 1.5 uVrms | 0.79 / 0.83 | 0.85 / 0.85 | 0.77 / 0.82 | met, CI |
| ripple, trimmed at 27 C, worst of 0/70 C, 8 seeds | <= 60 mVpp | 1.63 | 1.45 | 2.32 | met, CI (worst seed) |
| supply rejection 100 Hz-1 kHz, 8 seeds | >= 60 dB | 92.6 | 93.8 | 85.0 | met, CI (worst seed) |
| supply current (tt only) | <= 140 uA | 80.9 uA | - | - | met, CI |
| function_tt / function: from a cold start (bench channel), 2 mV 300 Hz | 39-41 dB | 39.42 | 39.39 | 39.55 | met, CI |
| bias start-up (10 us and 1 ms ramps, EN) | <= 100 us | 12.9 | 13.0 | 11.3 | met, CI |
| model agreement, trimmed ripple, 4 seeds at tt | <= 1 | 0.18 (worst) | - | - | met, CI |
| logic bench failures / reset unknowns | 0 / 0 | 0 / 0 | - | - | met, CI (Icarus) |
| flow: setup / hold slack, violations | >= 0 / >= 0 ns, 0 | 14.42 / 0.148 ns, 0 | - | - | met, CI (OpenROAD, slow and fast corners, 5% derate) |
| core_pm: the drawn core alone (0/70 C) | >= 55 deg | 96.1 / 95.6 | 101.4 / 96.4 | 95.7 / 95.6 | met, CI (signoff/lfp_core.toml) |
| pm_restore / cm_pm_restore: restore path closed | >= 55 / 45 deg | 70.3 / 65.9 | 85.3 / 67.6 | 65.9 / 64.8 | met, CI |
| latch_recovery: gain after the electrode common mode arrives | 39-41 dB | 39.79 | 39.88 | 39.81 | met, CI |
| wake_gain: gain at 100 Hz from 1.5 ms after EN, after a long power-down (bench gain) | 39-41 dB | 39.81 | 39.81 | 39.79 | met, CI |
| cold_start_gain: the electrodes there before a 1 ms supply ramp, EN at 1.1 ms (bench channel) | 39-41 dB | 39.42 | 39.39 | 39.55 | met, CI |
| trim_settle: 3.7 ms after a 0 to +31 code change | <= 10 % | 1.62 % | 2.04 % | 2.53 % | met, CI |
| logic_views: co-simulated against kit-cell lfp_ctrl, gain / means / rejection / step / overlaps | 0.05 dB / 1 mV / 1 dB / 10 % / 0 ns | 0.0003 / 0.092 / 0.009 / 0.068 / 0 | 0.0000 / 0.065 / 0.027 / 0.044 / 0 | 0.0001 / 0.135 / 0.031 / 0.080 / 0 | met, CI |
| stretch: supply rejection at 1 MHz | >= 40 dB | 114.9 | 112.9 | 115.3 | met, CI |
| stretch: residual offset after trim, model | <= 10 uV | 0.03 (nominal); 1.6-51.9 over 4 seeds | 0.03 | 0.02 | CI: met at the nominal corners, missed by 3 of 4 seeds (stretch, gates nothing) |

The model against the transistors (bench model, CI, tt, seeds 1-4): the same trim code in three
of the four seeds (-6, -12, 14; seed 3: 7 on the model, 5 on the transistors); trimmed ripple
0.11-1.64 mVpp on the model against 1.02-1.63 mVpp on the transistors (the model's edge residue
comes from one capture at code 0); gain 39.48-39.51 dB against 39.81 dB on the gain bench; noise
0.87-0.88 uVrms against 0.77-0.85; supply rejection 58-74 dB at 100 Hz against 93-94 dB on the
transistors: the model's in-band supply term is pessimistic by 20-35 dB (doc/datasheet.md).

Against the CI run before this restore path (2026-12-26 07:40, commit b6b7e0b) the figures moved
for these reasons: gain reads the channel woken from a long power-down (bench gain, 39.84 -> 39.81
dB at tt); function reads the cold start (bench channel, 39.80 -> 39.42 dB at tt): a cut of this
design read 39.78 dB with the old start and 39.49 dB with the cold start, and one 300 Hz period
(13.3 chop periods) reads the gain 0.3 dB either way depending on where the tone sits in it (notes/failures.md, the channel after a long
power-down); trim_settle at ss 15.2 -> 2.04 % and the closed-path margins 76.4 -> 70.3 deg at tt,
71.1 -> 65.9 at ff follow the NMOS beside the PMOS pair (its lower resistance near 0 V across);
ripple, supply rejection and the model's seeds follow new mismatch draws: lfp_restore's devices
come before the core in every netlist, so each seed now draws the core's mismatch anew (trim codes
-12 to +14 at tt). The stretch row at 1 MHz moved from 104.0 to 114.9 dB at tt (not traced).

Also: the channel's input impedance at 300 Hz is 12.2 Mohm, -7 deg (`make zin`, tt, 2026-12-25;
12.206 Mohm, -6.8 deg co-simulated, `signoff sim runs/lfp_runs.toml zin --corner tt`, 2026-12-26);
the macro's area is about 0.050 mm^2 with the drawn core 0.0268 mm^2 (`make area`); the restore
path's off resistance at ff 70 C is 2.7e11 ohm beside the pseudo-resistor's 1e12 (`make
restore-off`, 2026-12-26, notes/restore.md); all 30 mismatch samples of `make mismatch` (tt, seed 2026,
schematic core, vclamp still at 24/36, the restore path before its NMOS) trim inside the range, codes -13 to +16 (sigma 7.5), worst
residue 53 uV, trimmed ripple at most 2.2 mVpp (notes/mismatch.md). After power-up with the trimmed code already on TRIM,
the signed ripple is off its settled value by up to 2.2 mV (ss; 4.6 mVpp) until the pseudo-resistors
settle it, and within 0.03 mV with the datasheet's enable sequence (`make powerup`, three samples a
corner, extracted core, 2026-12-26 20:20; power_up_with_code, pending). Wall times are in notes/runtime.md. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

![channel at tt](doc/channel_tt.png)

The plot (`python3 -m lfp.plots demo` on the CI run's channel bench at tt, extracted core): from a
cold start (the electrodes there before the supply, EN at 1.1 ms), the output averaged over each
chop period against the input x 100, and the two chop periods that end the gain window close up
(the ripple at the chop frequency is what the restore window stored of the input: Open items).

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
with its reason. The present state (the CI run of 2026-12-26 20:55): SIGNOFF PASS on
signoff/lfp.toml and signoff/lfp_core.toml, every row met at every corner; signoff/pending still
holds the project's own open items (keys without a colon, which signoff does not judge: Open items).

## Build and test

```
make            # the logic (Yosys synthesis to sky130_fd_sc_hd, its transistor netlist, its co-simulated
                # view and the RTL compiled by Icarus: rtl/cosim.py), the core's GDS,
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
make recover-late  # outside CI: the latch case with the common mode after the window (pending, recover_late)
make runtime    # ngspice time a bench of the last signoff run of signoff/lfp.toml (lfp/runtime.py)
python3 -m lfp.trim CAPTURE...   # the trim procedure on capture files, as a tester runs it
```

CI runs `.ci/run`, which installs the pinned Python packages (requirements.txt) and any missing Debian
packages, checks that ngspice, Yosys, Magic, Netgen, KLayout, Icarus, signoff, the kit and the
OpenROAD flow are there, and runs `make test`, which builds the GDS from source.

Layout of the repository: cir/ (one hand-written SPICE block a file), rtl/ (logic, its synthesis and
its co-simulated view), bench/ (plain ngspice decks; the command benches bench/ripple.py (the trim
procedure), bench/model.py (the model against the transistors), bench/trimstep.py, bench/startup.py
and bench/views.py (one co-simulated channel a run) and bench/logic.py (the Icarus benches in
bench/logic/)), flow/
(the OpenROAD flow of lfp_ctrl), layout/ (the drawn core, gdstk), lfp/ (measurements, model, trim
procedure, deck building, area, sizing, plots), tests/ (pytest; self-made inputs in tests/cases/,
planted faults in tests/faults/), signoff/ (configuration, lock copy, pending list), runs/ (benches
outside CI), notes/ (design failures, bench wall times), doc/ (datasheet, design review findings,
plots).

## Design review

Every finding of every review round (the plan's first round R1-R10, the second review S1-S6 and its
two cases, the review of the plan for drawing the core P1-P6, the third review T1-T7) and case 3
(the channel after a long power-down or a cold start), with its
failing case, severity, fix and the test or run that covers it, is one table:
[doc/design_review.rst](doc/design_review.rst).

## Open items

signoff/pending lists every row, part and fault not met or not built, with its reason. In short:

- **Power-up with a trim code** (power_up_with_code): after EN the short restore window leaves the
  OTA inputs' common mode some mV to tens of mV from the outputs', which shows as up to 2.2 mV of
  signed ripple (ss; the sample's mismatch and the code) decaying over seconds, within the ripple
  row's 60 mVpp but not trimmed (`make powerup`, 2026-12-26; notes/failures.md, power-up with a
  trim code). The datasheet's enable sequence and the trim procedure's first step (EN with TRIM at
  another code, then the code) avoid it, after a power-down of any length.
- **The restore window samples the input**: whatever the input holds during the window (after EN,
  after a trim code change, while the detector is high) stays as ripple at the chop frequency and
  decays with the pseudo-resistors' time constant. The trim procedure shorts the input; a user
  should enable the channel and change the code with the input quiet.
- **The latch case after the window** (recover_late): with the electrode common mode arriving
  after lfp_ctrl's window after EN, while the channel chops, the detector's output hovers near
  mid-supply and chatters; at ss the kit cells read it high and the co-simulated view low, so the
  channel recovers on the kit cells (39.56 dB) and not co-simulated (30.65 dB; both before the
  restore path's NMOS, not run since, the detector unchanged). Bench recover (in
  CI) keeps the arrival inside the window; `make recover-late` runs the late case (notes/failures.md,
  bench recover with EN static). The detector needs hysteresis.
- **CI time**: in the run of 2026-12-26 07:40 the landed design's `.ci/run` took 1770 s with
  about 11,510 s of ngspice time (the budget: 1,800 s and 12,000 s). That evening, on a machine
  that ran the same benches 1.4 to 1.9 times slower, it (commit c3e3c5e) took 2992 s and about
  20,280 s, and this change (commit e701e36) 2945 s and about 18,940 s: within that evening's
  spread the change adds no cost, and scaled by the baseline it takes about 1,740 s and 10,750 s
  where the landed design took 1770 s. The planted restore fault added since costs three runs of
  bench gain in the faults phase (585 s of ngspice time that evening, about 360 s scaled the same
  way); the final commit (f59c805) ran in 2850 s and about 19,140 s (notes/runtime.md). Not
  measured on the machine that gives CI its verdict.
