# Design failures

Each failure met while building hesper-lfp, with its cause and fix. Figures come from schematic runs
in ngspice at the corner named.

## OTA and CMFB (lfp_ota, lfp_cmfb)

- **A pfet_01v8 input pair does not fit a 0.75 V input common mode.** A tt run of a 100/4 pfet_01v8 at
  10 uA with its gate at 0.75 V needs its source at 1.86 V, above VDD: the kit's pfet_01v8 has
  |Vth| about 1.0 V at L = 4. Fix: the pair, the CMFB pairs and the clamps use pfet_01v8_lvt (tail at
  1.26 V tt, 1.36-1.40 V ss, 1.08-1.12 V ff).
- **Single-unit NMOS stage-1 loads would dominate the noise.** The gm/ID tables gave a bank of single
  w=1 l=4 units about 75 nV/rtHz differential at 4 kHz referred to the input, over the 55 nV/rtHz
  budget. Fix: each load leg is a two-high stack (4x the gate area per uA): 45 nV/rtHz tt, 43 ss,
  47-48 ff. A two-high stack carries 0.91 of a unit's current; the sizes include it.
- **Clamp PMOS too small: the ss operating point settled in the latched state.** With 20/0.5 clamps the
  ss .op (1.71 V, 0 C) converged to gp = gn = op = on = VDD: the clamps passed only 6 uA each before
  the tail mirror left saturation, less than the 9.1 uA fixed loads. Fix: 240/0.5 per side.
- **The clamp PMOS leaked into the stage-1 nodes and doubled the noise at 70 C.** With vclamp at
  22/36 of VDD (vcm + 0.35 V) the 240/0.5 clamps carried 0.2-0.5 uA per side in normal operation; their
  flicker noise, injected straight into x1p/x1n, raised the noise bench at tt 70 C from 47 to
  82 nV/rtHz (1.41 uVrms against 1.5). A run with the clamps' gates at VDD gave 47 nV/rtHz, which
  found the cause. Fix: vclamp moved to 24/36 of VDD (vcm + 0.45 V): 53 nV/rtHz, 0.92 uVrms at
  tt 70 C.
- **Open: recovery of the OTA inputs from the latch case is slow.** With the clamps the latched state is
  no longer self-sustaining: op/on return to the common mode within about 5 us. But gp/gn come back only
  through the pseudo-resistors, whose Rp near 0.8 V is still about 6e10 ohm at tt: the bench recover
  (electrode common mode arriving 0 -> 0.9 V while enabled) leaves gp at 1.59 V after 14 ms and the
  gain at -53 dB. Needs a path that discharges gp/gn strongly when they sit far above the outputs,
  without lowering Rp near 0 V; listed in signoff/pending.

## Bias and trim (lfp_bias, lfp_trim)

- **Bias start-up charged from vbp stalled in the zero state.** The start node was charged from vbp
  through a PMOS gated by vbn; in the zero-current state vbn sits at 0.35-0.45 V and vbp only about 0.5 V
  below VDD, and as the start device pulled vbp down it removed its own charging source: tt with a 10 us
  ramp started 120 us late, ss with a 1 ms ramp 231 us late. Fix: the start node is pulled up from VDD
  through a long PMOS gated by vbn (a skewed inverter of vbn); starts within 7 us at tt/ss/ff, costs
  2-29 nA once running.
