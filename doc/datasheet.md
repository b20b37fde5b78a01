# hesper-lfp datasheet

hesper-lfp is one channel of a chopper-stabilised front end for local field potentials (10-100 uV,
0.5-300 Hz), a SKY130 hard macro: a capacitively coupled chopper amplifier with 40 dB of gain into
a 10 pF next stage, chopping at 4 kHz, with a 6-bit production offset trim and its trim procedure.

Every figure here names the run that made it and its source: **extracted** (the drawn core
lfp_core, extracted by Magic with its wiring capacitance, and the schematic blocks around it),
**schematic**, or **model** (lfp/model.py with parameters from block runs of the same corner and
sample). Runs:

- **CI**: `.ci/run` in a fresh clone with an empty HOME, that is `signoff run signoff/lfp.toml` and
  `signoff run signoff/lfp_core.toml`, started 2026-12-26 18:47:37 at commit e701e36 (exit 0,
  SIGNOFF PASS on both); figures read from build/signoff/lfp/spec/ of that run; the plots are
  `python3 -m lfp.plots datasheet` and `python3 -m lfp.plots demo` on its folders. The run of the
  final commit f59c805 (20:55:50, exit 0, SIGNOFF PASS on both) gave the same figures for every
  row here; Its benches run lfp_ctrl as the synthesised kit cells
  in bench channel (rows function_tt, function, supply_current) and co-simulated (its RTL in
  Icarus between its kit cells, README: the logic's two views) in the other chopping benches;
- **sim**: `signoff sim signoff/lfp.toml BENCH --corner C`, 2026-12-25, extracted (named where used);
- **zin**: `make zin` (`signoff sim runs/lfp_runs.toml zin --corner tt`), 2026-12-25, extracted;
- **powerup**: `make powerup` (`signoff sim runs/lfp_runs.toml powerup --corner tt,ss,ff`),
  2026-12-26 20:20, extracted, three mismatch samples a corner;
- **area**: `make area` (lfp/area.py) and the drawn core's box from `make layout`.

## Pins

| pin | direction | level and use |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | analog in | electrode signal, within +-2 mV differential, common mode 0.9 V; the benches drive each leg through 10 kOhm |
| OUTP, OUTN | analog out | demodulated output, 40 dB over the input, common mode set by the CMFB (about 0.78 V at tt), into 10 pF per side |
| PHI1, PHI2 | digital in | two non-overlapping 4 kHz chop phases, 0/VDD, 10 ns edges, 100 ns gap |
| EN | digital in | high: run; low: power-down and logic reset (outputs in the straight phase) |
| TRIM[5:0] | digital in | sign-magnitude trim code c = (TRIM[5] ? -1 : +1) x TRIM[4:0], -31..31 |

All digital inputs are static CMOS levels (kit standard cells); EN, TRIM and DET are asynchronous
to PHI1 and synchronised or sampled inside lfp_ctrl.

## Operating conditions

Supply 1.71-1.89 V; 0-70 C. The specification's corners: tt (1.80 V, 27 C), ss (1.71 V, 0 C,
resistors and capacitors high), ff (1.89 V, 70 C, resistors and capacitors low); rows marked
0/70 C also run at both temperatures at each corner; mismatch rows run 8 fixed seeds a corner.
The four crossings (ss at 1.71 V, 0 C with resistors and capacitors low; ff at 1.71 V, 70 C, high;
ff at 1.89 V, 0 C; ss at 1.89 V, 70 C) were run once outside CI with benches loop, noise, startup
and channel (`make crossings`' commands, 2026-12-25 15:47, extracted): every row of those benches met
(notes/crossings.md).

## Performance

Worst figure at each corner (the CI run, extracted core; 0/70 C rows at both temperatures, 8 mismatch
seeds for ripple and supply rejection); margin is to the limit at the worst corner.

| row | limit | tt | ss | ff | margin |
|---|---|---|---|---|---|
| gain at 100 Hz, from 1.5 ms after EN, after a power-down of any length | 39-41 dB | 39.81 | 39.81 | 39.79 | 0.79 dB |
| settling to 1 % after a chop edge | <= 40 us | 5.18 | 6.94 | 4.01 | 33 us |
| DM phase margin, 10 pF | >= 55 deg | 95.6 | 96.4 | 95.6 | 41 deg |
| CM phase margin | >= 45 deg | 65.2 | 67.5 | 62.5 | 17 deg |
| input-referred noise 1-300 Hz (estimate from .noise) | <= 1.5 uVrms | 0.83 | 0.85 | 0.82 | 0.65 uVrms |
| ripple, input shorted, trimmed at 27 C, worst of 0/70 C | <= 60 mVpp | 1.63 | 1.45 | 2.32 | 58 mVpp |
| supply rejection 100 Hz-1 kHz, input-referred | >= 60 dB | 92.6 | 93.8 | 85.0 | 25 dB |
| supply current | <= 140 uA (tt) | 80.9 uA | 64.7 uA | 108.9 uA | 59 uA at tt |
| gain from a cold start, 2 mV 300 Hz | 39-41 dB | 39.42 | 39.39 | 39.55 | 0.39 dB |
| bias start-up (10 us and 1 ms ramps, EN) | <= 100 us | 12.9 | 13.0 | 11.3 | 87 us |
| supply rejection at 1 MHz (stretch) | >= 40 dB | 114.9 | 112.9 | 115.3 | 73 dB |
| trim settling, 3.7 ms after a full-scale code change | <= 10 % | 1.62 % | 2.04 % | 2.53 % | 7.5 % |
| DM / CM margin with the restore path closed | >= 55 / 45 deg | 70.3 / 65.9 | 85.3 / 67.6 | 65.9 / 64.8 | 11 / 20 deg |
| gain after a late electrode common mode (latch case) | 39-41 dB | 39.79 | 39.88 | 39.81 | 0.79 dB |

Supply current at ss and ff is the channel bench's, which the specification bounds at tt only.

## Gain against frequency

![gain](gain.png)

The model (lfp/model.py: Cin/Cfb from the static channel's .ac, the loop gain at fc and the
crossover from Tian's probe, the edge loss 4 fc tau) with tt seed 1's parameters (bench model, CI
run) against the gain bench at tt: 39.50 dB on the model, 39.81 dB on the transistors at 100 Hz.
The model's two loss terms together (loop gain 40.0 at fc, crossover 187 kHz) overstate the loss by
about 0.3 dB. Below a few hertz the pseudo-resistors' high-pass sets in, which the model leaves out
(f_hp = 0: their resistance, 1e12 to 1e15 ohm over corners, puts it far under 0.5 Hz).

## Noise

![noise](noise.png)

Input-referred density (model, tt seed 1's parameters): the static channel's density fitted as
S(f) = s_white^2 (1 + f_corner / f), s_white = 41.9 nV/rtHz and f_corner = 2.16 kHz (sources,
switches and OTA together), folded by chopping with 8 / (pi^2 k^2) to 50.7 nV/rtHz in band:
0.88 uVrms from 1 to 300 Hz. The transistors' estimate (bench noise, CI, the same folding from the
channel's .noise): 0.77-0.85 uVrms over corners and 0/70 C. Out of band the plot shows the static
density, which chopping does not fold.

## Ripple against trim code

![ripple against code](ripple_code.png)

Signed ripple at the output against the trim code: the model (offset +0.62 mV and step 103.0 uV a
code from DC runs of the same seed with the restore path closed) and the transistors' captures of
the trim search (tt seed 1, CI run: codes 0, -5 and -6, code -6 chosen; the model's own code is
-6 as well). Over the four seeds the model and the transistors chose the same code in three (seed
3: 7 on the model, 5 on the transistors); the trimmed peak-to-peak ripple is 0.11-1.64 mVpp on the
model and 1.02-1.63 mVpp on the transistors, an agreement of 0.0005-0.18 against the limit of 1
(row model_agreement). The residual input offset after trim on the model (stretch row, 10 uV):
0.03 uV at the nominal corners, 1.6 to 51.9 uV over the four seeds, three of them over the
stretch limit.

## Supply rejection against frequency

![supply rejection](psrr.png)

Input-referred supply rejection: the model (in band, the static channel's supply transfer at fc
times 2/pi; out of band, its transfer at the frequency) against the psrr bench at 100 Hz and 1 kHz
(tt seed 1) and the psrr_hf bench at 1 MHz (tt, nominal). The model reads 58-74 dB at 100 Hz over the four seeds where
the transistors give 93-94 dB at tt: its in-band term is pessimistic by 20-35 dB (chopping does not
carry the static transfer at fc into the band as fully as the model assumes), so the datasheet's
figures are the transistors' rows; the model's curve bounds it from below.

## The output at the chop edges

![two chop periods](chop_edges.png)

Two chop periods of the channel bench at tt (extracted, CI run), 2 mV 300 Hz input: after every
chop edge the output reverses at the OTA and settles within microseconds (row settling: at most
40 us to 1%).

## Input impedance

Differential input impedance at 300 Hz, tt (extracted, `make zin`, 2026-12-25): **12.2 Mohm**,
-7 deg. The input chopper swaps Cin's bottom plates between the legs at every chop edge, so each
leg draws Cin x (V_INP - V_INN) twice a period: a switched-capacitor resistance 1 / (2 fc Cin) =
12.5 Mohm, which the run reproduces (lfp.measure.tone_native integrates the input current's 100 ns
pulses on the simulator's own points). An electrode of 10 kOhm loses 0.08% of its signal to it.

## Start-up and enable

Bias start-up (bench startup, CI, extracted core): the supply current within 5% of its
final value 12.9 / 13.0 / 11.3 us (tt / ss / ff) after the supply reaches 95% on a 10 us ramp, or
after EN crosses VDD/2; on a 1 ms ramp it has started before the supply reaches 95%.

**From a cold start** (bench channel, CI, lfp_ctrl as kit cells): the electrodes in place before
the supply (common mode 0.9 V, a 2 mV 300 Hz input), VDD ramping in 1 ms with the chop clocks, EN
at 1.1 ms. lfp_ctrl synchronises EN on two PHI1 rises, then closes the restore path for three chop
periods; the channel follows its input 0.5 ms after EN at every corner, and its gain over the
300 Hz period ending 6 ms (1.57 ms after EN and on) is 39.42 / 39.39 / 39.55 dB.

**After a power-down of any length** (bench gain, CI): with EN low the OTA's outputs sit at VSS and
the pseudo-resistors let the OTA inputs follow them (in seconds at ff 70 C, in about an hour at ss
0 C); bench gain starts where that ends, the inputs at 0 V. The restore path's NMOS lifts them in
the three chop periods after EN, and the gain at 100 Hz over the period from 1.5 ms after EN is
39.81 / 39.81 / 39.79 dB, the inputs' common mode then 12.8 / 25.7 / 4.5 mV under the outputs'.
A shorter power-down leaves the inputs between 0 V and the outputs' common mode, and the same
window brings them back from anywhere in that range (lfp_restore: 14-16 uA into an input 0.1 V
above VSS, 98-177 nA 200 mV below the outputs'): 1.5 ms after EN the gain holds, whatever the
power-down's length. What the short window leaves of the inputs' common mode turns, with the
sample's mismatch and a trim code, into signed ripple that the pseudo-resistors settle in seconds:
after every power-down, use the enable sequence below for a stored trim code.

After a trim code change the procedure waits 13 chop periods (3.25 ms). When EN falls in a PHI2
phase, ch2 falls at once and ch1 rises only after PHI2 has fallen (1.0-2.2 ns after it at the three
corners, bench channel, CI).

**A stored trim code.** Raise EN with TRIM at a code other than the stored one (0, or +1 when the
stored code is 0), and write the stored code once the channel runs (0.75 ms after EN or later):
the change makes lfp_ctrl close its restore path for 12 chop periods, which brings the OTA inputs'
common mode to the outputs'. Raised with the stored code already on TRIM, the channel gets only the
three periods that follow EN, which leave the inputs' common mode some mV to tens of mV from the
outputs' (after a long power-down below them, at power-up with the electrodes' common mode rising
with the supply above them); the sample's mismatch and the code turn that into signed ripple that
decays with the pseudo-resistors' time constant, seconds (the table).

`make powerup`, extracted core, 2026-12-26 20:20, three mismatch samples a corner (each trimmed at
27 C as bench ripple trims it; signed ripple in mV, peak-to-peak in mVpp, 4 ms after power-up:
every node at 0 V, VDD and the electrodes' common mode ramping in 10 us, EN at 20 us):

| corner, sample | trimmed code | settled (from the code's operating point) | EN with the code on TRIM | EN with TRIM at 0: code 0 (settled) | enable sequence |
|---|---|---|---|---|---|
| tt 1 | -6 | -0.049, 1.34 mVpp | +0.17, 0.93 mVpp | +0.88 (+0.60) | -0.057 |
| tt 2 | -12 | +0.051, 1.54 mVpp | +0.11, 0.82 mVpp | +1.46 (+1.32) | +0.048 |
| tt 3 | +5 | -0.006, 1.10 mVpp | +0.72, 1.49 mVpp | +0.12 (-0.52) | +0.003 |
| ss 1 | -6 | -0.028, 0.78 mVpp | +1.37, 3.19 mVpp | +2.42 (+0.61) | -0.035 |
| ss 2 | -13 | -0.023, 0.53 mVpp | +0.11, 0.48 mVpp | +1.83 (+1.32) | -0.021 |
| ss 3 | +5 | -0.050, 0.35 mVpp | +2.17, 4.59 mVpp | +1.39 (-0.56) | -0.020 |
| ff 1 | -5 | +0.039, 1.79 mVpp | +0.16, 0.92 mVpp | +0.75 (+0.61) | +0.027 |
| ff 2 | -12 | +0.005, 1.93 mVpp | +0.03, 0.70 mVpp | +1.38 (+1.33) | +0.001 |
| ff 3 | +5 | +0.052, 2.14 mVpp | +0.16, 0.60 mVpp | -0.39 (-0.49) | +0.057 |

Each is within the ripple row's 60 mVpp, but with the code on TRIM at EN the trim is undone by up to
2.2 mV (22 codes of the 0.1 mV step; ss, code +5) until the pseudo-resistors let it settle; the
enable sequence lands within 0.03 mV of the settled value. Listed as open in signoff/pending
(power_up_with_code).

## Trim procedure, as a tester runs it

1. Short the input (both legs to the common mode through the source), power the channel, raise EN
   with TRIM at +1, and run the chop phases. (The search's first code is 0: set from +1 it is a
   change, and gets the long window. A capture at the code EN rose with reads the power-up state,
   off by up to several mV: see start-up and enable.)
2. Set a code on TRIM and wait `lfp.trim.wait_time` (13 chop periods, 3.25 ms at 4 kHz): lfp_ctrl
   samples the code on a PHI1 rise and closes its restore path for the next 12 periods, so the
   inputs' common mode follows the code (row trim_settle bounds what is left).
3. Capture the differential output, its common mode and PHI1 over at least two whole chop periods
   into a file (`lfp.trim.write_capture` gives the format), and run
   `python3 -m lfp.trim CAPTURE...` with every capture so far: it prints `next = N` (exit 3: set N,
   wait, capture, run again) or `code = N` (exit 0), and refuses a bad capture, a dead or reversed
   trim or an offset out of range with its reason (exit 1).
4. The search takes three or four codes: 0, the code the design slope (0.1 mV a code) points to
   (or +-8 when that is within 4 of 0), the computed zero, and its neighbour on the zero's side.

## Layout and area

![lfp_core layout](lfp_core_layout.png)

The drawn core lfp_core (`make layout`, layout/lfp_core.py, gdstk): 90.71 x 295.435 um = 26,799 um^2
(0.0268 mm^2), as signoff prints it; the trim DAC at the bottom, then the OTA's devices (the input
pair common-centroid), the Miller network, the CMFB and the output chopper on top.

The whole macro (`make area`, lfp/area.py, 2026-12-26): the blocks not drawn yet are estimated from
the drawn core's density (0.151 of device area over its box, less its MIM capacitors), the deep
n-well tub of lfp_restore's NMOS from their area at that density with a border for the tub's n-well
ring and spacing, the MIM arrays of Cin and Cfb from their units with the kit's MIM spacing, and
the logic from its OpenROAD die (flow/config.mk):

| part | area (um^2) | source |
|---|---|---|
| lfp_core (drawn) | 26799 | drawn |
| lfp_bias | 6267 | estimated |
| lfp_restore | 951 | estimated |
| lfp_pseudor (two) | 4 | estimated |
| input chopper (lfp_chop) | 79 | estimated |
| feedback chopper (lfp_chop) | 7 | estimated |
| lfp_restore's deep n-well tub | 276 | estimated |
| Cin and Cfb (MIM arrays, both sides) | 13380 | estimated |
| lfp_ctrl (OpenROAD die) | 2500 | routed die |

Sum: 50262 um^2 (0.0503 mm^2), before the top level's routing and pins: an estimate, not a
drawn macro.
