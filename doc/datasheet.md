# hesper-lfp datasheet

hesper-lfp is one channel of a chopper-stabilised front end for local field potentials (10-100 uV,
0.5-300 Hz), a SKY130 hard macro: a capacitively coupled chopper amplifier with 40 dB of gain into
a 10 pF next stage, chopping at 4 kHz, with a 6-bit production offset trim and its trim procedure.

Every figure here names the run that made it and its source: **extracted** (the drawn core
lfp_core, extracted by Magic with its wiring capacitance, and the schematic blocks around it),
**schematic**, or **model** (lfp/model.py with parameters from block runs of the same corner and
sample). Runs:

- **CI**: `.ci/run` in a fresh clone, that is `signoff run signoff/lfp.toml` and
  `signoff run signoff/lfp_core.toml`, started 2026-12-25 16:03 at commit f8f6ef9 (exit 0);
  figures read from build/signoff/lfp/spec/ of that run;
- **sim**: `signoff sim signoff/lfp.toml BENCH --corner C`, 2026-12-25, extracted (named where used);
- **zin**: `make zin` (`signoff sim runs/lfp_runs.toml zin --corner tt`), 2026-12-25, extracted;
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
| gain at 100 Hz | 39-41 dB | 39.83 | 39.84 | 39.81 | 0.81 dB |
| settling to 1 % after a chop edge | <= 40 us | 5.25 | 7.06 | 4.07 | 33 us |
| DM phase margin, 10 pF | >= 55 deg | 95.5 | 96.3 | 95.4 | 40 deg |
| CM phase margin | >= 45 deg | 67.6 | 69.5 | 65.1 | 20 deg |
| input-referred noise 1-300 Hz (estimate from .noise) | <= 1.5 uVrms | 0.83 | 0.85 | 0.82 | 0.65 uVrms |
| ripple, input shorted, trimmed at 27 C, worst of 0/70 C | <= 60 mVpp | 1.71 | 1.37 | 2.52 | 57 mVpp |
| supply rejection 100 Hz-1 kHz, input-referred | >= 60 dB | 97.4 | 98.4 | 91.3 | 31 dB |
| supply current | <= 140 uA (tt) | 80.8 uA | 64.6 uA | 108.8 uA | 59 uA at tt |
| gain from power-up, 2 mV 300 Hz | 39-41 dB | 39.80 | 39.75 | 39.81 | 0.75 dB |
| bias start-up (10 us and 1 ms ramps, EN) | <= 100 us | 12.5 | 12.2 | 11.7 | 87 us |
| supply rejection at 1 MHz (stretch) | >= 40 dB | 103.7 | 118.8 | 110.0 | 64 dB |
| trim settling, 3.7 ms after a full-scale code change | <= 10 % | 0.83 % | 23.7 % | 1.55 % | open at ss |
| DM / CM margin with the restore path closed | >= 55 / 45 deg | 83.5 / 68.1 | 94.6 / 69.6 | 81.1 / 65.6 | 26 / 20 deg |
| gain after a late electrode common mode (latch case) | 39-41 dB | 39.81 | 39.78 | 39.80 | 0.78 dB |

Supply current at ss and ff is the channel bench's, which the specification bounds at tt only.

## Gain against frequency

![gain](gain.png)

