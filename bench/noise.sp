* noise: input-referred noise 1-300 Hz, an estimate from .noise (ngspice has no periodic noise
* analysis): the static straight-phase loop's output density at k*fc (k odd <= 15) folded with
* 8/(pi^2 k^2) plus the tail, referred by the chopped gain Gch = sum 8/(pi^2 k^2) Re H(k fc) of an
* .ac of the same run, integrated over 299 Hz (lfp.post noise). Includes the 10 kOhm sources,
* the input chopper's switches and the OTA. Default solver (KLU breaks .noise).
.include ../cir/lfp_channel.spice
.param vid=0 fin=100 tchop=250u
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 trim5=0
.include inc/source.sp
.include inc/clocks_static.sp
.include inc/pins.sp
.include inc/loads.sp
vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn phi1 phi2 en trim0 trim1 trim2 trim3 trim4 trim5 lfp_channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(xdut.xch.ch1) v(xdut.xch.ch2) v(xdut.xch.en) v(xdut.xch.rst)
noise v(outp,outn) vsp dec 40 100 200k
setplot noise1
wrdata noise.txt onoise_spectrum
ac dec 40 100 200k
wrdata ac.txt v(outp) v(outn)
.endc
.end
