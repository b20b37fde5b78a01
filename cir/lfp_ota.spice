* lfp_ota: fully differential two-stage Miller OTA of the hesper-lfp chopper amplifier (SKY130, 1.8 V)
*
* Stage 1: PMOS pair gp/gn (low-Vt, 2 x 400 um^2, weak inversion, for low 1/f at the 4 kHz chop) from a
*   24 uA tail; NMOS loads per side split into a fixed part (vbn, 9.1 uA) and a CMFB-driven part (gate
*   vcmfb, 3 uA = 1/4 of the side current). x1p is the stage-1 node on the gp side.
* Stage 2: NMOS common source per side, 24 uA PMOS load from vbp; op is driven from x1p, so
*   op - on = A*(gp - gn).
* Compensation: Rz (res_high_po, ~20 kOhm) in series with Cc (mim, 1.37 pF) from x1p to op and x1n to on.
*   Cc sets the loop crossover fu = beta*gm1/(2 pi Cc) (beta ~ 1/130); Rz ~ (1 + CL/Cc)/gm2 puts the
*   left-half-plane zero near the output pole (Miller compensation with a nulling resistor: the lecture
*   "Effect of Zeros", nulling-resistor section). Rz is the same res_high_po as the bias resistor, so
*   gm2*Rz holds over process and temperature.
* Clamp: two low-Vt PMOS from the tail node (gates at vclamp = 23/36 VDD = vcm + 0.38..0.42 V) into
*   x1p/x1n. Off in normal operation (tail below vclamp); when gp/gn go high the tail rises,
*   the clamps take the tail current into both load nodes, stage 2 pulls op/on down and the loop
*   cannot latch with its inputs high.
* en low: op/on pulled to vss (gate enb); vbp -> vdd and vbn -> vss turn every mirror off.
* Bias convention: unit PMOS w=2 l=4 at vbp and unit NMOS w=1 l=4 at vbn give 1 uA each; all mirrors
*   here use those units (m copies). Stage-1 NMOS loads are two units in series per leg (same w/l per
*   device, 4x the gate area per uA: the load flicker referred to the input halves); a 2-high stack of
*   units carries 0.91 of a unit's current at every corner (tt/ss/ff runs), which the sizes include.
* Junction areas: single finger per instance, ad = as = 0.29*w, pd = ps = 2*(w + 0.29), nrd = nrs = 0.29/w.
*
* Runs in a channel-like static loop (Cin 10 pF, Cfb 100 fF, 1e11 ohm DC feedback, 2 kOhm + 10 pF per
* output, with lfp_cmfb): a tt run at 27 C gives stage 1 23.8 uA, stage 2 2 x 24.0 uA, x1 0.67 V,
* tail 1.26 V, gm1 0.186 mS, A0 83.5 dB, GBW 21 MHz, loop crossover 184 kHz with 88 deg (DM),
* CM loop 0.95 MHz with 74 deg, 45 nV/rtHz input noise at 4 kHz; ss (1.71 V, 0 C) and ff (1.89 V,
* 70 C) runs give A0 83.6 / 83.0 dB, crossover 174 / 188 kHz, CM phase margin 77 / 69 deg.

.subckt lfp_ota vdd vss gp gn op on x1p x1n vcmfb vbp vbn vclamp enb

