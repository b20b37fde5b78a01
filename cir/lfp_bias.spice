* lfp_bias: constant-gm (beta multiplier) bias on res_high_po, start-up, VCM and clamp references
* hesper-lfp, SKY130, 1.8 V
*
* Outputs: vbp, vbn are the gates of the unit mirrors of the channel
*   PMOS unit pfet_01v8 w=2 l=4 (source/body vdd, gate vbp) -> 1.0 uA at tt 27 C 1.8 V
*   NMOS unit nfet_01v8 w=1 l=4 (source/body vss, gate vbn) -> 1.0 uA at tt 27 C 1.8 V
* The core is a beta multiplier: in strong inversion I = 2/(uCox*(W/L)*R^2)*(1-1/sqrt(K))^2 with K = 4,
* so the current goes as 1/R^2 and gm = 2*(1-1/sqrt(K))/R = 1/R tracks any res_high_po resistor
* (the nulling resistor of the OTA); see the lecture "Effect of Zeros", section on the bias for the
* nulling resistor. The current therefore moves over corners with R and uCox; that spread is intended.
* Main bias current: xm4 (diode at vbp) and xm1 (diode at vbn) each carry the unit current; a unit PMOS
* mirror at vbp (w=2 l=4) carries the same 1.0 uA, which is what a channel bench measures through vbp.
*
* vcm, vclamp: ratio taps of a res_high_po string across vdd (36 equal segments), switched off with en:
*   vcm = 15/36 * vdd: runs give 0.748 V at tt, 0.710 V at ss (1.71 V), 0.785 V at ff (1.89 V)
*   vclamp = 23/36 * vdd: 1.15 V at tt; vclamp - vcm = 8/36 * vdd = 0.38 (1.71 V) .. 0.42 V (1.89 V).
*   A first cut at 22/36 left the OTA's clamp PMOS leaking 0.2-0.5 uA per side in normal operation
*   (an earlier state of the design); their flicker noise, injected into the stage-1 nodes, took the noise at tt
*   70 C from 47 to 82 nV/rtHz. 24/36 cut the leak, but at (ss, 1.71 V, 0 C, res low) it left
*   vclamp 0.57 V under vdd: the clamps could not take the tail current before the tail mirror ran
*   out of room, and the OTA held its latched state from power-up. 23/36: the channel starts and
*   works there, and the noise bench reads within 1 % of 24/36 (tt 70 C: 0.833 against 0.828 uVrms).
* A ratio of like resistors holds over process and temperature, which a bias-current-times-R
* reference (moving as 1/R) would not. Both drive gates only (tap impedance about 0.4 Mohm).
*
* en high = run. en low: vbp -> vdd, vbn -> vss, core, start-up and string without a DC path.
* Start-up: xms pulls vbp down while node st is high, so xm4/xm3 feed vbn and the loop regenerates.
* st is a skewed inverter of vbn: pull-up xmpu1..3 (gate vbn, L = 48 in three devices) against
* pull-down xmk (gate vbn). In the zero-current state vbn sits near 0.35..0.45 V (diode at leakage
* level), xmpu sees vsg = 1.3 V and wins, st goes to vdd. Running (vbn = 0.74 V) xmk sinks about
* 0.2 uA and holds st within 12 mV of vss; what is left is xmpu's near-threshold current
* (a tt run: 9 nA; ss 0 C: 2 nA; ff 70 C: 29 nA) and xms carries fA. With en low, vbn = 0 and st is
* precharged to vdd, so the start on en rising begins at once. Start from vbp alone (a pull-up fed
* from vbp instead of vdd) limited itself at ss: see the failure notes.
* Main bias node for a bench: vbp (a unit PMOS at vbp into 0.5 V carries 1.0 uA at tt).
*
* Junction areas: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).

.subckt lfp_bias vdd vss en enb vbp vbn vcm vclamp