The model (lfp/model.py: Cin/Cfb from the static channel's .ac, the loop gain at fc and the
crossover from Tian's probe, the edge loss 4 fc tau) with tt seed 1's parameters (bench model, CI
run) against the gain bench at tt: 39.57 dB on the model, 39.83 dB on the transistors at 100 Hz.
The model's two loss terms together (loop gain 42.2 at fc, crossover 189 kHz) overstate the loss by
about 0.25 dB. Below a few hertz the pseudo-resistors' high-pass sets in, which the model leaves out
(f_hp = 0: their resistance, 1e12 to 1e15 ohm over corners, puts it far under 0.5 Hz).

## Noise

![noise](noise.png)

Input-referred density (model, tt seed 1's parameters): the static channel's density fitted as
S(f) = s_white^2 (1 + f_corner / f), s_white = 41.8 nV/rtHz and f_corner = 2.15 kHz (sources,
switches and OTA together), folded by chopping with 8 / (pi^2 k^2) to 46 nV/rtHz in band:
0.87 uVrms from 1 to 300 Hz. The transistors' estimate (bench noise, CI, the same folding from the
channel's .noise): 0.77-0.85 uVrms over corners and 0/70 C. Out of band the plot shows the static
density, which chopping does not fold.

## Ripple against trim code

![ripple against code](ripple_code.png)

Signed ripple at the output against the trim code: the model (offset -0.23 mV and step 105.1 uV a
code from DC runs of the same seed with the restore path closed) and the transistors' captures of
the trim search (tt seed 1, CI run: codes 0, 8, 2 and 3, code 2 chosen; the model's own code is 2
as well). Over the four seeds the model and the transistors chose the same code in three (seed 3:
-8 on the model, -9 on the transistors); the trimmed peak-to-peak ripple is 0.23-1.01 mVpp on the
model and 0.87-1.71 mVpp on the transistors, an agreement of 0.08-0.27 against the limit of 1 (row
model_agreement). The residual input offset after trim on the model (stretch row, 10 uV): 0.03 uV
at the nominal corners, 16.5 to 32.6 uV over the four seeds, all over the stretch limit.

## Supply rejection against frequency

![supply rejection](psrr.png)

Input-referred supply rejection: the model (in band, the static channel's supply transfer at fc
times 2/pi; out of band, its transfer at the frequency) against the psrr bench at 100 Hz and 1 kHz
(tt seed 1) and the psrr_hf bench at 1 MHz (tt, nominal). The model reads 71-78 dB in band over the four seeds where
the transistors give 97-103 dB: its in-band term is pessimistic by about 25 dB (chopping does not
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
final value 12.5 / 12.2 / 11.7 us (tt / ss / ff) after the supply reaches 95% on a 10 us ramp, or
after EN crosses VDD/2; on a 1 ms ramp it has started before the supply reaches 95%. From power-up
with every node at 0 V, the channel follows its input 0.75 ms after EN at every corner (bench
channel, CI): lfp_ctrl synchronises EN on two PHI1 rises, then closes the restore path for three
chop periods. After a trim code change the procedure waits 13 chop periods (3.25 ms). When EN falls
in a PHI2 phase, ch2 falls at once and ch1 rises only after PHI2 has fallen (1.0-2.3 ns after it at
the three corners, bench channel, CI).

**A stored trim code.** Raise EN with TRIM at 0, and write the stored code once the channel runs
(0.75 ms after EN or later): lfp_ctrl then closes its restore path for 12 chop periods and the
output is within the row trim_settle's 10 % 3.7 ms after the code at tt and ff, not at ss (bench
trimstep, whose stepped channel does exactly this; the row is open at ss). A channel enabled with a large code already on TRIM gets only the
three periods that follow EN and keeps ripple that decays with the pseudo-resistors' time
constant, seconds: 8.97 mV of signed ripple at tt 4 ms after power-up with code +31, against
3.25 mV settled (a scratch variant of bench trimstep, extracted, 2026-12-25; listed as open in
signoff/pending, power_up_with_code).

## Trim procedure, as a tester runs it

1. Short the input (both legs to the common mode through the source), power the channel, raise EN,
   and run the chop phases.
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

The whole macro (`make area`, lfp/area.py, 2026-12-25): the blocks not drawn yet are estimated from
the drawn core's density (0.151 of device area over its box, less its MIM capacitors), the MIM
arrays of Cin and Cfb from their units with the kit's MIM spacing, and the logic from its OpenROAD
die (flow/config.mk):

| part | area (um^2) | source |
|---|---|---|
| lfp_core (drawn) | 26799 | drawn |
| lfp_bias | 6267 | estimated |
| lfp_restore | 720 | estimated |
| lfp_pseudor (two) | 4 | estimated |
| input chopper (lfp_chop) | 79 | estimated |
| feedback chopper (lfp_chop) | 7 | estimated |
| Cin and Cfb (MIM arrays, both sides) | 13380 | estimated |
| lfp_ctrl (OpenROAD die) | 2500 | routed die |

Sum: 49755 um^2 (0.0498 mm^2), before the top level's routing and pins: an estimate, not a
drawn macro.
