Laoris gm_cell matching: five cells on one dac6 at the calibrated code, each cell's G
* Proves the matching line of the budget (architecture, "Budgets": each cell's G within 0.8 %
* sigma; design review R22). Five gm_cells share one dac6 at code 21 (where the calibration lands
* at tt) with cal_en = 0, as the filter's cells do; inputs at vdd/2 +- vd/2, outputs held at vcm
* by sources that read the output current. Each cell's G is the slope over vd = +-2.5 mV.
* g1_ns .. g5_ns: the five G; g_sigma_pct: the rms of the five deviations from their mean, times
* sqrt(5/4), an estimate of one cell's sigma from this sample (the common bias and its mismatch
* cancel, as they do between the replica and the filter). Run with --samples 20: the row takes the
* mean of g_sigma_pct over the samples.
Vdd   vdd 0 {vdd}
Vcm   vcm 0 {vdd/2}                     ; the ladder's vcm
Vd    dp 0 0                            ; differential input
Einp  inp vcm dp 0 0.5
Einn  inn vcm dp 0 -0.5
Vhi   hi 0 {vdd}
Iref  ir 0 100n                         ; the chip's 100 nA reference
* code 21 = 010101, cal_en = 0
Xd    vdd 0 ir 0 hi 0 hi 0 hi 0 nb pb nr pr ic dac6
Vic   ic 0 0.4                          ; the comparator leg into its diode level
X1 vdd 0 inp inn o1p o1n vcm pb nb c1 gm_cell
X2 vdd 0 inp inn o2p o2n vcm pb nb c2 gm_cell
X3 vdd 0 inp inn o3p o3n vcm pb nb c3 gm_cell
X4 vdd 0 inp inn o4p o4n vcm pb nb c4 gm_cell
X5 vdd 0 inp inn o5p o5n vcm pb nb c5 gm_cell
V1p o1p vcm 0
V1n o1n vcm 0
V2p o2p vcm 0
V2n o2n vcm 0
V3p o3p vcm 0
V3n o3n vcm 0
V4p o4p vcm 0
V4n o4n vcm 0
V5p o5p vcm 0
V5n o5n vcm 0
.option method=gear reltol=1e-4
.control
set num_threads=1
dc vd -0.0025 0.0025 0.0025
let g1 = ((i(v1p)-i(v1n))[2]-(i(v1p)-i(v1n))[0])/0.01
let g2 = ((i(v2p)-i(v2n))[2]-(i(v2p)-i(v2n))[0])/0.01
let g3 = ((i(v3p)-i(v3n))[2]-(i(v3p)-i(v3n))[0])/0.01
let g4 = ((i(v4p)-i(v4n))[2]-(i(v4p)-i(v4n))[0])/0.01
let g5 = ((i(v5p)-i(v5n))[2]-(i(v5p)-i(v5n))[0])/0.01
let gm = (g1 + g2 + g3 + g4 + g5)/5
let ss = (g1/gm - 1)^2 + (g2/gm - 1)^2 + (g3/gm - 1)^2 + (g4/gm - 1)^2 + (g5/gm - 1)^2
let g_sigma_pct = 100*sqrt(ss/5)*sqrt(5/4)
let g1_ns = g1*1e9
let g2_ns = g2*1e9
let g3_ns = g3*1e9
let g4_ns = g4*1e9
let g5_ns = g5*1e9
echo "g1_ns = $&g1_ns"
echo "g2_ns = $&g2_ns"
echo "g3_ns = $&g3_ns"
echo "g4_ns = $&g4_ns"
echo "g5_ns = $&g5_ns"
echo "g_sigma_pct = $&g_sigma_pct"
.endc
.end
