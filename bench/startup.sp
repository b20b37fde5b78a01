* startup: bias start-up of the whole channel (static straight phase), four copies in one run:
*   a: VDD ramps 0 -> VDD in 10 us from 10 us, EN tied to VDD
*   b: VDD ramps in 1 ms from 10 us, EN tied to VDD
*   c: VDD steady, EN rises at 50 us
*   d: VDD steady, EN high: its operating point gives the reference current at this corner
* Each copy's supply current is set by the bias (every block mirrors it). From VDD at 95% (a, b)
* or EN at VDD/2 (c) until the current stays within 5% of the reference; lfp.post startup fails
* a copy that ends below 90% of the reference, so a dead bias never reads as started.
.include ../cir/lfp_channel.spice
.param ten=50u toff=1
vcmi incm 0 0.9
* each copy its own electrode pair (10 kOhm a leg to the common mode): copies that shared one
* pair coupled through it, copy b's slow supply ramp pulling the others' inputs through its
* input chopper's junctions (copy a's current at ss moved 52-77 uA around 0.6-1 ms)
rspa incm inpa 10k
rsna incm inna 10k
rspb incm inpb 10k
rsnb incm innb 10k
rspc incm inpc 10k
rsnc incm innc 10k
rspd incm inpd 10k
rsnd incm innd 10k
vdda vdda 0 pwl(0 0 10u 0 20u {vdd})
vddb vddb 0 pwl(0 0 10u 0 1010u {vdd})
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vphi2 phi2 0 0
.include inc/en_pulse.sp
ren en_s enc 1k
rena vdda ena 1k
renb vddb enb 1k
rend vddd end 1k
rpha vdda pha 1k
rphb vddb phb 1k
rphc vddc phc 1k
rphd vddd phd 1k
xa vdda 0 inpa inna oap oan pha phi2 ena 0 0 0 0 0 0 lfp_channel
xb vddb 0 inpb innb obp obn phb phi2 enb 0 0 0 0 0 0 lfp_channel
xc vddc 0 inpc innc ocp ocn phc phi2 enc 0 0 0 0 0 0 lfp_channel
xd vddd 0 inpd innd odp odn phd phi2 end 0 0 0 0 0 0 lfp_channel
coap oap 0 10p
coan oan 0 10p
cobp obp 0 10p
cobn obn 0 10p
cocp ocp 0 10p
cocn ocn 0 10p
codp odp 0 10p
codn odn 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt i(vddd) v(xd.xch.ch1) v(xd.xch.ch2) v(xd.xch.en) v(xd.xch.rst)
save v(vdda) v(vddb) v(enc) i(vdda) i(vddb) i(vddc)
tran 0.5u 1.3m 0 2u
wrdata tran.txt v(vdda) v(vddb) v(enc) i(vdda) i(vddb) i(vddc)
.endc
.end
