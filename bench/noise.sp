* noise: input-referred noise 1-300 Hz, an estimate from .noise (ngspice has no periodic noise
* analysis): the static straight-phase loop's output density at k*fc (k odd <= 15) folded with
* 8/(pi^2 k^2) plus the tail, referred by the chopped gain Gch = sum 8/(pi^2 k^2) Re H(k fc) of an
* .ac of the same run, integrated over 299 Hz (lfp.post noise). Includes the 10 kOhm sources,
* the input chopper's switches and the OTA. Default solver (KLU breaks .noise).
* The channel's analog blocks (lfp_chan_analog, op/on one wire with opx/onx, as in lfp_channel), with the
* straight phase (ch1 high), enable, trim code 0 and the restore path open (rst low) as static
* levels through 1 kOhm: at a static point lfp_ctrl only holds those levels, and its kit flops
* (sky130_fd_sc_hd__dfrtp_1) keep ngspice's operating points from converging (below).
* Then a short transient from the same operating point, with the same static levels, whose first
* and last points lfp.post noise compares with the operating points of the .op, the .noise and the
* .ac (the .noise and .ac are only as good as their points).
.include ../cir/lfp_channel.spice
.param vid=0 fin=100 tchop=250u
* the settling transient's length (below; lfp.post noise checks that the run reached it)
.param tsettle=1m
.csparam tsettle={tsettle}
.include inc/source.sp
.include inc/loads.sp
vdd vdd 0 {vdd}
* static straight phase, enable, restore open, trim code 0 (t0..t4 and sgn low); each level
* through 1 kOhm
vhi hi 0 {vdd}
rch1 hi ch1 1k
rch2b hi ch2b 1k
ren hi en 1k
rsg hi sgnb 1k
rch1b 0 ch1b 1k
rch2 0 ch2 1k
renb 0 enb 1k
rrst 0 rst 1k
rtr 0 t0 1k
* the channel's analog blocks and estimated wiring (cir/lfp_channel.spice), trim code 0
xana vdd 0 inp inn outp outn op on op on gp gn ch1 ch1b ch2 ch2b en enb t0 t0 t0 t0 t0 t0 sgnb
+ rst det lfp_chan_analog
* The operating points. On lfp_channel (with lfp_ctrl) the .noise's own operating point came from
* ngspice's transient fallback in four of the six corner runs (tt 70 C, ss 0 C, ff 0 and 70 C), and
* at ss 0 C the .op's too; the fallback stopped with gp, gn near 1.27 V, 0.34 V above op, on, and
* .noise around that point gave 1.33 uVrms, not the running channel's figure. Nodesets did not
* cure it while the logic was in: a noise analysis gives every BSIM4 device with tnoimod = 1
* internal drain and source nodes, and the kit's special_nfet_01v8 (in dfrtp_1) passes
* nrs = nrd = 0, so its series conductance is reset to 1e3 S beside latch nodes held only by off
* devices (about 1e-12 S): gmin and source stepping then fail (one dfrtp_1 cell alone shows it),
* and plain Newton from the nodesets did not converge with the logic in. Here, nodesets at the common mode the CMFB sets (about
* 0.43*vdd) on the OTA's inputs and outputs let plain Newton converge directly for every operating
* point (op, noise, ac, tran) at every corner. keepopinfo keeps the .noise's and the .ac's own
* operating points as plots, written beside the .op's for lfp.post noise.
.nodeset v(gp)={0.43*vdd} v(gn)={0.43*vdd} v(op)={0.43*vdd} v(on)={0.43*vdd}
.option keepopinfo
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(ch1) v(ch2) v(en) v(rst) v(gp) v(gn) v(op) v(on) v(xana.xcore.x1p) v(xana.xcore.x1n)
noise v(outp,outn) vsp dec 40 100 200k
* the plots before the integrated noise: the spectral densities, then the .noise's operating point
setplot previous
wrdata noise.txt onoise_spectrum
setplot previous
wrdata noise_op.txt v(gp) v(gn) v(op) v(on) v(xana.xcore.x1p) v(xana.xcore.x1n)
ac dec 40 100 200k
wrdata ac.txt v(outp) v(outn)
setplot previous
wrdata ac_op.txt v(gp) v(gn) v(op) v(on) v(xana.xcore.x1p) v(xana.xcore.x1n)
* The settling transient, from the operating point (no uic: tran solves the same .op the same way),
* with the same static levels and inputs; tsettle = 1 ms is over 100 times the settling of the
* loop (crossover 150..250 kHz), of the CMFB loop and of the bias, all microseconds. The fast nodes
* (op, on, x1p, x1n) must start and end where each operating point put them (lfp.post noise, within
* 5 mV). gp and gn cannot settle here: the pseudo-resistors (1e11 ohm at ff 70 C to 1e15 ohm at
* ss 0 C near 0 V) charge Cin + Cfb + Cp (about 13 pF) with time constants of seconds to hours, so
* in 1 ms they barely move whatever their state. lfp.post noise holds them instead to their DC
* condition: their only DC paths are the pseudo-resistor and the open restore switch to the
* opposite output, so at a DC solution gp = on and gn = op (also within 5 mV). The
* pseudo-resistors' and the restore switches' middle nodes (m, sp, sn) are as slow and not compared.
tran 5u $&tsettle
wrdata tran.txt v(gp) v(gn) v(op) v(on) v(xana.xcore.x1p) v(xana.xcore.x1n)
.endc
.end
