* lfp_restore: the restore path of the OTA inputs' DC and its detector (hesper-lfp, SKY130, 1.8 V).
*
* The pseudo-resistors (lfp_pseudor) alone hold the OTA inputs' DC: 1e11..1e15 ohm near 0 V, so a
* trim code change, the start of chopping or the electrode common mode arriving late shows at the
* output with the capacitive noise gain (about 110) for tau_p = Rp*Cfb, seconds. This block closes
* a second DC path beside each pseudo-resistor, op -> gn and on -> gp, while rst is high (lfp_ctrl:
* PHI2 phases of the first chop periods after run rises, and whenever det is high).
*
* Restore switch, per side: two pfet_01v8 w=1.68 l=0.5 in series, both in one n-well tied to their
* middle node (sp, sn), as the pseudo-resistor's wells are: no well junction from gn to a supply,
* and none that conducts when EN low pulls op to 0 V (a first cut with the well on op discharged
* gn by 60 mV through the gn-side p+ in each power-down: notes/failures.md). Their gate rg is a
* replica bias while rst is high and vdd while it is low.
*
* Why a replica bias (notes/failures.md, trim settling): a first cut drove the gate to 0 V. In
* weak inversion its resistance then spread from 28 Mohm (ff 70 C) to 0.7 Gohm (ss 0 C), and the
* slow corners could not settle the inputs' common mode: a code change moves the outputs' common
* mode (the DAC's current is half common mode, about 1.2 mV a code through the CMFB), the inputs'
* common mode follows only through R*(Cin + Cp), and the two switches, whose gate-source voltages
* differ by the OTA's offset, turn that common-mode current into a differential error that stays
* at release. With the gate at vgr, the diode voltage of a replica carrying a set current per
* stack, each switch conducts like the replica: near 0 V across, R = k*Ut/Ir with k about 1.5 (two
* devices in series). With the sink below, R is 23..29 Mohm at tt, 69..88 Mohm at ss 0 C and
* 14..18 Mohm at ff 70 C (gn and gp sides, 10 mV across; a scratch copy of bench restore_off with
* rst high, 2026-12-25); with the sink at l=10 it was 38..48, 92..118 and 27..33 Mohm. The ss corner
* stays the slowest because vgr sits only 26 mV above vss there (the replica's vsg near the
* regular-Vt PMOS threshold at 0 C): the sink runs in triode, short of its current. Its lag zero
* with Cfb, 1/(2 pi R Cfb), is at about 20..110 kHz, under the loop crossover (150..250 kHz)
* (bench loop_rst: pm 76.4 / 92.1 / 71.1 deg at tt / ss / ff, 2026-12-25); the differential settles
* in R*Cfb, a few us, the common mode in R*(Cin + Cp), 0.3 ms of closed time at tt, about 1 ms at ss.
*
* Replica: 20 stacks like the switch (10 with their source on op, 10 on on, so vgr follows the
* outputs' common mode, where the switches' sources sit), diode-connected at vgr, fed by the sink
* xk1..xk8: eight nfet_01v8 w=0.42 l=5 in series at vbn (L = 40; l=10, half the current, until
* 2026-12-25: the trim's settling at ss, notes/failures.md; eight devices kept so that the
* mismatch draws of every later device stay the same), so about 2 nA a stack at tt. w=1.68 (four
* times the first cut's w=0.42 l=1 per stack) keeps vgr off vss: 26 mV at ss 0 C, 95 mV at tt,
* 0.22 V at ff 70 C (the same scratch runs). The replica draws about 20 nA from each output,
* against microamps in the OTA's second stage. In power-down (vbn at vss) the sink is off and rst
* is low, so rg sits at vdd.
*
* Gate mux: xgp (pfet, gate rst) holds rg at vdd while rst is low: vsg of the switches is then
* -1 V or less, deep off (bench restore_off: off resistance at ff 70 C). xgn (nfet, gate rst)
* passes vgr to rg while rst is high.
*
* Charge at release: rg swings from vgr to vdd; each switch's gate overlap (about 0.5 fF) takes
* about 0.8 fC to each input, alike on both sides (the trim procedure captures after the release).
*
* Detector: a small replica of the OTA's input stage and clamp. xdp/xdn (pfet_01v8_lvt, gates on
* gp/gn, at the OTA pair's current density: 1 uA in w=8 against 12 uA in w=200) share the tail tr
* fed by two unit PMOS at vbp (2 uA); the replica clamp xdc (gate vclamp, like the OTA's clamps)
* takes that current into det when the inputs rise and cut the pair off. xds, one NMOS unit at vbn
* (1 uA), holds det low otherwise: det goes high when the replica clamp carries over half the
* replica tail. Replica gates add about 40 fF to each OTA input (Cp is about 3 pF). xdoff holds det
* low in power-down (the bias is off then and det would float into lfp_ctrl's DET input).
* Junction areas: single finger per instance, ad = as = 0.29*w, pd = ps = 2*(w + 0.29).

.subckt lfp_restore vdd vss gp gn op on vbp vbn vclamp rst det enb

* ---- restore switches: gate rg ----------------------------------------------------------------
xsp1 op rg sp sp sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xsp2 sp rg gn sp sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xsn1 on rg sn sn sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xsn2 sn rg gp sn sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173

* ---- replica: 2 x 10 stacks like the switches, diode-connected at vgr (m=10: meant to average) ---
xrp1 op vgr rmp rmp sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 m=10 mult=10 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xrp2 rmp vgr vgr rmp sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 m=10 mult=10 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xrn1 on vgr rmn rmn sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 m=10 mult=10 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xrn2 rmn vgr vgr rmn sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 m=10 mult=10 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
* sink: eight w=0.42 l=5 in series at vbn (l=10 until 2026-12-25: half the current)
xk1 vgr vbn k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xk2 k1 vbn k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xk3 k2 vbn k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xk4 k3 vbn k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xk5 k4 vbn k5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xk6 k5 vbn k6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xk7 k6 vbn k7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xk8 k7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- gate mux: rg = vdd (rst low) or vgr (rst high) -----------------------------------------------
* minimum size: rg carries only the four switch gates (4 x 0.84 um2, about 30 fF) and no DC current, so a
* w=0.42 l=0.15 device slews it in nanoseconds against a 125 us phase
xgp rg rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xgn rg rst vgr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- detector -----------------------------------------------------------------------------------
* replica tail: two unit PMOS (w=2 l=4) at vbp = 2 uA
xdt tr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* replica pair: w=8 l=1 at 1 uA each (the OTA pair's current density), drains to vss
xdp vss gp tr tr sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xdn vss gn tr tr sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
* replica clamp: w=4 l=0.5, gate vclamp, into det
xdc det vclamp tr tr sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* sink: one NMOS unit at vbn, 1 uA
xds det vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* power-down: det held low (gate enb)
xdoff det enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

.ends lfp_restore
