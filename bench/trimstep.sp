* trimstep: the trim's settling time (design review, second round: a trim change is not settled for
* seconds). Three channels, input shorted through the 10 kOhm sources, chopping from t = 0, all
* three with EN low from ten0 to ten1 (lfp_ctrl starts from its reset; its short restore window
* ends at 1.25 ms):
*   s:   code 0 at the operating point; at tcode (chopping runs) the code steps to +31 (full
*        scale), as the trim procedure steps it: lfp_ctrl sees the change at the next PHI1 rise
*        (1.0 ms) and closes the restore path in the PHI2 phases of the next twelve chop periods,
*        until 4.0 ms; the procedure then captures, with no EN toggle
*   r31: code +31 at the operating point: the settled value of code +31
*   r0:  code 0 at the operating point: the settled value of code 0
* The signed ripple of each (lfp.trim.signed_ripple, which refuses an output still moving) over the
* two whole chop periods from tcap (just before the PHI1 rise at 4.0 ms) to tend, which is
* tend - tcode = 3.7 ms after the change; the figure is |r(s) - r(r31)| over the step
* |r(r31) - r(r0)|, in % (lfp.post trimstep, which also checks that the path was still closed
* after the short window, so the long one followed the change).
.include ../cir/lfp_channel.spice
.param vid=0 fin=100 tcode=0.8m ten0=20u ten1=30u tcap=3.99m tend=4.5m
.include inc/clocks_chop.sp
vdd vdd 0 {vdd}
vcmi incm 0 0.9
* electrodes shorted, 10 kOhm per leg, one pair per channel
rsp_s incm inp_s 10k
rsn_s incm inn_s 10k
rsp_a incm inp_a 10k
rsn_a incm inn_a 10k
rsp_b incm inp_b 10k
rsn_b incm inn_b 10k
* clocks: each channel through its own 1 kOhm from the bench phases
rp1a phi1_s phi1_a 1k
rp2a phi2_s phi2_a 1k
rp1b phi1_s phi1_b 1k
rp2b phi2_s phi2_b 1k
* EN: the same toggle for the three channels (a defined logic state to start from), 1 kOhm each
.include inc/en_toggle.sp
ren_s en_s en_s1 1k
ren_a en_s en_a 1k
ren_b en_s en_b 1k
* trim pins of s: 0 -> +31 at tcode (TRIM[4:0] high, sign low); r31 fixed at +31; r0 at 0
vts ts_s 0 pwl(0 0 {tcode} 0 {tcode+10n} {vdd})
rts0 ts_s ts0 1k
rts1 ts_s ts1 1k
rts2 ts_s ts2 1k
rts3 ts_s ts3 1k
rts4 ts_s ts4 1k
vhi hi_s 0 {vdd}
rta0 hi_s ta0 1k
rta1 hi_s ta1 1k
rta2 hi_s ta2 1k
rta3 hi_s ta3 1k
rta4 hi_s ta4 1k
xs vdd 0 inp_s inn_s outp_s outn_s phi1 phi2 en_s1 ts0 ts1 ts2 ts3 ts4 0 lfp_channel
xa vdd 0 inp_a inn_a outp_a outn_a phi1_a phi2_a en_a ta0 ta1 ta2 ta3 ta4 0 lfp_channel
xb vdd 0 inp_b inn_b outp_b outn_b phi1_b phi2_b en_b 0 0 0 0 0 0 lfp_channel
* next stage: 10 pF on each output
cls_p outp_s 0 10p
cls_n outn_s 0 10p
cla_p outp_a 0 10p
cla_n outn_a 0 10p
clb_p outp_b 0 10p
clb_n outn_b 0 10p
* The operating point: without a hint ngspice's gmin and source stepping take minutes at ss 0 C
* (three channels); near the common mode the CMFB sets (about 0.43*vdd) it converges directly.
.nodeset v(xs.xch.gp)={0.43*vdd} v(xs.xch.gn)={0.43*vdd} v(xs.op)={0.43*vdd} v(xs.on)={0.43*vdd}
.nodeset v(xa.xch.gp)={0.43*vdd} v(xa.xch.gn)={0.43*vdd} v(xa.op)={0.43*vdd} v(xa.on)={0.43*vdd}
.nodeset v(xb.xch.gp)={0.43*vdd} v(xb.xch.gn)={0.43*vdd} v(xb.op)={0.43*vdd} v(xb.on)={0.43*vdd}
* Max step 5 us: between chop edges the output is smooth, and ngspice's own step control takes
* the edges; a capture at tt (code 0, sample 1) gave the same signed ripple (-613.35 uV) and
* peak-to-peak (1.245 mV) with max steps of 0.5, 2 and 5 us, in 83 s at 5 us against 155 s at
* 0.5 us (notes/runtime.md).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(xs.xch.ch1) v(xs.xch.ch2) v(xs.xch.en) v(xs.xch.rst)
save v(outp_s) v(outn_s) v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(phi1) v(xs.xch.rst)
tran 0.2u 4.5m 0 5u
linearize v(outp_s) v(outn_s) v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(phi1) v(xs.xch.rst)
wrdata tran.txt v(outp_s) v(outn_s) v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(phi1) v(xs.xch.rst)
.endc
.end