- **Model bins end at L = 20 um.** A single pfet_01v8 with l=50 has no model ("could not find a valid
  modelname"). Fix: long devices are series stacks of l <= 20.
- **Trim LSB from the W/L ratio alone came out 67 nA, not 40 nA.** Narrow long pfets (w=0.5, l=12.5)
  carry about 1.7x more current per square than the w=2 l=4 unit. Fix: length set by tt runs.
- **The trim step was twice the specification's 0.1 mV.** The first cut assumed gm1 = 0.35 mS; the OTA's
  pair runs at gm/ID about 16 (gm1 = 0.19 mS), so a 40 nA LSB moved the input 0.21 mV a code. Fix: six
  l=13.8 devices per LSB cell instead of three (about 20 nA); the ripple bench at tt then measures a
  trim slope of 102-107 uV a code at the output.
- **PMOS steering switches at 0.55 V nodes.** With the source near 0.55 V a PMOS switch had vsg of only
  0.55 V, so the sum node climbed about 1 V to make it conduct. Fix: NMOS bit and sign switches.

## Choppers, pseudo-resistor and logic (lfp_chop, lfp_pseudor, lfp_ctrl)

- **The lfp_ctrl flops raced through at the PHI1 falling edge in ngspice.** A tt transient of the
  synthesised netlist dropped run to 0 at the first PHI1 fall after it rose (trap, max step 0.5 us and
  50 ns); gear fixed tt but at ss and ff run rose at a PHI1 falling edge. Cause: one time step of a few
  ns spanned the whole internal clock transition of dfrtp_1, so the master's new value passed the slave;
  runs with max step 0.2 ns are right at every corner. Fix: the benches write each 10 ns PHI and EN edge
  as ten 1 ns PWL segments (the same waveform), which holds the step to 1 ns across edges.
- **EN and en are one node in SPICE.** ngspice ignores case, so a subcircuit with both an EN input and an
  en output joins them. Fix: rtl/netlist.py names the input's node EN_pin; the channel names its pin
  net en_pin inside lfp_chan_open.
- **`check -assert` failed after mapping**: the kit cells had no pin directions. Fix: `read_liberty -lib`
  of the kit Liberty before reading the RTL.
- **ABC left weak output gates** (and2_0 on ch2): ABC's set_load is in fF and the target was loose. Fix:
  set_load 100, -D 400; the chopper drives end in buf_6/buf_4.
- **Chopper first cut (wn=2, wp=4) too resistive at mid-rail**: 4.1 kOhm at 0.9 V tt (input-switch noise
  over its 8 nV/rtHz share), 40 kOhm at ss 0 C. Fix: input wn=5 wp=15, output wn=8 wp=32.
- **Pseudo-resistor first cut (pfet_01v8 w=0.42 l=0.15) leaked**: Rp 3e8 ohm at ff 70 C. Fix:
  pfet_01v8_hvt l=0.35: 0.94e12 ohm at ff 70 C, bridging 0.38 fF.

## Benches

- **The loop bench refused a good loop.** The DM return ratio rises from below 1 at 1 Hz: inside its
  pseudo-resistor loop the OTA has a high-pass of its own at A0*G/(2 pi C), about 90 Hz even with
  Rp = 2e12 ohm (a run with the pseudo-resistors replaced by 1e15 ohm gave a flat 42 dB). The phase
  margin measurement first demanded |T| > 1 at the lowest frequency. Fix: lfp.measure.phase_margin
  judges every falling unity crossing after the loop gain's peak and returns the worst.
- **The channel gain read 0.3 dB low over two 300 Hz periods.** 6.67 ms is not a whole number of chop
  periods, so the chop edges' glitches leaked into the 300 Hz bin (39.45 dB). Fix: three periods
  (10 ms, 40 chop periods): 39.78 dB.

## Attempts on the latch recovery (row latch_recovery)

1. **A one-way low-Vt path in the pseudo-resistor (not kept).** Two pfet_01v8_lvt (w=0.42, l=20, in
   series, well on the OTA-input side, gates on the output side) in parallel with the pseudo-resistor,
   to conduct once an input sits 0.4-0.8 V above its output. Scratch runs of the pseudo-resistor alone
   with gmin = 1e-15: at ss 0 C it passes 8 nA at 0.78 V and 89 pA at 0.48 V (fast enough to pull the
   inputs back within milliseconds), but at ff 70 C it leaks 19 pA at 50 mV: Rp = 2.6e9 ohm, far under
   the 1e11 ohm that noise and the pseudo-resistor's high-pass need. Cause: the low-Vt device's
   subthreshold current at Vsg = 0 at ff 70 C. Next to try: a path switched by a detector of the clamp
   current, so it is open in normal operation whatever its leakage.
2. **A restore path switched by lfp_ctrl and a detector (kept: cir/lfp_restore.spice).** Two
   pfet_01v8 w=0.42 l=10 in series per side, op -> gn and on -> gp, gate rstb, closed during PHI2 for
   the first three chop periods after run rises and whenever the detector (a replica of the input
   pair and its clamp) sees the pair cut off. First cut with the switch's n-well on op: in each
   power-down (EN low pulls op to 0 V) the gn-side p+ junction forward-biased and discharged gn by
   60 mV. Fix: the well on the switch's middle node, as the pseudo-resistor's wells are. The bench
   recover at tt (schematic, 2026-12-24): 37.4 dB with a fixed window after run rises; 39.83 dB (met)
   once a high detector restarts the window.

## Layout (layout/)

- **Shorted dummies kept by the kit's netgen set-up.** The trim row's and the OTA pair's end dummies
  (gate, source and drain on one net) stayed in the kit-setup netgen comparison as extra devices.
  signoff's matcher drops shorted dummies; the dummies' gates must sit on their own poly, tied to the
  net they short (vdd for the trim row), not on a neighbour's gate.
- **The input pair first drawn as a two-row quad** put the two sides' centroids 4.4 um apart in y
  (the rows' drain/source order differs). Fix: one row of drain pairs at +-(1..5) pitches, A at -1 -2
  -3 +2 +4 and B at -4 -5 +1 +3 +5: both centroids on the axis.
- **The OTA's first Magic run gave 44 errors** (li.3 li spacing at the gate pads, li.1 narrow li,
  via.5a via enclosure). Fix: gate pads staggered on two tracks and via pads grown to the enclosure.
- **The Miller piece's substrate taps were drawn with reversed coordinates**, so the implant
  rectangle shrank to nothing: 176 Magic errors. Fix: the tap function sorts its corners.
- **The CMFB's via pads broke m1.2** (met1 spacing) between adjacent source and drain pads. Fix: pads
  staggered.
- **The core's first routing broke m3.6** (minimum met3 area) at lone via stacks with 0.5 um
  landings, ran wires past the cell box, and had long x1p/x1n trunks from the trim DAC. Fix: landings
  sized to the area rule, runs clipped to the box, the trim DAC mirrored so its switches face the OTA.

## Loop with the restore path closed (bench loop_rst)

- **Pseudo-resistors and the restore path first hung on the OTA's driving side (op/on) of Tian's
  probe.** The resistive feedback then bypassed the probe, and the measured differential loop fell as
  1/f from DC (T = -84 dB at 1 Hz), a wrong loop, not a wrong circuit. Fix: both hang on the probe's
  load side (opx/onx), as the channel's sense input does, so every feedback path runs through it.
- **The operating point at ss 0 C came from ngspice's transient fallback**, which stopped on a state
  with gp and gn near 1.21 V and op, on near 0.93 V: the .ac around it gave a differential loop of
  7 dB, a margin that meant nothing. By hand the same deck converged directly, because signoff runs
  ngspice with the kit's init file (ngbehavior=hsa) and a hand run without it does not. Fix: a
  .nodeset of gp, gn, op and on at 0.43*vdd (source stepping then converges at every corner), and
  lfp.post loop_rst fails when gn - op or gp - on exceeds 5 mV at the .op (the closed path must
  join them at DC).

## Settling bench against the restore window (bench settle)

- **The settling bench's step came before the restore window.** With the restore path (closed in
  PHI2 of the first three chop periods after run rises, 0.625-1.25 ms), the step at 0.5625 ms was
  reset away in the crossed phase: afterwards the output read 0.3 mV in PHI2 and 394 mV in PHI1
  (2 x 197 mV) instead of 197 mV in both (a scratch run of the deck at tt, 2026-12-25, with rst,
  gp, gn, op, on saved), and the post refused every edge (its half periods differed by far more
  than 2 %). Cause: any reset of the inputs' differential DC samples the input that is present:
  in the crossed phase the restore zeroes Cfb's charge with the input's crossed polarity, so
  the straight phase then shows twice the input and the crossed one none, until tau_p. Fix: the
  step at 1.5625 ms, after the window. The same holds for the product: the input must be quiet
  during the restore window (after EN, after a code change), or what it held shows as ripple at
  the chop frequency that decays with tau_p (README, open items).

## Attempts on the trim's settling time (bench trimstep; design review, second round, S2)

The bench: three channels at tt, input shorted; s steps its code 0 -> +31 at 20 us, then the
procedure's EN toggle; r31 sits at +31 from its operating point with the same toggle; the figure is
|ripple(s) - ripple(r31)| over the step |ripple(r31) - ripple(r0)|, at most 10 % within 20 ms.

