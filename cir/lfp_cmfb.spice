* lfp_cmfb: continuous-time common-mode feedback for lfp_ota (SKY130, 1.8 V)
*
* Differential-difference amplifier: pair A compares opx with vcm, pair B compares onx with vcm.
* The opx and onx devices' drains meet in an NMOS diode (vcmfb); the vcm devices' drains meet in a
* matching diode (equal Vds on both halves). Both diodes are the 2-high stack of NMOS units used by
* the OTA's CMFB-driven loads (4 per level), so the OTA loads (6 per level) mirror 1.5 x the diode
* current: 3 uA per side at balance.
* Sum of the two pairs: a differential swing (opx - vcm = -(onx - vcm)) cancels to first order and
* exactly for matched odd pair characteristics; only the common mode moves vcmfb.
* Sign: output CM up -> opx/onx PMOS carry less -> diode current and vcmfb down -> the OTA's
* CMFB-driven load current falls -> x1 up -> op/on down.
* Gain: vcmfb/Voc = Gm/gm_d = 5.8 uS / ~20 uS ~ 0.3 (<= 1). CM loop: gm_cm = 1.5 x 5.8 uS = 8.8 uS,
* crossover ~ gm_cm/(2 pi Cc) ~ 1 MHz with Cc = 1.37 pF; mirror pole gm_d/(2 pi C_vcmfb) ~ 4 MHz.
* Linear range: source degeneration about 115 kOhm per device (res_high_po) with 1 uA per device: the pair
* steers fully only at |v| ~ 0.3 V, so Gm holds over +-150 mV per side.
* Supply current: 2 x 2 uA = 4 uA (budget 10 uA).
* en low: vbp -> vdd turns the tails off and enb pulls vcmfb to vss (OTA CMFB loads off).
* Junction areas: single finger per instance, ad = as = 0.29*w, pd = ps = 2*(w + 0.29), nrd = nrs = 0.29/w.

.subckt lfp_cmfb vdd vss opx onx vcm vcmfb vbp enb

* tails: 2 unit PMOS at vbp = 2 uA per pair
xmta   ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmtb   tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* degeneration: res_high_po_0p35, five l=20 segments in series per device (l = 100 in all) ->
* ~115 kOhm (1 uA x 115 kOhm = 0.115 V of headroom); the kit's 0.35 um width is named as Magic
* extracts it (res_high_po_0p35), and the segments are written as drawn (each straight, their
* heads add about 2.6% against one l=100 body)
xra1a ta ra1_1 vss sky130_fd_pr__res_high_po_0p35 l=20
xra1b ra1_1 ra1_2 vss sky130_fd_pr__res_high_po_0p35 l=20
xra1c ra1_2 ra1_3 vss sky130_fd_pr__res_high_po_0p35 l=20
xra1d ra1_3 ra1_4 vss sky130_fd_pr__res_high_po_0p35 l=20
xra1e ra1_4 sa1 vss sky130_fd_pr__res_high_po_0p35 l=20
xra2a ta ra2_1 vss sky130_fd_pr__res_high_po_0p35 l=20
xra2b ra2_1 ra2_2 vss sky130_fd_pr__res_high_po_0p35 l=20
xra2c ra2_2 ra2_3 vss sky130_fd_pr__res_high_po_0p35 l=20
xra2d ra2_3 ra2_4 vss sky130_fd_pr__res_high_po_0p35 l=20
xra2e ra2_4 sa2 vss sky130_fd_pr__res_high_po_0p35 l=20
xrb1a tb rb1_1 vss sky130_fd_pr__res_high_po_0p35 l=20
xrb1b rb1_1 rb1_2 vss sky130_fd_pr__res_high_po_0p35 l=20
xrb1c rb1_2 rb1_3 vss sky130_fd_pr__res_high_po_0p35 l=20
xrb1d rb1_3 rb1_4 vss sky130_fd_pr__res_high_po_0p35 l=20
xrb1e rb1_4 sb1 vss sky130_fd_pr__res_high_po_0p35 l=20
xrb2a tb rb2_1 vss sky130_fd_pr__res_high_po_0p35 l=20
xrb2b rb2_1 rb2_2 vss sky130_fd_pr__res_high_po_0p35 l=20
xrb2c rb2_2 rb2_3 vss sky130_fd_pr__res_high_po_0p35 l=20
xrb2d rb2_3 rb2_4 vss sky130_fd_pr__res_high_po_0p35 l=20
xrb2e rb2_4 sb2 vss sky130_fd_pr__res_high_po_0p35 l=20

* pairs: low-Vt PMOS (gates at 0.75 V under 1.71 V leave no room for pfet_01v8's ~1 V threshold);
* W/L = 10/2 at 1 uA: weak/moderate inversion, gm ~ 14 uS, Gm = 1/(1/gm + Rs) ~ 5.8 uS; each in its
* own well tied to its source (no body effect, sources move with the signal)
xma1   vcmfb opx sa1 sa1 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xma2   vref  vcm sa2 sa2 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xmb1   vcmfb onx sb1 sb1 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xmb2   vref  vcm sb2 sb2 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* output diode at vcmfb: 2-high stack, 4 NMOS units per level (matches the OTA's 6-per-level CMFB loads)
xmd1a  vcmfb vcmfb sd1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmd1b  sd1 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* reference diode on the vcm devices: same stack, equal Vds for both halves of each pair
xmd2a  vref vref sd2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmd2b  sd2 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* power-down: enb high pulls vcmfb to vss
xmoff  vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.ends lfp_cmfb
