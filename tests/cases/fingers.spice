* a small extraction in Magic's form, for tests/test_merge_fingers.py (written for the test)
.subckt tiny d1 d2 g vdd vss
X0 d1 g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=4
X1 s g d1 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=4
X2 d1 g s vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=4
X3 d2 g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=4
X4 d1 g s vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=4
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.2k pd=3 as=0.2 ps=1 w=0.5 l=13.8
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=0.5 l=13.8
X7 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=20
Cw0 d1 d2 1.5e-16
.ends tiny
