* model_dc: a block run of the model (bench/model.py): the channel's analog blocks at DC with the
* restore path closed (static crossed phase, rst high, as bench loop_rst holds them), the trim
* code from the parameters trim0..trim5 (lfp.trim.pins). The restore path ties gn to op and gp to
* on, so op - on is the OTA's offset at unity gain, which the output chopper turns into the
* signed ripple: in the straight phase outp - outn = -(op - on), so r = -(op - on).
.include ../cir/lfp_channel.spice
.param vid=0 fin=100
.include inc/source.sp
.include inc/loads.sp
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
rch2 hi ch2 1k
rch1b hi ch1b 1k
ren hi en 1k
rch1 0 ch1 1k
rch2b 0 ch2b 1k
renb 0 enb 1k
rrst hi rst 1k
* the trim pins, each through 1 kOhm
vt0 t0_s 0 {vdd*trim0}
rt0 t0_s t0 1k
vt1 t1_s 0 {vdd*trim1}
rt1 t1_s t1 1k
vt2 t2_s 0 {vdd*trim2}
rt2 t2_s t2 1k
vt3 t3_s 0 {vdd*trim3}
rt3 t3_s t3 1k
vt4 t4_s 0 {vdd*trim4}
rt4 t4_s t4 1k
vt5 sgn_s 0 {vdd*trim5}
rt5 sgn_s sgn 1k
vt5b sgnb_s 0 {vdd*(1-trim5)}
rt5b sgnb_s sgnb 1k
xana vdd 0 inp inn outp outn op on op on gp gn ch1 ch1b ch2 ch2b en enb t0 t1 t2 t3 t4 sgn sgnb
+ rst det lfp_chan_analog
.nodeset v(gp)={0.43*vdd} v(gn)={0.43*vdd} v(op)={0.43*vdd} v(on)={0.43*vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata dc.txt v(op) v(on) v(gp) v(gn) v(rst)
.endc
.end
