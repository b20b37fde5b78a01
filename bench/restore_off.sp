* restore_off: the restore path's off-state leakage into the OTA inputs (design review, second
* round, S3: whatever sits on gp/gn). One lfp_restore with its bias from lfp_bias (EN high), rst at
* 0 V (path open). op and on at the CMFB's common mode (vcm, 15/36 of vdd); gn and gp forced from
* ammeter sources at vcm + vd and vcm - vd, vd = 10 mV, the largest offset the pseudo-resistors
* carry in a trimmed channel. Printed, in fA (current out of the source into the node):
*   ignd_fa  the current into gn, igpd_fa into gp, at +-vd
*   ig0_fa   the current into gn with gn = op (0 V across): the common leakage (wells, junctions)
*   roff_ohm 2*vd over the differential current: the path's off resistance, to compare with the
*            pseudo-resistor's Rp >= 1e11 ohm at ff 70 C (architecture: noise and gain budgets)
.include ../cir/lfp_bias.spice
.include ../cir/lfp_restore.spice
.param vd=10m
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
xbias vdd 0 en enb vbp vbn vcm vclamp lfp_bias
* op/on at vcm through 0 V sources (the OTA's outputs are low impedance)
eop op 0 vcm 0 1
eon on 0 vcm 0 1
egn gnx 0 vcm 0 1
egp gpx 0 vcm 0 1
vgn gnx2 gnx {vd}
vgp gpx2 gpx {-vd}
vign gnx2 gn 0
vigp gpx2 gp 0
vrst rst 0 0
xrst vdd 0 gp gn op on vbp vbn vclamp rst det enb lfp_restore
* the same with 0 V across: the common leakage
egn0 gn0 0 vcm 0 1
vign0 gn0 gn0x 0
egp0 gp0 0 vcm 0 1
vigp0 gp0 gp0x 0
xrst0 vdd 0 gp0x gn0x op on vbp vbn vclamp rst det0 enb lfp_restore
.control
set num_threads=1
option gmin=1e-18
op
let ign = i(vign)*1e15
let igp = i(vigp)*1e15
let ig0 = i(vign0)*1e15
let idiff = abs(ign - igp)
print ign igp ig0
echo "restore_off.ignd_fa = $&ign"
echo "restore_off.igpd_fa = $&igp"
echo "restore_off.ig0_fa = $&ig0"
let roff = 0.02/(idiff*1e-15 + 1e-30)
echo "restore_off.roff_ohm = $&roff"
.endc
.end