1. **Restore switch with its gate at 0 V, three chop periods of restore (first cut, not kept).**
   trimstep at tt on the extracted core (2026-12-25): 71 % (s 4.52 mV against r31 2.64 mV). A scratch
   run of the same deck with the OTA's inputs and outputs saved showed why: the restore did join gn
   to op in the differential (gn - gp = -3.23 mV in both channels), but after the window gn - op and
   gp - on were still +27 and +26 mV in s against -2.6 and -2.1 mV in r31. The code change had moved
   the outputs' common mode from 0.767 to 0.730 V (the DAC's 0.62 uA is half common mode, about
   1.2 mV a code through the CMFB), the inputs' common mode follows only through R*(Cin + Cp)
   (milliseconds at tt with R about 150 Mohm, 0.7 Gohm at ss), and the two switches, whose
   gate-source voltages differ by the OTA's offset (3.2 mV: about 8 % in weak inversion), turn
   the common-mode current into a differential error: 1.9 mV at the output, held at release.
   Fix (attempt 2): a switch resistance that does not spread over corners, so that a longer window
   settles the common mode at ss too.
2. **Replica-biased gate, twelve chop periods (kept).** The switch's gate is driven to the diode
   voltage of a replica (20 stacks at about 1 nA each from a sink at vbn), so R is about 39 Mohm at
   tt and within about 25 % at ss 0 C and ff 70 C (scratch runs of lfp_restore with lfp_bias at the
   three corners, 10 mV across); the window grows from 3 to 12 chop periods (1.5 ms closed). A first
   try of the replica with w=0.42 devices left the replica's diode at 6 mV at ss 0 C (no room for its
   sink); low-Vt devices gave 16 Mohm at ff 70 C against 72 Mohm at ss (their weak-inversion
   resistance does not follow the replica current there); w=1.68 regular devices keep it above
   50 mV. Loop with the path closed (bench loop_rst, extracted core, 2026-12-25): 83.6 / 94.8 /
   81.2 deg at tt / ss / ff.
   lfp_ctrl then got two window lengths (3 chop periods after EN, 12 after a code change while
   running), so that the ripple bench's decks, which start at their own code, keep 2 ms. trimstep
   on the extracted core (`signoff sim signoff/lfp.toml trimstep --corner C -j 1`, 2026-12-25):
   tt 0.92 % (stepped 3.283 mV, settled 3.253 mV), ff 1.40 % (3.503 against 3.552 mV): met.
   ss 0 C: no figure. The reference channel (code +31 from its operating point) starts from a
   point that ngspice reached only by its transient fallback (gmin and source stepping fail with
   the logic's sixteen flops bistable at DC; with abstol 1e-15 too): op - on = -338 mV and its
   inputs' common mode 0.11 V above the outputs', since the pseudo-resistors' currents (about
   1e15 ohm at ss 0 C) lie under abstol and do not steer the solution. Its short window cannot
   settle that, so its ripple drifts by 0.03 mV a chop period through the capture and lfp.trim
   refuses it. With EN low at the operating point the same deck converges directly (28 s, all
   flops in reset), but gp and gn then start at 0 V, which the restore path lifts only at about
   1 nA (a weak-inversion switch with its drain side low is current-limited): a third attempt
   needs a defined start for gp and gn in power-down. Row trim_settle stays pending at ss.
3. **All three channels from power-up, no operating point (bench variant, not kept).** The deck as
   bench channel starts (every node at 0 V, VDD and the electrodes' common mode ramping in 10 us,
   EN rising at 20 us, `tran ... uic`), so that no channel depends on ngspice's operating point.
   Runs on the extracted core (`signoff sim signoff/lfp.toml trimstep`, 2026-12-25, in a scratch
   copy): ss 93.3 % (stepped 5.25 mV, the +31 reference 80.9 mV), tt 62.8 % (3.33 against 8.97
   mV), ff 31.1 % (3.51 against 5.08 mV). The stepped channel reads as before (3.33 mV at tt against
   3.28 mV with the kept bench); the reference channels do not: a channel powered up with a large
   code is not settled 4 ms later, because the short window after EN (three chop periods, 375 us
   closed at about 40 Mohm into Cin + Cp, about 0.5 ms) sets its inputs' common mode only partly,
   and the code's share of the outputs' common mode (about 1.2 mV a code) stays as a differential
   error. So the figure at ss is not the trim's settling, and the bench stays as kept (references
   from their operating points). Found on the way: powering up with a stored code far from 0
   leaves ripple that decays only with the pseudo-resistors' time constants; listed in
   signoff/pending (power_up_with_code). Row trim_settle stays pending at ss after three attempts;
   its best figure there is none from the kept bench (93.3 % from this variant, whose references
   are not settled).

