* Trim pins through 1 kOhm, from .param trim0..trim5 (0 or 1).
vt0 t0_s 0 {vdd*trim0}
vt1 t1_s 0 {vdd*trim1}
vt2 t2_s 0 {vdd*trim2}
vt3 t3_s 0 {vdd*trim3}
vt4 t4_s 0 {vdd*trim4}
vt5 t5_s 0 {vdd*trim5}
rt0 t0_s trim0 1k
rt1 t1_s trim1 1k
rt2 t2_s trim2 1k
rt3 t3_s trim3 1k
rt4 t4_s trim4 1k
rt5 t5_s trim5 1k
