* gain: differential gain at 100 Hz, 100 uV peak through 10 kOhm per leg, 10 pF per output,
* chopping at 4 kHz, TRIM at code 0, with the channel enabled as a user first enables it: after a
* power-down long enough for the pseudo-resistors to discharge the OTA inputs. EN is low at the
* operating point, which is that power-down's end state (enb holds op/on at vss and the inputs
* have followed them: gp, gn at 0 V), with the electrode common mode (0.9 V) and the input tone
* present. EN rises at ten; the gain is the DFT over the one 100 Hz period from 1.5 ms after EN
* (lfp.post gain). Rows gain and wake_gain read this run: the start from the power-down state
* is what row wake_gain holds.
.include ../cir/lfp_channel.spice
.include inc/logic_cosim.sp
.param vid=100u fin=100
.param ten=20u toff=1
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 trim5=0
.include inc/source.sp
* The standard clocks: with EN at 20 us lfp_ctrl's synchroniser takes PHI1's rises at 250 and
* 500 us, and the restore window after EN ends at 1.25 ms, before the DFT window (1.52 ms).
.include inc/clocks_chop.sp
.include inc/en_pulse.sp
ren en_s en 1k
.include inc/trim_pins.sp
.include inc/loads.sp
vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn phi1 phi2 en trim0 trim1 trim2 trim3 trim4 trim5 lfp_channel
* Max step 5 us: between chop edges the output is smooth, and ngspice's own step control takes
* the edges; psrr at tt (sample 1) gave the same gain (39.80 dB) and rejection (100.5 / 99.54 dB
* at 100 Hz / 1 kHz) with max steps of 2 and 5 us (notes/runtime.md).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* tran alone (the co-simulated logic runs one analysis a process): its first point is the
* power-down state (ch1 high; ch2, en, rst low), printed to start.txt
save v(outp) v(outn) v(xdut.xch.gp) v(xdut.xch.gn) v(xdut.op) v(xdut.on) v(xdut.xch.ch1) v(xdut.xch.ch2) v(xdut.xch.en) v(xdut.xch.rst)
tran 1u 11.52m 0 5u
let ch1 = v(xdut.xch.ch1)[0]
let ch2 = v(xdut.xch.ch2)[0]
let en = v(xdut.xch.en)[0]
let rst = v(xdut.xch.rst)[0]
print ch1 ch2 en rst > start.txt
wrdata tran.txt v(outp) v(outn) v(xdut.xch.gp) v(xdut.xch.gn) v(xdut.op) v(xdut.on)
.endc
.end
