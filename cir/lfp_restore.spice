* lfp_restore: the restore path of the OTA inputs' DC and its detector (hesper-lfp, SKY130, 1.8 V).
*
* The pseudo-resistors (lfp_pseudor) alone hold the OTA inputs' DC: 1e11..1e15 ohm near 0 V, so a
* trim code change, the start of chopping or the electrode common mode arriving late shows at the
* output with the capacitive noise gain (about 110) for tau_p = Rp*Cfb, seconds. This block closes
* a second DC path beside each pseudo-resistor, op -> gn and on -> gp, while rstb is low (lfp_ctrl:
* PHI2 phases of the first chop periods after run rises, and whenever det is high).
*
* Restore switch, per side: two pfet_01v8 w=0.42 l=10 in series (one l=20 device has no valid ss
* model bin at w=0.42), gate rstb, both in one n-well tied to their middle node (sp, sn), as the
* pseudo-resistor's wells are: no well junction from gn to a supply, and none that conducts when
* EN low pulls op to 0 V (a first cut with the well on op discharged gn by 60 mV through the
* gn-side p+ in each power-down: notes/failures.md). With rstb at 0 V and op near vcm the devices sit in weak inversion: a scratch run
* (10 mV across, gmin 1e-15) gives about 28 Mohm at ff 70 C 1.89 V, 150 Mohm at tt, 0.7 Gohm at
* ss 0 C 1.71 V. The path is a lag network with Cfb: its zero 1/(2 pi R Cfb) is at most 57 kHz
* (ff 70 C), under the loop crossover (150..250 kHz) by 3x or more, so the loop stays stable
* with it closed (bench loop_rst). The differential DC settles in about R*Cfb = 3..70 us. With gn
* far above op (the late common mode: gn near 1.6 V, op near 0.8 V) the gn side becomes the
* source, vsg reaches 1.6 V and the path conducts strongly: it pulls the inputs back in
* microseconds. Off (rstb = vdd): vsg = -1 V, deep off. Charge at release: weak inversion holds
* little channel charge; what is left is the gate overlap (about 0.1 fF x 1.8 V) and lands alike
* on both sides.
*
* Detector: a small replica of the OTA's input stage and clamp. xdp/xdn (pfet_01v8_lvt, gates on
* gp/gn, at the OTA pair's current density: 1 uA in w=8 against 12 uA in w=200) share the tail tr
* fed by two unit PMOS at vbp (2 uA); the replica clamp xdc (gate vclamp, like the OTA's clamps)
* takes that current into det when the inputs rise and cut the pair off. xds, one NMOS unit at vbn
* (1 uA), holds det low otherwise: det goes high when the replica clamp carries over half the
* replica tail. Replica gates add about 40 fF to each OTA input (Cp is about 3 pF). xdoff holds det
* low in power-down (the bias is off then and det would float into lfp_ctrl's DET input).
* Junction areas: single finger per instance, ad = as = 0.29*w, pd = ps = 2*(w + 0.29).

.subckt lfp_restore vdd vss gp gn op on vbp vbn vclamp rstb det enb

* ---- restore switches ---------------------------------------------------------------------------
xsp1 op rstb sp sp sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xsp2 sp rstb gn sp sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xsn1 on rstb sn sn sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xsn2 sn rstb gp sn sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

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