* ---- stage 1 -------------------------------------------------------------------------------------
* tail: 24 unit PMOS at vbp = 24 uA (stage-1 budget 24 uA); unit l=4 for output resistance and matching
xmt    tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* input pair: low-Vt PMOS (pfet_01v8 needs |Vgs| ~ 1.1 V here, which a 0.75 V input common mode under
* 1.71 V cannot give); W/L = 200/2 = 400 um^2 per side, 12 uA: Id/W = 60 nA/um, weak inversion,
* gm/ID ~ 16, gm1 ~ 0.19 mS, ~12 nV/rtHz per device at 4 kHz; L = 2 (not 1) for stage-1 gain
* (gds/Id 0.13/V against 0.37/V at L = 1). Well tied to the tail (no body effect, no well junction
* to a supply at the input). Ten fingers of 20 um per side (m=10: one mismatch draw per side).
xm1    x1p gp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xm2    x1n gn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* fixed NMOS loads (vbn): 20 units on top of 20 units per side = 10 unit-equivalents x 0.91 = 9.1 uA;
* 160 um^2 per side so that their flicker, referred by gmL/gm1 ~ 0.5, stays near the pair's
xm3a   x1p vbn s3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm3b   s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm4a   x1n vbn s4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm4b   s4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* CMFB-driven NMOS loads (vcmfb from lfp_cmfb, whose diode is the same 2-high stack with 4 per level):
* 6 per level = 1.5 x the DDA diode current = 3 uA per side (1/4 of 12 uA); output CM up -> vcmfb
* down -> less pull-down -> x1 up -> op/on down
xm5a   x1p vcmfb s5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm5b   s5 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm6a   x1n vcmfb s6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm6b   s6 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* clamp PMOS (low-Vt, in the pair's well): W/L = 240/0.5 per side (12 fingers of 20 um). With gp/gn at
* vdd the pair is off and the clamps must carry > 9.1 uA each (the fixed loads) while the tail mirror
* stays near saturation: at ss 0 C, 1.71 V that is Vsg ~ 0.45 V; a 20/0.5 clamp gave only 6 uA there
* and the ss .op settled in the latched state. With vclamp at vcm + 0.35 V (the first cut, in an earlier
* state of the design) the clamps leaked 0.2-0.5 uA each in normal operation and their flicker doubled the noise
* at 70 C; at vcm + 0.45 V the noise bench gave 53 nV/rtHz at tt 70 C, but at (ss, 1.71 V, 0 C, res
* low) the clamps then could not take the tail current and the OTA stayed latched from power-up;
* vclamp at 23/36 of vdd (vcm + 0.40 V at tt, lfp_bias) starts there, 48 nV/rtHz at tt 70 C. In
* the bench recover (inputs lifted to 1.6 V) they held op/on at 0.78 / 0.92 / 0.80 V (tt / ss / ff,
* vclamp at 24/36).
xmc1   x1p vclamp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmc2   x1n vclamp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* ---- stage 2 -------------------------------------------------------------------------------------
* NMOS common source, 24 uA: W/L = 18/1, gm/ID ~ 16 (gm2 ~ 0.38 mS, output pole ~ 4 MHz with 10 pF,
* twice the CM-loop crossover); Vgs ~ 0.67 V sets x1; L = 1 keeps C1 small (Cgs ~ 0.1 pF)
xm7    op x1p vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0.0161 nrs=0.0161
xm8    on x1n vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0.0161 nrs=0.0161
* PMOS loads: 24 units at vbp = 24 uA per side (stage 2: 48 uA of the 50 uA budget); l=4 for gain
xm9    op vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xm10   on vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---- Miller compensation: x1 - Rz - Cc - op (Cc bottom plate c1 on the low-impedance output) --------
* Rz: res_high_po w=1 l=60, ~325 ohm/sq -> 19.9 kOhm ~ (1 + CL/Cc)/gm2 = (1 + 7.3)/0.4 mS
xrz1   x1p zp vss sky130_fd_pr__res_high_po w=1 l=60
xrz2   x1n zn vss sky130_fd_pr__res_high_po w=1 l=60
* Cc: mim 26 x 26 um, 2 fF/um^2 -> 1.37 pF; fu = beta*gm1/(2 pi Cc) ~ 170 kHz at tt (>= 120 kHz)
xcc1   zp op sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcc2   zn on sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* ---- power-down ------------------------------------------------------------------------------------
* en low: enb high pulls op/on to vss; l=0.5 for low leakage when off (gate at vss, drain at 0.75 V)
xmd1   op enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmd2   on enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.ends lfp_ota
