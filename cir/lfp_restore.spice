* lfp_restore: the restore path of the OTA inputs' DC and its detector (hesper-lfp, SKY130, 1.8 V).
*
* The pseudo-resistors (lfp_pseudor) alone hold the OTA inputs' DC: 1e11..1e15 ohm near 0 V, so a
* trim code change, the start of chopping, the electrode common mode arriving late or a power-down
* that let them discharge the inputs shows at the output for tau_p = Rp*Cfb, seconds. This block
* closes a second DC path beside each pseudo-resistor, op -> gn and on -> gp, while rst is high
* (lfp_ctrl: PHI2 phases of the first chop periods after run rises, of the long window after a
* trim code change, and whenever det is high).
*
* Restore switch, per side: a PMOS pair (two pfet_01v8 w=1.68 l=0.5 in series, n-well on their
* middle node sp/sn) and beside it one nfet_01v8 w=0.42 l=1 (p-well on op/on, in deep n-well).
* Each gate sits at the diode voltage of its own replica while rst is high, so near 0 V across
* each conducts like its replica (R = k*Ut/Ir, k about 1.5), and far more in one direction: the
* PMOS pair when the input sits above its output (the input side is then its source, with its gate
* fixed below), the NMOS when the input sits below (the input side is then its source, with its
* gate fixed above). The PMOS pair alone passes only about its replica's current, 0.4 to 2.6 nA,
* into an input below its output, so it could not lift inputs that a long power-down (enb holds
* op/on at vss, and the pseudo-resistors let gp/gn follow) or a cold start had left near vss
* (notes/failures.md). The NMOS lifts an input 0.1 V above vss with 14 to 16 uA, one 200 mV below
* its output with 98 to 177 nA and one 100 mV below with 10 nA, so the window after EN brings the
* inputs from anywhere between vss and the outputs' common mode (a scratch deck of this block with
* lfp_bias, op/on at vcm, rst high, tt, ss, ff, 2026-12-26). Both together, near 0 V across:
* R = 17.4 Mohm at tt, 35.3 at ss 0 C, 11.6 at ff 70 C (the same deck: the slope over vcm +- 10 mV,
* gp at vcm). The lag zero with Cfb, 1/(2 pi R Cfb), is at 45..137 kHz, under the loop crossover
* (151..262 kHz; bench loop_rst, rows pm_restore and cm_pm_restore); the differential settles in
* R*Cfb, a few us, the common mode in R*(Cin + Cp), 0.23 ms at tt and 0.46 ms at ss.
*
* Wells: no device that touches gn or gp has its well on a supply, so no junction from an input is
* reverse-biased by the input's whole voltage: ngspice puts gmin across each junction, and an NMOS
* with its p-well at vss, an n+ drain on gn 0.75 V above it, pulled the operating point's gp/gn to
* about half the outputs' (1e12 ohm against the pseudo-resistor's 1e14; notes/failures.md). The
* PMOS pair's n-wells sit on sp/sn: when EN low pulls op/on to 0 V its p+ on op is reverse-biased
* and its p+ on the input sits near sp (a PMOS well on op discharged gn by 60 mV in each
* power-down). The NMOS's p-well sits on op (on), as its replica's: open, its n+ on the input is
* at about 0 V against it; in power-down it is reverse-biased; forward only when the input is far
* below the output, where it adds to the lift. A p-well on sp (tried) took the gate's swing at
* each release into floating sp, whose junction with the input's p+ then conducted: the output's
* signed ripple moved by 0.05 mV over the chop period after a long window. The deep n-well's and
* the n-wells' junctions to the substrate are not in this netlist (fA, on nodes that are not
* ports), as in lfp_pseudor.
*
* PMOS replica: 20 stacks like its switch (10 with their source on op, 10 on on, so vgr follows
* the outputs' common mode, where the switches' sources sit), diode-connected at vgr, fed by the
* sink xk1..xk4: four nfet_01v8 w=0.42 l=10 in series at vbn (L = 40 as eight l=5 gave, within
* 5 % of their current, in four devices: each device costs every channel transient), 30 nA at tt,
* 55 nA at ff 70 C and 8.8 nA at ss 0 C, where vgr sits only 25 mV above vss (the replica's vsg
* near the regular-Vt PMOS threshold at 0 C) and the sink runs in triode, short of its current;
* w=1.68 keeps vgr off vss (93 mV at tt, 0.22 V at ff 70 C). Two l=20 devices left the operating
* point at ss unconverged. In power-down (vbn at vss) the sink is off and rst is low, so rg sits
* at vdd.
* NMOS replica: 2 x 40 devices like its switch, p-well on its source (op, on), diode-connected at
* vgq, fed by the source xj1, xj2: two pfet_01v8 w=0.42 l=20 in series at vbp (L = 40; 20.2 um is
* the longest device the kit models), 40 nA at tt, 37 nA at ss 0 C, 48 nA at ff 70 C, about 0.5 nA
* a device: the NMOS keeps its current at ss, where the PMOS pair's sink is short, so R at ss comes
* within about a factor of two of tt's. 80 devices set that current a device from the shortest
* source; with 20 at about 2 nA each (an earlier cut, its p-wells at vss) the path's R fell to
* 10 Mohm at tt and 7.6 at ff and the margin with the path closed to 57 deg at ff (bench loop_rst,
* 2026-12-26). vgq sits 0.27 to 0.41 V above the outputs' common mode (1.06 to 1.12 V), 0.59 V or
* more under vdd, so the source has room at every corner. w=0.42: at w=1.68 the open path leaked
* 66-80 fA at ff 70 C with 10 mV across (make restore-off: 1.4e11 ohm), at w=0.42 35-40 fA
* (2.7e11 ohm, beside the pseudo-resistor's 1e12).
* Each replica draws its current from the outputs (tens of nA against microamps in the OTA's
* second stage).
*
* Gate muxes: xgp (pfet, gate rst) holds rg at vdd while rst is low and xgn (nfet) passes vgr to
* rg while it is high; rg is rst's complement for the NMOS gate's mux: xqd (nfet, gate rg, l=1 so
* that rg's 0.22 V at ff 70 C leaves it off) holds rq at vss while rst is low and xqg (pfet, gate
* rg) passes vgq to rq while it is high. Open, each switch sees 0.7 V or more against it: deep
* off (bench restore_off: off resistance at ff 70 C).
*
* Charge at release: rg swings from vgr to vdd and rq from vgq to vss; each gate's overlap takes
* about 0.8 fC (PMOS pair, rg up by about 1.7 V) and about 0.1 fC of the other sign (NMOS,
* w=0.42, rq down by about 1.1 V) to each input, alike on both sides (the trim procedure captures
* after the release).
*
* Detector: a small replica of the OTA's input stage and clamp. xdp/xdn (pfet_01v8_lvt, gates on
* gp/gn, at the OTA pair's current density: 1 uA in w=8 against 12 uA in w=200) share the tail tr
* fed by two unit PMOS at vbp (2 uA); the replica clamp xdc (gate vclamp, like the OTA's clamps)
* takes that current into det when the inputs rise and cut the pair off. xds, one NMOS unit at vbn
* (1 uA), holds det low otherwise: det goes high when the replica clamp carries over half the
* replica tail. Replica gates add about 40 fF to each OTA input (Cp is about 3 pF). xdoff holds det
* low in power-down (the bias is off then and det would float into lfp_ctrl's DET input). Inputs
* too low need no detector: the NMOS lifts them in the window that follows EN.
* Junction areas: single finger per instance, ad = as = 0.29*w, pd = ps = 2*(w + 0.29).

.subckt lfp_restore vdd vss gp gn op on vbp vbn vclamp rst det enb

* ---- PMOS restore switches: gate rg -------------------------------------------------------------
xsp1 op rg sp sp sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xsp2 sp rg gn sp sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xsn1 on rg sn sn sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xsn2 sn rg gp sn sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173

* ---- PMOS replica: 2 x 10 stacks like the switches, diode-connected at vgr (m=10: meant to average)
xrp1 op vgr rmp rmp sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 m=10 mult=10 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xrp2 rmp vgr vgr rmp sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 m=10 mult=10 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xrn1 on vgr rmn rmn sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 m=10 mult=10 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
xrn2 rmn vgr vgr rmn sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 m=10 mult=10 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
* sink: four w=0.42 l=10 in series at vbn (L = 40)
xk1 vgr vbn k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xk2 k1 vbn k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xk3 k2 vbn k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xk4 k3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- gate mux: rg = vdd (rst low) or vgr (rst high) -----------------------------------------------
* minimum size: rg carries only the switch gates and the mux of rq (about 40 fF) and no DC
* current, so a w=0.42 l=0.15 device slews it in nanoseconds against a 125 us phase (the same
* for rq below)
xgp rg rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xgn rg rst vgr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- NMOS restore switches: gate rq; p-well on op (on), in deep n-well ------------------------
* l=1: the PMOS pair's length (two l=0.5), so both conduct alike near 0 V across; w=0.42: its off
* leakage at ff 70 C (w=1.68 leaked twice as much) while it still lifts 14-16 uA at 0.1 V
xqp op rq gn op sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xqn on rq gp on sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* ---- NMOS replica: 2 x 40 like the switches, diode-connected at vgq; p-wells on op/on (m=40) ----
* the switch's own device, so the switch conducts like one replica device; 40 a side share the
* source's 40 nA at about 0.5 nA each, which sets R near 0 V across (header)
xrq1 vgq vgq op op sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=40 mult=40 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xrq2 vgq vgq on on sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=40 mult=40 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* source: two w=0.42 l=20 in series at vbp (L = 40: about 40 nA against the unit's 1 uA at w=2 l=4;
* 20.2 um is the longest device the kit models)
xj1 vdd vbp j1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xj2 j1 vbp vgq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* ---- gate mux: rq = vss (rst low) or vgq (rst high), driven by rg, rst's complement ---------
* xqg minimum size as xgp; xqd l=1 so that rg's 0.22 V at ff 70 C, while rst is high, leaves it off
xqg rq rg vgq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xqd rq rg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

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
