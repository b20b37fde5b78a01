* Chop clocks for bench ripple_run: the bench clocks of inc/clocks_chop.sp (two non-overlapping
* 4 kHz phases, 0/VDD, 10 ns edges, 100 ns gap, each through 1 kOhm; PHI1's edges as ten 1 ns PWL
* segments, PHI2's as plain ramps), with a short first period: PHI1 is high from t = 0 (every .op
* sees the straight phase), falls at ta = 35 us, after the procedure's EN toggle (20-30 us), and
* rises at tb = 50 us, where the regular periods start (repeated from tb). lfp_ctrl's
* synchroniser then takes its two PHI1 rises at 50 and 300 us instead of 250 and 500 us, so the
* restore window ends 200 us earlier and the capture can too. PHI2's first high phase is a runt,
* which lfp_ctrl passes to no drive while run is low after the toggle.
.param tchop=250u tedge=10n tgap=100n ta=35u tb=50u
vphi1 phi1_s 0 pwl(0 {vdd} {ta-tedge+0.0*tedge} {1.0*vdd} {ta-tedge+0.1*tedge} {0.9*vdd} {ta-tedge+0.2*tedge} {0.8*vdd} {ta-tedge+0.3*tedge} {0.7*vdd} {ta-tedge+0.4*tedge} {0.6*vdd} {ta-tedge+0.5*tedge} {0.5*vdd} {ta-tedge+0.6*tedge} {0.4*vdd} {ta-tedge+0.7*tedge} {0.3*vdd} {ta-tedge+0.8*tedge} {0.2*vdd} {ta-tedge+0.9*tedge} {0.1*vdd} {ta-tedge+1.0*tedge} {0.0*vdd} {tb-tedge+0.0*tedge} {0.0*vdd} {tb-tedge+0.1*tedge} {0.1*vdd} {tb-tedge+0.2*tedge} {0.2*vdd} {tb-tedge+0.3*tedge} {0.3*vdd} {tb-tedge+0.4*tedge} {0.4*vdd} {tb-tedge+0.5*tedge} {0.5*vdd} {tb-tedge+0.6*tedge} {0.6*vdd} {tb-tedge+0.7*tedge} {0.7*vdd} {tb-tedge+0.8*tedge} {0.8*vdd} {tb-tedge+0.9*tedge} {0.9*vdd} {tb} {1.0*vdd} {tb+tchop/2-tgap-tedge+0.0*tedge} {1.0*vdd} {tb+tchop/2-tgap-tedge+0.1*tedge} {0.9*vdd} {tb+tchop/2-tgap-tedge+0.2*tedge} {0.8*vdd} {tb+tchop/2-tgap-tedge+0.3*tedge} {0.7*vdd} {tb+tchop/2-tgap-tedge+0.4*tedge} {0.6*vdd} {tb+tchop/2-tgap-tedge+0.5*tedge} {0.5*vdd} {tb+tchop/2-tgap-tedge+0.6*tedge} {0.4*vdd} {tb+tchop/2-tgap-tedge+0.7*tedge} {0.3*vdd} {tb+tchop/2-tgap-tedge+0.8*tedge} {0.2*vdd} {tb+tchop/2-tgap-tedge+0.9*tedge} {0.1*vdd} {tb+tchop/2-tgap-tedge+1.0*tedge} {0.0*vdd} {tb+tchop-tedge+0.0*tedge} {0.0*vdd} {tb+tchop-tedge+0.1*tedge} {0.1*vdd} {tb+tchop-tedge+0.2*tedge} {0.2*vdd} {tb+tchop-tedge+0.3*tedge} {0.3*vdd} {tb+tchop-tedge+0.4*tedge} {0.4*vdd} {tb+tchop-tedge+0.5*tedge} {0.5*vdd} {tb+tchop-tedge+0.6*tedge} {0.6*vdd} {tb+tchop-tedge+0.7*tedge} {0.7*vdd} {tb+tchop-tedge+0.8*tedge} {0.8*vdd} {tb+tchop-tedge+0.9*tedge} {0.9*vdd} {tb+tchop-tedge+1.0*tedge} {1.0*vdd}) r={tb}
vphi2 phi2_s 0 pwl(0 0 {ta+tgap-tedge} 0 {ta+tgap} {vdd} {tb-tgap-tedge} {vdd} {tb-tgap} 0 {tb} 0 {tb+tchop/2-tedge} 0 {tb+tchop/2} {vdd} {tb+tchop-tgap-tedge} {vdd} {tb+tchop-tgap} 0 {tb+tchop} 0) r={tb}
rphi1 phi1_s phi1 1k
rphi2 phi2_s phi2 1k
