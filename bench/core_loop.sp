* core_loop: differential loop gain of the drawn core alone (the extracted lfp_core that signoff
* hands over) in the channel's capacitive feedback, static straight phase: lfp_bias (schematic)
* for its bias, the 10 kOhm sources and the input chopper, Cin 10 pF and Cfb 100 fF as kit MIM,
* the feedback chopper, the pseudo-resistors for the inputs' DC, 10 pF per output. Tian's probe
* between the core's op/on and opx/onx, driven differentially (lfp.post core_loop). The restore
* path and the logic are not part of this bench: the chopper drives are static levels here.
.include ../cir/lfp_core.spice
.include ../cir/lfp_bias.spice
.include ../cir/lfp_chop.spice
.include ../cir/lfp_pseudor.spice
.param vid=0 fin=100
.include inc/source.sp
vdd vdd 0 {vdd}
* static straight phase and enable, each through 1 kOhm
vhi hi 0 {vdd}
rch1 hi ch1 1k
rch2b hi ch2b 1k
ren hi en 1k
rch1b 0 ch1b 1k
rch2 0 ch2 1k
renb 0 enb 1k
rtr 0 t0 1k
rsg hi sgnb 1k
* trim code 0: t1..t4 and sgn tied low with t0
xbias vdd 0 en enb vbp vbn vcm vclamp lfp_bias
xchin inp inn ci_n ci_p ch1 ch1b ch2 ch2b vdd 0 lfp_chop wn=5 wp=15 l=0.15
xcin_n gn ci_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=100 mult=100
xcin_p gp ci_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=100 mult=100
xcfb_n gn fbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=1
xcfb_p gp fbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=1
xchfb outn outp fbn fbp ch1 ch1b ch2 ch2b vdd 0 lfp_chop wn=0.42 wp=1.26 l=0.15
xprn op gn lfp_pseudor
xprp on gp lfp_pseudor
xdut vdd 0 gp gn op on opx onx outp outn ch1 ch1b ch2 ch2b vbp vbn vcm vclamp enb
+ t0 t0 t0 t0 t0 t0 sgnb lfp_core
.include inc/loads.sp
vpp opx op dc 0 ac 0
vpn onx on dc 0 ac 0
ipp 0 op dc 0 ac 0
ipn 0 on dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(ch1) v(ch2) v(en)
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
.endc
.end