* ---- core: beta multiplier, K = 4 ------------------------------------------------------------------
* xm4: PMOS diode, same size as the PMOS unit so vbp gives the unit current directly (1:1 mirror)
xm4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* xm3: PMOS mirror of xm4 feeding the NMOS diode; same unit (L=4 keeps lambda low)
xm3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* xm1: NMOS diode, same size as the NMOS unit so vbn gives the unit current directly
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* xm2: K = 4 units (m=4) with the degeneration resistor; I*R = Veff1*(1-1/sqrt(K)), 85 mV at tt
xm2 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* R: about 83 kohm of res_high_po w=1 (w=1 for lower width sensitivity), 4 segments in series;
* l = 4 x 64 is set by a tt 27 C run to give 1.00 uA in a unit PMOS at vbp into 0.5 V
xr1 ns r1 vss sky130_fd_pr__res_high_po w=1 l=64
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=64
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=64
xr4 r3 vss vss sky130_fd_pr__res_high_po w=1 l=64

* ---- enable -----------------------------------------------------------------------------------------
* xpen: pulls vbp to vdd when en is low; L=0.5 for low leakage into the running core (off, gate = vdd)
xpen vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* xnen: pulls vbn to vss when en is low (gate enb)
xnen vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- start-up ---------------------------------------------------------------------------------------
* xmpu1..3: pull-up of st, gate vbn; minimum width and L = 3 x 16 (model bins end at L = 20) so that
* its near-threshold current once running is nA while it still charges the st gate in microseconds
* from the zero-current state
xmpu1 pu1 vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmpu2 pu2 vbn pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmpu3 st vbn pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* xmk: discharges st once vbn is up: about 0.2 uA available at vbn = 0.74 V against xmpu's nA, and
* pA at the zero-state vbn (0.35..0.45 V), so the trip point lies between the two states
xmk st vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* xms: the start device, pulls vbp down (and so xm3 feeds vbn); w/l = 1/1 gives a kick of some uA
* (peak unit current 4..10 uA for a few us in the start-up runs), then st falls and it is off
xms vbp st sd vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* xmse: blocks the start path while en is low (st is then precharged to vdd)
xmse sd en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- vcm / vclamp string: 36 equal segments of res_high_po w=0.35 -------------------------------------
* xpstr: supply switch of the string, on with en high (gate enb); Ron of some kohm against 1.8 Mohm
xpstr stop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* segments k = 1..36 from vss; vcm at the top of segment 15, vclamp at the top of segment 23;
* about 50 kohm each so the string takes about 1 uA at tt
xs1  vss    s1     vss sky130_fd_pr__res_high_po w=0.35 l=50
xs2  s1     s2     vss sky130_fd_pr__res_high_po w=0.35 l=50
xs3  s2     s3     vss sky130_fd_pr__res_high_po w=0.35 l=50
xs4  s3     s4     vss sky130_fd_pr__res_high_po w=0.35 l=50
xs5  s4     s5     vss sky130_fd_pr__res_high_po w=0.35 l=50
xs6  s5     s6     vss sky130_fd_pr__res_high_po w=0.35 l=50
xs7  s6     s7     vss sky130_fd_pr__res_high_po w=0.35 l=50
xs8  s7     s8     vss sky130_fd_pr__res_high_po w=0.35 l=50
xs9  s8     s9     vss sky130_fd_pr__res_high_po w=0.35 l=50
xs10 s9     s10    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs11 s10    s11    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs12 s11    s12    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs13 s12    s13    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs14 s13    s14    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs15 s14    vcm    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs16 vcm    s16    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs17 s16    s17    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs18 s17    s18    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs19 s18    s19    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs20 s19    s20    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs21 s20    s21    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs22 s21    s22    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs23 s22    vclamp vss sky130_fd_pr__res_high_po w=0.35 l=50
xs24 vclamp s24    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs25 s24    s25    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs26 s25    s26    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs27 s26    s27    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs28 s27    s28    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs29 s28    s29    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs30 s29    s30    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs31 s30    s31    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs32 s31    s32    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs33 s32    s33    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs34 s33    s34    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs35 s34    s35    vss sky130_fd_pr__res_high_po w=0.35 l=50
xs36 s35    stop   vss sky130_fd_pr__res_high_po w=0.35 l=50

.ends lfp_bias
