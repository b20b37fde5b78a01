* model_static: a block run of the model (bench/model.py): the channel's analog blocks in the
* static straight phase (lfp_chan_analog, as bench noise holds them: ch1 high, enable, trim code 0,
* restore open, each level through 1 kOhm, the same nodesets), with
*   .ac from the differential input: H(f), whose mid-band value gives Cin/Cfb (lfp.model ratio);
*   .noise at the output: the static density over |H| gives the white level and flicker corner;
*   .ac from the supply (1 V on VDD): the supply-to-differential-output transfer H_sup(f).
.include ../cir/lfp_channel.spice
.param vid=0 fin=100
.include inc/source.sp
.include inc/loads.sp
vdd vdd 0 dc {vdd} ac 0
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
xana vdd 0 inp inn outp outn op on op on gp gn ch1 ch1b ch2 ch2b en enb t0 t0 t0 t0 t0 t0 sgnb
+ rst det lfp_chan_analog
.nodeset v(gp)={0.43*vdd} v(gn)={0.43*vdd} v(op)={0.43*vdd} v(on)={0.43*vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(ch1) v(ch2) v(en) v(rst) v(gp) v(gn) v(op) v(on)
ac dec 20 10 10meg
wrdata ac.txt v(outp) v(outn)
noise v(outp,outn) vsp dec 20 100 200k
setplot previous
wrdata noise.txt onoise_spectrum
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10 10meg
wrdata sup.txt v(outp) v(outn)
.endc
.end
