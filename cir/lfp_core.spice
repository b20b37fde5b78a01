* lfp_core: the drawn core of hesper-lfp: the OTA with its Miller network (Cc, Rz inside lfp_ota),
* the CMFB, the trim DAC and the output chopper.
* op/on (OTA output: stage-2 drains, Cc/Rz) and opx/onx (sense input: CMFB gates and CHout) are
* separate ports, joined by a wire one level up, so a loop probe between them survives extraction.
* Drawn by layout/lfp_core.py: no estimated wire loads here (the extraction gives the wiring).
* CHout: straight phase (ch1) passes opx -> outn and onx -> outp, so that with the input and
* feedback choppers of lfp_channel the channel is non-inverting: outp - outn = +100 (inp - inn).
.include lfp_ota.spice
.include lfp_cmfb.spice
.include lfp_trim.spice
.include lfp_chop.spice

.subckt lfp_core vdd vss gp gn op on opx onx outp outn ch1 ch1b ch2 ch2b vbp vbn vcm vclamp
+ enb t0 t1 t2 t3 t4 sgn sgnb
xota vdd vss gp gn op on x1p x1n vcmfb vbp vbn vclamp enb lfp_ota
xcmfb vdd vss opx onx vcm vcmfb vbp enb lfp_cmfb
xtrim vdd vss vbp x1p x1n t0 t1 t2 t3 t4 sgn sgnb lfp_trim
xchout opx onx outn outp ch1 ch1b ch2 ch2b vdd vss lfp_chop wn=8 wp=32 l=0.15
.ends lfp_core
