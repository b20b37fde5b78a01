* lfp_trim: 5-bit binary-weighted offset-trim current DAC on the OTA stage-1 load nodes
* hesper-lfp, SKY130, 1.8 V
*
* Bit k (tk high) adds 2^k * ILSB; the sum goes into x1p with sgn low, into x1n with sgn high.
* ILSB = 20 nA at tt: the LSB cell is a long PMOS at vbp, w=0.5 and six l=13.8 devices in series
* (L = 82.8; the kit's model bins end at L = 20). ILSB = 0.1 mV x gm1, with gm1 = 0.19 mS
* (the OTA's input pair at 12 uA, gm/ID about 16): a first cut of three devices (40 nA) gave
* 0.21 mV steps. Narrow long devices carry more current per square
* than the w=2 l=4 unit in this kit (a tt run: w=0.5 l=12.5 gives 139 nA, not 80 nA), so the length
* is set by tt runs (three devices: 40 nA; six: about 20 nA), not by the W/L ratio alone.
* Bit k is 2^k such cells in parallel, each its own instance: full scale 31 * 20 nA = 0.62 uA
* (budget 2 uA).
* The cells' drains sit near x1p/x1n (0.45..0.65 V), far inside saturation for vsg about 1.25 V.
* Off bits: the bit switch opens, the cell's drain rises to vdd and its current falls to zero;
* only switch leakage (pA) reaches x1p/x1n. Static: set once before a measurement.
* Junction areas: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).

* lfp_trim_cell: one LSB current cell of lfp_trim, about 20 nA at tt from the unit bias vbp.
* Six pfet_01v8 w=0.5 l=13.8 in series (L = 82.8 in all; the kit's model bins end at L = 20):
* narrow long devices carry more current per square than the w=2 l=4 unit (a tt run: w=0.5 l=12.5
* gives 139 nA, not 80 nA), so the length was set by tt runs (three devices: 40 nA; six: about 20 nA).
.subckt lfp_trim_cell vdd vbp out
xa m1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=13.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xb m2 vbp m1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=13.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xc m3 vbp m2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=13.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xd m4 vbp m3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=13.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xe m5 vbp m4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=13.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xf out vbp m5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=13.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
.ends lfp_trim_cell

.subckt lfp_trim vdd vss vbp x1p x1n t0 t1 t2 t3 t4 sgn sgnb

* ---- current cells: 31 unit cells (lfp_trim_cell), 2^k of them on bit k ------------------------
* Each cell is its own instance with its own series nodes, so each cell draws its own mismatch
* (a bit of 2^k cells has 1/sqrt(2^k) of one cell's relative sigma) and the drawn array, which
* spreads each bit's cells across it, matches the netlist cell by cell.
* bit 0: 1 cell, 20 nA
xc0_0 vdd vbp c0 lfp_trim_cell
* bit 1: 2 cells, 40 nA
xc1_0 vdd vbp c1 lfp_trim_cell
xc1_1 vdd vbp c1 lfp_trim_cell
* bit 2: 4 cells, 80 nA
xc2_0 vdd vbp c2 lfp_trim_cell
xc2_1 vdd vbp c2 lfp_trim_cell
xc2_2 vdd vbp c2 lfp_trim_cell
xc2_3 vdd vbp c2 lfp_trim_cell
* bit 3: 8 cells, 160 nA
xc3_0 vdd vbp c3 lfp_trim_cell
xc3_1 vdd vbp c3 lfp_trim_cell
xc3_2 vdd vbp c3 lfp_trim_cell
xc3_3 vdd vbp c3 lfp_trim_cell
xc3_4 vdd vbp c3 lfp_trim_cell
xc3_5 vdd vbp c3 lfp_trim_cell
xc3_6 vdd vbp c3 lfp_trim_cell
xc3_7 vdd vbp c3 lfp_trim_cell
* bit 4: 16 cells, 320 nA
xc4_0 vdd vbp c4 lfp_trim_cell
xc4_1 vdd vbp c4 lfp_trim_cell
xc4_2 vdd vbp c4 lfp_trim_cell
xc4_3 vdd vbp c4 lfp_trim_cell
xc4_4 vdd vbp c4 lfp_trim_cell
xc4_5 vdd vbp c4 lfp_trim_cell
xc4_6 vdd vbp c4 lfp_trim_cell
xc4_7 vdd vbp c4 lfp_trim_cell
xc4_8 vdd vbp c4 lfp_trim_cell
xc4_9 vdd vbp c4 lfp_trim_cell
xc4_10 vdd vbp c4 lfp_trim_cell
xc4_11 vdd vbp c4 lfp_trim_cell
xc4_12 vdd vbp c4 lfp_trim_cell
xc4_13 vdd vbp c4 lfp_trim_cell
xc4_14 vdd vbp c4 lfp_trim_cell
xc4_15 vdd vbp c4 lfp_trim_cell

* ---- bit switches: NMOS, on with tk high (gate tk) --------------------------------------------------
* NMOS because both ends sit near 0.55 V: vgs = vdd - 0.55 = 1.2 V on, a PMOS would see vsg = 0.55 V.
* w=0.42 l=0.5: at most 0.64 uA through a switch, drop of a few mV; off (gate at vss) its vgs is
* -0.55 V, so an off bit leaks fA into sum
xb0 c0 t0 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xb1 c1 t1 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xb2 c2 t2 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xb3 c3 t3 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xb4 c4 t4 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- sign steering: NMOS; sgn low -> x1p (gate sgnb), sgn high -> x1n (gate sgn) ----------------------
* w=1 l=0.5: 1.24 uA full scale with a few mV drop; the off side has sum and x1n/x1p both near
* 0.55 V across it and vgs about -0.55 V, so it injects nothing
xsp sum sgnb x1p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xsn sum sgn x1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.ends lfp_trim