4. **What the ss figure really measures, and the restore switch at half its resistance (kept).**
   Scratch copies on the extracted core, `signoff sim signoff/lfp.toml trimstep --corner ss -j 1`,
   2026-12-25 (stepped / +31 reference / code 0 reference, mV; the landed design read 23.7 % in
   the CI run of 16:03):
   | variant | error | stepped | r31 | r0 |
   |---|---|---|---|---|
   | lfp_ctrl with the long window also after EN when TRIM is not 0 | 24.6 % | 4.006 | 3.218 | 0.015 |
   | replica sink at l=5 (kept) | 15.1 % | 3.732 | 3.244 | 0.015 |
   | the same, with r31 stepped +30 -> +31 and r0 +1 -> 0 at tcode (long windows for both) | 15.4 % | 3.732 | 3.235 | 0.007 |
   The references read the same whether they get the short window after their operating point or
   the long one (3.22-3.24 mV): the reason written before this attempt (references not settled
   from a transient-fallback operating point) does not hold; the stepped channel is what is
   left unsettled. Cause: the restore switch's resistance at ss. A scratch copy of bench
   restore_off with rst high (10 mV across, the switches' gate at vgr) gave 92-118 Mohm at ss 0 C
   against 38-48 at tt and 27-33 at ff 70 C: vgr sits 38 mV above vss at ss 0 C (the replica's
   vsg is close to the regular-Vt PMOS threshold there), so the replica's sink runs in triode,
   short of its current, and the common mode's time constant R*(Cin + Cp) is about 1.3 ms against
   1.5 ms of closed time. (Attempt 2's "within about 25 %" at ss 0 C does not hold at signoff's ss
   corner, 1.71 V with resistors and capacitors high, where these runs were made.) The sink at
   l=5 (twice the current where it has room): 23-29 / 69-88 / 14-18 Mohm; pm with the path closed (bench loop_rst) 76.4 / 92.1 / 71.1 deg at tt / ss / ff
   against 83.6 / 94.8 / 81.2 (limit 55). ss improves from 23.7 to 15.1 % (the same in the CI run of
   2026-12-25 22:23, which reads 1.21 % at tt and 2.06 % at ff), still over the 10 %.
   Next: give the sink room at ss 0 C (a replica and switch at a lower current density, or a
   lower-Vt pair that tracks), so that R at ss comes near tt's; not tried in this session.

## Power-up with a trim code (signoff/pending, power_up_with_code)

The bench: the channel from power-up as bench channel starts it (every node at 0 V, VDD, the
electrodes' common mode and the trim pins ramping in 10 us, EN at 20 us), input shorted, the
signed ripple of two chop periods from 3.99 ms; scratch decks on the extracted core at tt first,
then bench powerup (`make powerup`, runs/lfp_runs.toml), which also runs the trim search for each
mismatch sample as bench ripple does.

- **What happens.** Without mismatch, code +31 on TRIM at EN (landed design, replica sink l=10):
  9.04 mV at 4 ms and 8.99 mV at 6 ms against 3.25 mV settled; code 0: -0.006 mV. The OTA inputs'
  common mode starts at 0.94 V (the electrodes' 0.9 V through Cin as everything ramps) and after
  the short window sits at 0.776 V against the outputs' 0.732 V; the pseudo-resistors move it in
  seconds. With mismatch (three samples at tt, trimmed codes +2, +3, -9), EN with the trimmed code
  on TRIM: +3.84 / -0.45 / -1.68 mV (8.29 / 1.05 / 3.86 mVpp) against -0.031 / +0.040 / -0.031 mV
  (1.24 / 1.52 / 1.14 mVpp) from each code's operating point; EN with TRIM at 0: +3.31 / -0.96 /
  +0.07 mV against -0.24 / -0.27 / +0.89. At ss (two samples, codes +2, +3): +15.0 mV (30.7 mVpp)
  and -1.43 mV; at ff (codes +2, +2): +1.28 and -0.24 mV. So the error is the sample's as well as
  the code's, and EN with TRIM at 0 is no cure: a tester who raises EN with TRIM at 0 and captures
  code 0 first reads sample 1 3.55 mV off, 35 codes of the 0.1 mV step.
- **What settles it: a code change after EN**, which starts lfp_ctrl's long window. EN with TRIM
  at 0, the trimmed code at 0.8 ms: +0.045 / +0.027 / -0.065 mV against -0.031 / +0.040 / -0.031
  (tt, the same samples); EN with TRIM at +1, code 0 at 0.8 ms: -0.171 / -0.282 / +0.863 against
  -0.244 / -0.269 / +0.888. The datasheet's enable sequence and the trim procedure's first step
  now say so (EN with TRIM at another code, then the code).
- **Attempt 1 (not landed): the long window also after EN when TRIM is not 0** (a scratch
  lfp_ctrl: long_w set on the first PHI1 rise of the run with TRIM[4:0] not 0). Code +31 without
  mismatch: 3.40 mV at 4 ms, 3.45 mV at 6 ms against 3.25 settled (4.6 % of the code's step) at
  tt; 6.18 mV at ss. Not landed: it leaves code 0 with mismatch unsettled (the error is the
  sample's too), and every capture of benches ripple and model starts at its own code after an EN
  toggle and would carry the 3 ms window (five of six captures from 1.8 to 4.05 ms, about 15 000
  CPU-s more at the last CI's pace, over the two hours of CI). The mend the circuit needs is a
  long window after every EN (every bench that toggles EN would pay it), or a window that ends
  when the inputs' common mode has reached the outputs'.
- **Attempt 2 (kept): the restore switch at about half its resistance** (the replica's sink at
  l=5; trim settling, attempt 4). tt, the same three samples, EN with the trimmed code on TRIM:
  +1.27 / -0.12 / -0.77 mV (3.09 / 0.61 / 2.02 mVpp); EN with TRIM at 0: +0.96 / -0.50 / +0.49.
  About a third of the error is left; not settled. `make powerup` on the kept design (2026-12-25
  22:00-22:53, three samples at each corner; table in the datasheet, start-up and enable): with
  the trimmed code on TRIM at EN, the worst is ss sample 1, +4.69 mV (9.85 mVpp; +15.0 mV,
  30.7 mVpp with the l=10 sink), then -2.23 mV (ss, code -9); the enable sequence lands within
  0.07 mV of the settled value at every sample.
- Since the restore path's NMOS (2026-12-26, the channel after a long power-down; not aimed at
  this item): `make powerup` (2026-12-26 20:20, three samples a corner, new mismatch draws, table
  in the datasheet) reads the trim undone by up to 2.2 mV with the trimmed code on TRIM at EN (ss,
  code +5; 4.6 mVpp), 0.7 mV at tt and 0.12 mV at ff, and the enable sequence within 0.03 mV of
  the settled value at every sample.
- Not yet tried: a third attempt (a long window after every EN, or one that ends when the inputs'
  common mode has reached the outputs').

## Operating point of the noise bench (bench noise)

- **The .noise ran around ngspice's transient fallback.** On lfp_channel, the .noise's own operating
  point came from the fallback at tt 70 C, ss 0 C and ff 0 and 70 C (the .op's too at ss 0 C), which
  stops after 10 us of a transient from zero: at ss 0 C gp, gn sat near 1.27 V, 0.34 V above op, on,
  and the row read 1.33 uVrms there (0.84 uVrms at the DC solution). The check then read only the
  .op's logic levels, not the point that the .noise used.
- **Nodesets alone (gp, gn, op, on at 0.43*vdd) did not cure it.** The .op then converged, but a
  noise analysis gives every BSIM4 device with tnoimod = 1 internal drain and source nodes, and the
  kit's special_nfet_01v8 (four in each sky130_fd_sc_hd__dfrtp_1 flop) passes nrs = nrd = 0, so its
  series conductance is reset to 1e3 S next to latch nodes held only by off devices: gmin stepping
  stalls near 1.35e-12 S and source stepping at 0.5% of the supply (lfp_ctrl alone at tt 70 C; one
  dfrtp_1 cell with a .noise fails the same way). Each analysis also solves its own point: plain Newton for the tran after the .noise
  stopped on gp, gn at 0.14 V, 0.59 V under op, on, a state that is no DC solution.
- **noopiter plus vntol = 1 mV for the .noise alone** put every point on gmin stepping with the first
  lfp_ctrl (5 flops), but with the next one (15 flops) the .op at ss 0 C fell back again, to
  gp = 0.98 V against on = 0.88 V. Fix: the bench drives the analog blocks with static levels through
  1 kOhm, as loop_rst does (the logic only holds those levels at a static point); plain Newton from
  the nodesets then converges for the .op, .noise, .ac and tran at every corner, and lfp.post noise
  compares the .op's, the .noise's and the .ac's points (kept by keepopinfo) with a 1 ms transient's
  first and last points and holds gp = on, gn = op within 5 mV. Where the logic version converged
  (tt 0 C, ss 70 C) the two give 0.782 against 0.785 and 0.848 against 0.848 uVrms.

## Offset moved by the start of chopping at 0 C (design review, second round, S4)

- **Seen.** At tt 0 C some mismatch samples trimmed at 27 C read tens of mV of ripple at 0 C while
  the static .op put the OTA's output offset near 0.2 mV, as if the start of chopping had moved the
  OTA's input offset by about 0.14 mV, shown x110 by the capacitive loop until Rp moves the charge.
- **Runs** (2026-12-25, tt 0 C, code 0; scratch copies of bench ripple_run as lfp.deck builds it,
  the restore path held open by its control input tied off, op - on averaged over the last 30 us of
  each half chop period). Schematic core, seeds 20260001-30, at commit 20e40a5: the start of
  chopping moves op - on by at most 23 uV (the slow drift that runs before the first edge too; under
  0.01 uV at the OTA's input), the EN toggle by at most 34 uV. What moves is the first 5 us of the
  transient, before any edge: in 28 samples by 0.52 mV or less, in two by much more: seed 20260006
  from -1.36 to +4.41 mV and seed 20260020 from -1.84 to +10.27 mV, with gp - gn moving -52 and
  -109 uV. Extracted core, seeds 20260001-05: 0.03-0.41 mV, the same pattern. At commit ccc90d4
  (replica-biased restore, larger lfp_ctrl; lfp_ctrl's kit cells and the restore path stand ahead
  of the core in the netlist and draw first, so every seed is another draw) again two of 30:
  seeds 20260014 and 20260020, +3.56 and -3.36 mV.
- **Each named mechanism ruled out** (seed 20260006): in those 5 us only the tail (-98 uV), x1p - x1n
  (-33 uV) and gp - gn move; the clamps carry 31 and 32 nA and change by 0.1 nA; the trim DAC's
  nodes, vcmfb (0.7 uV) and the bias stay put. At the first chop edge gp/gn's common mode moves
  0.2 mV and gp - gn 28 uV for under 0.4 us, and nothing stays (extracted seed 20260003).
- **Cause: the .op's tolerance, not the circuit.** At the .op the pair's and clamps' currents exceed
  the tail source by 34 nA: ngspice stops Newton once each update is under reltol*|V| + vntol, and
  with signoff's reltol = 1e-4 that is 80-130 uV on the OTA's nodes; in two of 30 samples the .op
  stops about that far from the DC solution. The OTA's inputs hold only charge (Cin, Cfb; Rp about
  1e15 ohm at 0 C), so the transient keeps the .op's charge on gp/gn, the OTA settles to its true
  point within microseconds, and the output shows the .op's input error times (Cin + Cfb + Cp)/Cfb,
  about 110, for tau_p. At 27 C another error lands, which the trim at 27 C cancels: the difference
  read as a shift at 0 C.
- **Confirmed.** The same decks with reltol = 1e-7, vntol = 1e-9, abstol = 1e-15 (20e40a5): seed
  20260020 reads op - on = -1.7135 mV at the .op and at 15 us (gp - gn 1.7136 mV, against 1.8235 mV
  at the default .op), seed 20260006 -1.3160 mV at both. At ccc90d4 those tolerances put the .op on
  the transient fallback; reltol = 1e-5, vntol = 1e-7, abstol = 1e-13 converge, and seeds 20260014
  and 20260020 then move 6 and 5 uV in the first 20 us.
- **Fix: no circuit change.** What a tester sees does not depend on the .op: lfp_ctrl's restore
  window after EN sets gp/gn from the running circuit. Bench ripple_run as committed (ccc90d4,
  schematic, seed 20260014, tt 0 C, code 0): before run rises op - on sits at +2.32 mV (the .op's
  error, held), in the window's PHI2 phases at -1.218 mV, after the release at -1.247 mV; the
  capture reads a signed ripple of +1.2287 mV, and +1.2284 mV with reltol = 1e-7 for the whole run.
  With the path held open the capture reads -2.2816 mV. A static .op offset is compared with a
  transient only from an .op converged that tightly, or from a settled transient, and a bench
  measures only after a restore window.

## CI over its two hours (2026-12-25)

- **The whole CI run on the extracted core did not finish in 7200 s.** Cause, found by timing one
  0.5 ms stretch of bench settle with ngspice's `rusage` (tt, 2026-12-25): a channel transient cost
  about 58 s a millisecond where the schematic CI of 2026-12-24 took about 9. Most of it was not the
  extraction (the merged and the schematic netlists ran alike; Magic's unmerged fingers cost about a
  quarter more) but lfp_ctrl, which the restore windows had grown to 16 flops: 1012 of the channel's
  1368 transistors, each evaluated at every Newton iteration, and chop edges of about 90 time points
  each (1300 of 2150 points a millisecond came from the edges). Fixes, each checked against the
  figures it could move (notes/runtime.md): the complement outputs that no block used taken out of
  lfp_ctrl (72 cells, about 720 transistors); the core's parallel fingers merged into m=N mult=N
  instances with every wiring capacitance kept (make extracted); max step 5 us where the output is
  smooth between edges; PHI2's edges as plain ramps; the gain bench over one 100 Hz period and the
  channel bench over one 300 Hz period; the trim search in three or four captures; a DC test of the
  trim before the search, so a dead or reversed DAC fails in seconds. Tried and dropped: ngspice's
  device bypass (`bypass=1`, 15% faster, but the differential output moved by 0.2-0.5 mV), KLU
  (slower on these decks, and it breaks .noise), reltol = 1e-3 (16% faster, 1.4 uV off on a ripple
  capture; the sign-off's tolerance stays).

## Start-up bench (bench startup, 2026-12-25)

- **The four copies of the start-up bench shared one electrode pair.** In the CI run of 2026-12-25
  (11:05, extracted core) start_us read 461 us at tt and 991 us at ss against 100 us: copy a's
  supply current, settled at 50 us, moved again between 0.6 and 1 ms (52 to 77 uA at ss), while
  copy b's supply ramped for 1 ms: the shared inputs coupled the copies, copy b's input chopper
  pulling them through its junctions while its supply was low. Fix: each copy its own pair of
  10 kOhm legs to the common mode; `signoff sim signoff/lfp.toml startup --corner tt,ss,ff`
  (2026-12-25): 12.1 / 12.9 / 12.0 us.

## The OTA latched from power-up at (ss, 1.71 V, 0 C, res and cap low) (design review, second round, S5)

- **vclamp at 24/36 of vdd left the clamps no room at that crossing.** The OTA's clamps (low-Vt PMOS
  from the tail node, gates at vclamp) must take the tail current before the tail mirror leaves
  saturation; at 1.71 V, 0 C, ss and res low, 24/36 put vclamp 0.57 V under vdd, the clamps then
  needed the tail above what the mirror can reach, and the OTA held its latched state (inputs and
  outputs near vdd) from power-up: bench loop gave no loop gain at 0 C, startup and channel no
  figure (notes/crossings.md).
  Attempt 1 (earlier session, scratch copy, not kept): vclamp placed by a replica of a tail unit and
  two clamp fingers; its start-up figure came from the start-up bench whose four copies then shared
  one input pair, so it was never judged.
  Attempt 2 (2026-12-25, kept): vclamp one segment lower on the same string, 23/36 of vdd
  (vcm + 0.38 V at 1.71 V, + 0.42 V at 1.89 V). Scratch-copy runs, `signoff sim
  crossings/lfp_crossings.toml BENCH --corner ss_lv_cold_rclow -j 1` on the extracted core: loop at
  0 C pm 103.7 deg, cm_pm 63.4 deg (no figure before); startup 12.7 us (none before); channel
  39.78 dB, 101.9 uA (none before). What the lower gate could cost, the clamps' leakage in normal
  operation, did not show: noise (`signoff sim signoff/lfp.toml noise`) at tt 70 C 0.833 uVrms
  against 0.828 with 24/36, ff 70 C 0.823 against 0.819, ss 70 C 0.853 against 0.848; at the
  crossing (ff, 1.71 V, 70 C, res and cap high) 0.879 against 0.870 uVrms. Loop, loop_rst and
  recover at tt/ss/ff moved by under 0.5 deg and 0.03 dB (scratch-copy runs); startup reads 12.5 /
  12.2 / 12.1 us at tt / ss / ff (12.1 / 12.9 / 12.0 before). The four crossings were run again
  with it, every row of loop, noise, startup and channel met (notes/crossings.md); pending item crossing_ss_lv_cold_rclow removed.

## The co-simulated logic (rtl/cosim.py, 2026-12-26)

- **d_cosim drives nothing at the DC operating point.** A first co-simulated psrr deck (tt, cut to
  2 ms, `signoff sim` on a scratch configuration) printed ch1, ch2, en and rst all at 0 V at the
  transient's first point: d_cosim starts every output at ZERO and passes the co-simulator's first
  outputs only after the transient's first step (about 10 ns here), so the operating point had the
  channel powered down and both chopper phases open, unlike the kit cells' (ngspice's d_cosim code
  model: outputs initialised to ZERO, time 0 only hands the inputs over). Fix: the outputs that are
  copies of a pin (en, enb, t0..t4, sgn, sgnb: buffers and inverters from the pin in the
  synthesised netlist) keep that kit-cell path at transistor level and do not pass the co-simulator;
  the outputs that hold the RTL's state (ch1, ch1b, ch2, ch2b, rst) cross as the complement where
  their level in the idle straight phase (PHI1 high, PHI2 low, whatever the flops hold) is high,
  with a dac_bridge that maps ZERO to VDD, so the operating point sees the idle levels. Every
  co-simulated deck prints the first point's levels and lfp.post checks them (``check_start``).
- **A threshold band in the adc_bridges clocked lfp_ctrl's flops twice.** With in_low = 0.8 V and
  in_high = 1.0 V the same deck opened the first restore window at 175 us instead of 425 us and
  held it for two periods instead of three: between the two thresholds an adc_bridge reads
  UNKNOWN, and 0 -> X -> 1 is two rising edges to Verilog, so every PHI1 rise counted twice. Fix:
  one threshold (in_low = in_high = 0.9 V). Then the 1.4 ms deck's restore windows fell where the
  kit cells' do (425, 675, 925 us) and its chop-period means agreed within 8 uV (22.5 s against
  82.8 s with the kit cells).
- **One co-simulated channel a process.** A second d_cosim instance in one ngspice process (bench
  trimstep's three channels in one deck) printed "This VVP simulation has already run and can not
  be reused" and "mismatched XSPICE/co-simulator input counts: 10/0": Icarus's library is loaded
  once a process and shared by every instance. Fix: one co-simulated channel a deck; bench
  trimstep became a command bench of three one-channel runs (bench/trimstep.py; the channels
  shared only ideal sources, so the circuit is the same), and bench startup's four copies became
  one run a copy.
- **Flops at X when EN is low from time 0.** lfp_ctrl's flops reset on EN's falling edge; a deck
  that holds EN low (or high, with PHI1 static) from time 0 gives Icarus no edge, so the flops
  started at X where the kit's dfrtp (a level reset) starts defined, and ch1 went X at the first
  PHI1 fall: ngspice stopped with "timestep too small" at the bridged driver (bench views from
  power-down, bench recover with EN static). Fix: the generated Icarus top gives lfp_ctrl a
  falling EN edge at 0.5 ns (a power-on reset; rtl/cosim.py, RESET_PIN), whatever the pin does.
- **The co-simulated drives' edges set the ripple's peak-to-peak.** With ch1b and ch2 bridged
  from the co-simulator (2 ns dac ramps, 1 ns bridge and d_cosim delays), ch1 crossed mid-supply
  4.3 ns after PHI1 (kit cells 0.25 ns) and ch1b 1.3 ns from ch1 (kit cells 0.35 ns); the spike at
  each PHI1 rise grew, and with it bench ripple's figure at tt sample 2 (1.704 -> 1.906 mVpp) while
  the signed ripple and the trim code stayed (within 1.4 uV). Fix: ch1b and ch2 keep their kit
  cells from ch1 and ch2b, as in the synthesised netlist (inverter then buffer), and the bridges'
  delays are 10 ps (d_cosim's 100 ps since, below) with 200 ps ramps: the capture at code 0 of that sample reads 1.4996 mVpp
  against the kit cells' 1.4704 (signed -270.74 against -271.12 uV). What is left: the adc_bridge
  sees PHI1 at the simulator's time points, so ch1's edges come 0.7-2.1 ns after the kit cells'
  (PHI1's edges as 1 ns PWL segments bring its rise within 0.1 ns, for 13 % more time points; not
  taken). The peak-to-peak of a trimmed channel is this spike, so the ripple row's figure reads a
  few % above the kit cells'.
- **Bench recover with EN static.** The old deck read its figure from the kit cells' operating
  point, where lfp_ctrl's bistable flops happened to be chopping with the restore window open; the
  co-simulated flops start reset. First fix: the deck toggles EN at 20-30 us (the early clocks:
  run at 300 us, the window after EN until 1.05 ms) and the common mode arrived at 0.45 ms, inside
  that window: 39.98 dB at tt (the kit cells with the same timing 39.97). A review of the change
  found that in this timing the window after EN, not the detector, brings the inputs back. The
  common mode arriving at 1.2 ms, after that window, while the channel chops with the restore path
  open (bench recover_late, runs/lfp_runs.toml, `make recover-late`), gives at tt 39.50 dB
  co-simulated (39.43 with the gain window cut at 4.8 ms after the arrival, as bench recover_late
  reads it) and 39.60 dB on the kit cells, but at ss 30.68 dB co-simulated (30.65 as recover_late
  reads it; gp still 1.11 V at
  the end) against 39.56 dB on the kit cells (gp back at 0.79 V within 0.4 ms) (`signoff sim`,
  extracted core, 2026-12-26). Cause, read from both runs: as the common mode arrives, DET sits
  near mid-supply and chatters (rst toggles some 35 times in 14-25 us in both views); at the PHI1
  rise that follows, the kit cells' flop, which takes DET on its D pin, samples it high and
  lfp_ctrl opens its three-period window, while the co-simulated view, which reads DET through its
  inv_1 and a 0.9 V adc_bridge threshold, samples it low: no window, and rst only glitches (43 ns)
  at each PHI2 rise. Two faults: the detector has no hysteresis and drives logic from a level
  that can hover mid-supply, and the co-simulated view receives DET through one of its two kit
  receivers only. Not mended here: bench recover keeps the arrival inside the window (the case CI
  ran before, met at every corner), and recover_late stays open in signoff/pending; the detector
  and its receivers belong to the restore path's rework (the issue "The restore window stores no
  input, the enable settles any code, and trim settling closes at ss").
- **d_cosim's 10 ps output delay could not take a time step back.** With the common mode
  arriving after the window, DET changes rst in the middle of a PHI2 phase, an output that
  answers an input at once; with d_cosim's delay at 10 ps, ngspice stopped at tt and ss with "XSPICE
  time is behind vtime" and "Error: time reversal (...) in Icarus Shim VPI!" (some 8 fs back):
  d_cosim cannot undo the co-simulator's step, and its step cut (a third of the delay) left too
  little room. Fix: the delay at 100 ps (1 ns also ran): the same run at tt read 39.502 dB (1 ns:
  39.505), and a ripple capture at tt sample 2, code 0, reads 1.4988 mVpp against 1.4996 at 10 ps.
- **The views bench's detector did not fire from a cold power-down.** The views deck first enabled
  the channel from power-down and let the common mode arrive at 2.55 ms, then at 0.2 ms: DET peaked
  at 25 mV and 7 mV. From power-down the OTA inputs start near 0 V, so the common mode's arrival
  lifts them only to about 0.7 V and does not cut the pair off. Fix: EN high at the operating
  point, toggled low at 20-30 us (power-down and lfp_ctrl's reset), the common mode arriving at
  0.2 ms as in bench recover: DET high for 378 us in both views at tt.
- **Open: the gain and rejection DFTs read the grid.** lfp.measure.tone resamples one tone period
  onto 2000 points, a grid in step with the chop edges, so a few points fall on the switching:
  the gain bench reads 39.825 dB with the kit cells and 39.870 co-simulated, while the same runs on
  the simulator's own points (tone_native) read 39.7430 and 39.7431; 2001 points a period move
  the figure by -0.08 dB, and psrr's 100 Hz rejection moves by about 1 dB (101.94 against 101.20).
  The rows are far from their limits (39-41 dB, >= 60 dB); the measurement is not changed here.
- **Bench startup's EN pin read as 0.** In the one-copy startup deck a top node named `en` was
  read by `wrdata v(en)` as the control block's vector `en` (the start state's `let en`), a
  constant. Fix: the deck's EN node is `en_in`.
- **Bench startup's straight-phase check was stricter than the kit cells.** Checking ch1, ch2 and
  rst over the whole record failed copy a at tt (rst 0.27 V at VDD 0.48 V), where the kit cells
  do the same (0.29 V at 0.58 V): low in a ramp the kit buffers are weak. Limited to the supply
  above VDD/2 it still failed at ss, where ch1 follows the supply only from 0.872 V. Fix: the check
  runs from the supply at 95 %, where the start-up figures start.
- **Command benches run by hand use other models.** Running bench/ripple.py or bench/powerup.py
  outside signoff with SIGNOFF_HEADER and SIGNOFF_NETLIST set started ngspice without signoff's
  init (the log says "No compatibility mode selected" instead of "hs a"): sample 1 read 104.71
  instead of 105.12 uV a code and trimmed to code 6 instead of 2. Those runs were discarded; a
  command bench is run through `signoff sim`.

## The channel after a long power-down and from a cold start (lfp_restore, 2026-12-26)

- **The restore path could not lift the OTA inputs from below.** With EN low, enb holds op/on at
  vss and the pseudo-resistors let gp/gn follow them (seconds at ff 70 C to about an hour at ss
  0 C, from their figures); the operating point with EN low has them at 0 V. The PMOS pair, its
  gate at the replica's vgr, passes only about its replica's current when the input sits below its
  output (the output side is then its source, at the replica's own vsg): 1.4 nA at tt, 0.43 nA at
  ss, 2.6 nA at ff for gn anywhere from 0 to 0.6 V (a scratch deck of lfp_restore with lfp_bias,
  rst high, op/on at vcm), so the three periods after EN moved 13 pF by tens of mV, and the input
  pair, out of saturation near 0.1 V, left the loop without gain. The benches missed it: each
  started from an operating point with EN high, or (bench channel) ramped the electrode common
  mode with the supply, which lifted the inputs through Cin. Shown on the landed design (extracted
  core, lfp_ctrl co-simulated unless named, `signoff sim signoff/lfp.toml BENCH --corner C` on the
  decks below, 2026-12-26):
  | deck | tt | ss | ff |
  |---|---|---|---|
  | EN from the power-down operating point, 100 uV at 100 Hz from 1.5 ms after EN (now bench gain) | 23.10 dB | 29.43 dB | 22.51 dB |
  | its inputs' common mode at the gain window's start | 0.081 V | 0.042 V | 0.179 V |
  | the electrode common mode before a 1 ms supply ramp, EN at 1.1 ms, 100 Hz from 1.5 ms after EN (a deck not kept) | 39.10 dB | 39.54 dB | 38.56 dB |
  | the same cold start, kit-cell lfp_ctrl, 2 mV at 300 Hz over the period ending 6 ms (now bench channel) | 38.76 dB | 39.12 dB | 38.49 dB, not following |
  In the cold start the input chopper, switching on as the supply rises, lifts the inputs to
  0.18-0.43 V, which the PMOS pair then hardly moves.
- **Attempt 1: an NMOS pair beside the PMOS pair, p-wells at vss (not kept).** Two nfet_01v8
  w=1.68 l=0.5 in series a side, gate at the diode voltage of an NMOS replica fed from vbp, so it
  conducts like its replica near 0 V across and pulls an input below its output up with tens of
  uA. The channel then worked after the power-down (bench gain's deck 39.84 / 39.84 / 39.82 dB)
  and from the cold start (39.83 / 39.84 / 39.80 dB), but ngspice's gmin across the n+ drain on gn
  (0.75 V above its p-well at vss: 1e12 ohm against the pseudo-resistors' 1e14 to 1e15) put the
  operating point's gp/gn at 0.40 / 0.36 / 0.54 V against the outputs' 0.76 / 0.73 / 0.79 V (a
  scratch operating point of lfp_chan_analog in the static straight phase), and bench trimstep's
  +31 reference, which starts there, read 6.53 mV against 3.23 mV settled: 50.8 % at ss. The
  replica's source set the path's resistance near 0 V across: with eight w=0.42 l=5 in series
  (L = 40, 2 nA a replica stack) 10.1 / 14.5 / 7.6 Mohm and a margin with the path closed (bench
  loop_rst) of 60.6 / 72.5 / 57.3 deg at tt / ss / ff; L = 80: 67.3 / 79.6 / 63.3 deg; L = 160:
  71.4 / 85.1 / 66.8 deg.
- **Attempt 2: the NMOS pair's p-wells on their own middle nodes, in deep n-well (not kept for its
  cost).** The operating point came back (gn within microvolts of op), R 18.7 / 36.5 / 12.6 Mohm,
  margins 71.6 / 85.4 / 67.2 deg, bench gain's deck 39.83 / 39.84 / 39.82 dB, the cold start 39.82
  / 39.83 / 39.79 dB, trimstep at ss 2.38 %. But its twenty devices made every channel transient
  about 9 % slower (bench gain at tt 162.6 s against 149.0 s for the landed design, two runs side
  by side), which CI's budget cannot hold.
- **Attempt 3: one NMOS a side with its p-well on the PMOS pair's middle node (not kept).**
  nfet_01v8 w=1.68 l=1 from op to gn, p-well tied to sp; the replica 2 x 40 devices of the same
  size with their p-wells on op/on, fed by two pfet_01v8 w=0.42 l=20 at vbp; the gate mux of rq
  driven by rg (rst's complement, no inverter); the PMOS replica's sink as four l=10 devices where
  eight l=5 were (30 against 28 nA at tt; two l=20 devices left the operating point at ss
  unconverged). Eight devices added, four taken away: bench gain at tt 176.0 s against 173.6 s
  for the landed design (two runs side by side). It worked (R 17.2 / 32.9 / 11.6 Mohm, margins
  with the path closed 70.6 / 84.3 / 65.4 deg, trimstep 0.04 / 3.86 / 1.71 %, latch_recovery
  39.89 / 39.74 / 39.86 dB, bench channel's cold start 39.49 / 39.41 / 39.61 dB), but `make
  powerup` refused the enable sequence's capture in six of nine samples: its signed ripple moved
  by 0.05-0.09 mV between the two chop periods that follow the long window's release (0.0003 mV
  with the landed lfp_restore in the same deck). The gate's 1.05 V fall at each release, through the
  NMOS's gate-to-body capacitance, pulled floating sp down, and the input's p+ into sp then
  conducted for about a chop period; the inputs' common mode stepped by 1.5 mV at the release. A
  replica of single l=1 devices beside a switch of two l=0.5 in series (tried on the way) gave 47
  Mohm at ss against 36: the replica must be the switch's device.
- **Kept: the NMOS's p-well on op (on), as its replica's, at w=0.42.** With the body on op the
  release's coupling goes into a driven node: the same capture's signed ripple reads -0.4028 /
  -0.4022 mV over the two periods after the release, the inputs' common mode steps by 0.4 mV. At
  w=1.68 the open path leaked 66-80 fA at ff 70 C with 10 mV across (make restore-off: 1.4e11
  ohm, against 5.4e11 with the PMOS pair alone); at w=0.42, the switch and the replica's 80
  devices alike, 35-40 fA (2.7e11 ohm; with the pseudo-resistor's 1e12 about 2.1e11, over the
  1e11 that the noise and gain budgets need), and the lift is still 14-16 uA at 0.1 V above vss.
  Kept design (extracted core, 2026-12-26): R 17.4 / 35.3 / 11.6 Mohm near 0 V across (a scratch
  deck of lfp_restore with lfp_bias); margins with the path closed 70.3 / 85.3 / 65.9 deg, common
  mode 65.9 / 67.6 / 64.8 deg (`signoff sim signoff/lfp.toml loop_rst --corner tt,ss,ff`); the
  operating point's gp/gn within 10 uV of op/on; the CI run's figures for every row are in the
  README.
- **A dead NMOS gate is not caught at ff.** The planted fault tests/faults/restore_nmos_gate_stuck.patch
  (the gate mux passing vss, so the NMOS never conducts) reads 37.73 / 36.21 / 39.10 dB on bench
  gain at tt / ss / ff (a patched copy, `signoff sim`, 2026-12-26): at ff 70 C the NMOS's p-well on
  op, forward-biased into the input's n+ while the input sits far below, lifts the inputs to 0.56 V
  by itself, and the channel meets the gain row there. Row wake_gain still fails under the fault
  (tt and ss), which is signoff's catch; the fault is not caught at every corner, as the project's
  other faults are. Not mended: the channel with that fault meets the specification at ff.
- **Bench channel's gain figure moves with the tone's phase in its window.** On the design of
  attempt 3 the old start (every node at 0 V, the common mode ramping with the supply, EN at 20 us) read
  39.78 dB at tt over the period ending at 5 ms; the cold start reads 39.49 dB over the period
  ending at 6 ms. Windows of one 300 Hz period ending anywhere from 4.6 to 6.1 ms read 39.47 to
  40.09 dB on the cold start and 39.54 to 40.01 dB on the old start (the same runs): one tone
  period is 13.3 chop periods, so the products of the chopping around 4 kHz that follow the 200 mV
  output leak into the tone's bin by an amount that depends on where the tone sits in the window,
  up to about 0.3 dB; the windows ending at 5 and 6 ms differ by the tone's phase there (1.5 and
  1.8 of its periods from t = 0). Not a design change; the window that would hold whole tone and
  chop periods (10 ms) would double the kit-cell run.
