* channel: the whole channel from a cold start, as a user powers it with the electrodes in place.
* The electrode common mode (0.9 V) and the input (2 mV peak, 300 Hz, differential, 10 kOhm per
* leg) are there before the supply: the operating point at t = 0 has VDD at 0 V and Cin holding
* what the unpowered choppers let through. VDD then ramps in tramp = 1 ms; the chop clocks come
* from the same rail (they follow VDD, chopping from PHI1's first fall); EN rises at ten = 1.1 ms.
* Gain over the last 300 Hz period before tend (3.33 ms from 1.57 ms after EN, 13.3 chop periods:
* the untrimmed chop ripple, a few mV at most, leaks into the tone's bin by under 5% of its size,
* some 1e-4 of the 200 mV tone), supply current over the last four chop periods, and the time
* from EN until the output follows the input (lfp.post channel), all up to tend = 6 ms. Then EN
* falls at toff, in the middle of a PHI2 phase: ch2 must fall and ch1 rise only after PHI2 has
* fallen; over the whole run ch1 and ch2 are never high together (lfp_ctrl keeps the phases' gap
* at transistor level). Rows function_tt, function, supply_current and cold_start_gain read this
* run: the cold start is what row cold_start_gain holds.
.include ../cir/lfp_channel.spice
.include inc/logic_kit.sp
.param vid=2m fin=300 tramp=1m ten=1.1m tend=6m toff=6.18m
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 trim5=0
vcmi incm 0 0.9
.include inc/electrode.sp
vdd vdd 0 pwl(0 0 {tramp} {vdd})
* the kit view's chop clocks (their phi1/phi2 loaded by nothing else), scaled by the rising supply,
* through 1 kOhm to the channel's pins phi1c/phi2c
.include inc/clocks_chop_kit.sp
bphi1 phi1_r 0 v=v(phi1)*v(vdd)/{vdd}
bphi2 phi2_r 0 v=v(phi2)*v(vdd)/{vdd}
rphi1c phi1_r phi1c 1k
rphi2c phi2_r phi2c 1k
* EN rises after the supply has settled, so its source needs no scaling
.include inc/en_pulse_kit.sp
ren en_s en 1k
vt trim_s 0 0
rt0 trim_s trim0 1k
rt1 trim_s trim1 1k
rt2 trim_s trim2 1k
rt3 trim_s trim3 1k
rt4 trim_s trim4 1k
rt5 trim_s trim5 1k
.include inc/loads.sp
xdut vdd 0 inp inn outp outn phi1c phi2c en trim0 trim1 trim2 trim3 trim4 trim5 lfp_channel
* Max step 5 us: between chop edges the output is smooth, and ngspice's own step control takes
* the edges; psrr at tt (sample 1) gave the same gain (39.80 dB) and rejection (100.5 / 99.54 dB
* at 100 Hz / 1 kHz) with max steps of 2 and 5 us (notes/runtime.md).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sp) v(sn) v(vdd) v(phi1c) v(phi2c) i(vdd) v(xdut.xch.ch1) v(xdut.xch.ch2) v(xdut.xch.gp) v(xdut.xch.gn) v(xdut.op) v(xdut.on)
tran 1u 6.3m 0 5u
wrdata tran.txt v(outp) v(outn) v(sp) v(sn) v(vdd) v(phi1c) v(phi2c) i(vdd) v(xdut.xch.ch1) v(xdut.xch.ch2) v(xdut.xch.gp) v(xdut.xch.gn) v(xdut.op) v(xdut.on)
.endc
.end
