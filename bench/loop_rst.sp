* loop_rst: the channel's differential and common-mode loop gain with the restore path held closed
* (lfp_restore's rst at vdd), as it is during PHI2 of the restore window after EN rises (design
* review, second round: the restore path is a lag network with Cfb; its zero must lie well under
* the loop crossover). Static crossed phase (ch2 high), the phase in which the path closes. The
* channel's analog blocks with the chopper drives, enable, trim code 0 and rst as static levels
* through 1 kOhm: lfp_ctrl is not part of this bench, since it opens the path at every static
* operating point. Tian's probe between the OTA output (op/on) and the core's sense input
* (opx/onx), driven differentially, then in common (lfp.post loop_rst).
.include ../cir/lfp_channel.spice
.param vid=0 fin=100
.include inc/source.sp
vdd vdd 0 {vdd}
* static crossed phase, enable, restore closed; each level through 1 kOhm
vhi hi 0 {vdd}
rch2 hi ch2 1k
rch1b hi ch1b 1k
ren hi en 1k
rsg hi sgnb 1k
rch1 0 ch1 1k
rch2b 0 ch2b 1k
renb 0 enb 1k
rrst hi rst 1k
* trim code 0: t0..t4 and sgn tied low
rtr 0 t0 1k
* the channel's analog blocks and estimated wiring (cir/lfp_channel.spice), trim code 0; the
* pseudo-resistors and the restore path hang on the probe's load side (opx/onx), so that every
* feedback path runs through the probe
xana vdd 0 inp inn outp outn op on opx onx gp gn ch1 ch1b ch2 ch2b en enb t0 t0 t0 t0 t0 t0 sgnb
+ rst det lfp_chan_analog
.include inc/loads.sp
vpp opx op dc 0 ac 0
vpn onx on dc 0 ac 0
ipp 0 op dc 0 ac 0
ipn 0 on dc 0 ac 0
* The operating point: without a hint ngspice's gmin and source stepping fail at ss 0 C and its
* transient fallback stops on an unsettled state (gp, gn near 1.2 V, 0.3 V above op, on); near the
* common mode the CMFB sets (about 0.43*vdd) source stepping converges. lfp.post loop_rst checks that
* the restore path holds gn at op and gp at on.
.nodeset v(gp)={0.43*vdd} v(gn)={0.43*vdd} v(op)={0.43*vdd} v(on)={0.43*vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(ch1) v(ch2) v(en) v(rst) v(op) v(on) v(gp) v(gn)
* differential: voltage injection, then current injection
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = 0.5
alter @vpn[acphase] = 180
ac dec 20 1 1g
wrdata dm_v.txt v(op) v(on) v(opx) v(onx)
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0.5
alter @ipn[acmag] = 0.5
alter @ipn[acphase] = 180
ac dec 20 1 1g
wrdata dm_i.txt i(vpp) i(vpn)
* common mode
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = 0.5
alter @vpn[acphase] = 0
ac dec 20 1 1g
wrdata cm_v.txt v(op) v(on) v(opx) v(onx)
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0.5
alter @ipn[acmag] = 0.5
alter @ipn[acphase] = 0
ac dec 20 1 1g
wrdata cm_i.txt i(vpp) i(vpn)
.endc
.end
