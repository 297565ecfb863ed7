Laoris gm_cell alone: the drawn core's DC gain, transconductance and supply at code 22
* Proves the gm_cell budget line "DC gain >= 40 dB at every corner" (architecture, "Budgets") on
* the cell alone: signoff simulates the netlist extracted from the layout (layout/gm_cell.tcl).
* One gm_cell biased as dac6 biases it at code 22 after calibration (cal_en = 0: 8 fixed units,
* 22 code units and the half unit, 30.5 x Iref/32 = 95.3 nA into nbias), with dac6's own output
* devices copied on the bench side. Inputs at vdd/2 +- vd/2; outputs held at vcm = vdd/2 by
* sources that read the output current (i = G vd out of outp).
*   g_ns     G, the slope of the differential output current over vd = +-2.5 mV
*   gain_db  DC gain: G over the output conductance, outputs moved +-4 mV differentially
*   idd_na   the cell's own supply current at vd = 0
*   lin100_pct, lin150_pct  the output current at vd = 100, 150 mV against G vd, in % (no row;
*            the budget's linear range); ginc150_ratio  the slope at 150 mV over G
* -- supplies ----------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}                       ; supply of the bias copy (dac6's side)
Vddc  vddc 0 {vdd}                      ; the gm_cell's own supply, metered: idd
Vcm   vcm 0 {vdd/2}                     ; the ladder's vcm
* -- bias: dac6 at code 22 ------------------------------------------------------------------------
Inb   vdd nbias 95.3n                   ; dac6's summed PMOS units at code 22, cal_en = 0: 30.5 x 3.125 nA
* dac6's NMOS diode at nbias: 16 series units of 111u/5u, 37 fingers (gates and top drain on nbias)
XNd1  nbias nbias nd2   0 sg13_lv_nmos w=111u l=5u ng=37
XNd2  nd2   nbias nd3   0 sg13_lv_nmos w=111u l=5u ng=37
XNd3  nd3   nbias nd4   0 sg13_lv_nmos w=111u l=5u ng=37
XNd4  nd4   nbias nd5   0 sg13_lv_nmos w=111u l=5u ng=37
XNd5  nd5   nbias nd6   0 sg13_lv_nmos w=111u l=5u ng=37
XNd6  nd6   nbias nd7   0 sg13_lv_nmos w=111u l=5u ng=37
XNd7  nd7   nbias nd8   0 sg13_lv_nmos w=111u l=5u ng=37
XNd8  nd8   nbias nd9   0 sg13_lv_nmos w=111u l=5u ng=37
XNd9  nd9   nbias nd10  0 sg13_lv_nmos w=111u l=5u ng=37
XNd10 nd10  nbias nd11  0 sg13_lv_nmos w=111u l=5u ng=37
XNd11 nd11  nbias nd12  0 sg13_lv_nmos w=111u l=5u ng=37
XNd12 nd12  nbias nd13  0 sg13_lv_nmos w=111u l=5u ng=37
XNd13 nd13  nbias nd14  0 sg13_lv_nmos w=111u l=5u ng=37
XNd14 nd14  nbias nd15  0 sg13_lv_nmos w=111u l=5u ng=37
XNd15 nd15  nbias nd16  0 sg13_lv_nmos w=111u l=5u ng=37
XNd16 nd16  nbias 0     0 sg13_lv_nmos w=111u l=5u ng=37
* dac6's pbias leg: a 16-stack mirror of 21u/5u, 7 fingers (1/4 of nbias's current) from its PMOS diode
XNp1  pbias nbias np2   0 sg13_lv_nmos w=21u l=5u ng=7
XNp2  np2   nbias np3   0 sg13_lv_nmos w=21u l=5u ng=7
XNp3  np3   nbias np4   0 sg13_lv_nmos w=21u l=5u ng=7
XNp4  np4   nbias np5   0 sg13_lv_nmos w=21u l=5u ng=7
XNp5  np5   nbias np6   0 sg13_lv_nmos w=21u l=5u ng=7
XNp6  np6   nbias np7   0 sg13_lv_nmos w=21u l=5u ng=7
XNp7  np7   nbias np8   0 sg13_lv_nmos w=21u l=5u ng=7
XNp8  np8   nbias np9   0 sg13_lv_nmos w=21u l=5u ng=7
XNp9  np9   nbias np10  0 sg13_lv_nmos w=21u l=5u ng=7
XNp10 np10  nbias np11  0 sg13_lv_nmos w=21u l=5u ng=7
XNp11 np11  nbias np12  0 sg13_lv_nmos w=21u l=5u ng=7
XNp12 np12  nbias np13  0 sg13_lv_nmos w=21u l=5u ng=7
XNp13 np13  nbias np14  0 sg13_lv_nmos w=21u l=5u ng=7
XNp14 np14  nbias np15  0 sg13_lv_nmos w=21u l=5u ng=7
XNp15 np15  nbias np16  0 sg13_lv_nmos w=21u l=5u ng=7
XNp16 np16  nbias 0     0 sg13_lv_nmos w=21u l=5u ng=7
XPb   pbias pbias vdd vdd sg13_lv_pmos w=7u l=40u ng=14   ; dac6's pbias diode: 14 units of 0.5u/40u
* -- inputs: vdd/2 +- vd/2 -------------------------------------------------------------------------
Vd    dp 0 0                            ; differential input vd
Einp  inp vcm dp 0 0.5
Einn  inn vcm dp 0 -0.5
* -- the cell; outputs held at vcm +- vo/2 through current meters ----------------------------------
X1    vddc 0 inp inn op on vcm pbias nbias cmc gm_cell
Vdo   do 0 0                            ; differential output vo (output conductance)
Vop   op opx 0                          ; reads the current out of outp
Von   on onx 0                          ; reads the current out of outn
Eop   opx vcm do 0 0.5
Eon   onx vcm do 0 -0.5
.option method=gear reltol=1e-4
.control
  set num_threads=1
  * G: the slope of the differential output current over vd = +-2.5 mV
  dc Vd -0.005 0.005 0.0025
  let io = (i(vop)-i(von))/2
  meas dc ip find io at=0.0025
  meas dc im find io at=-0.0025
  meas dc idd find i(vddc) at=0
  let g = (ip - im)/0.005
  let g_ns = g*1e9
  let idd_na = -idd*1e9
  echo "g_ns = $&g_ns"
  echo "idd_na = $&idd_na"
  set gv = "$&g"
  * linear range (architecture, "Budgets": +-150 mV): the differential output current at vd = 100
  * and 150 mV against G vd (large-signal, both signs averaged), and the slope there against G
  dc Vd -0.16 0.16 0.005
  let io = (i(vop)-i(von))/2
  meas dc i100p find io at=0.1
  meas dc i100m find io at=-0.1
  meas dc i150p find io at=0.15
  meas dc i150m find io at=-0.15
  meas dc i145p find io at=0.145
  meas dc i155p find io at=0.155
  let lin100_pct = 100*((i100p - i100m)/(2*0.1*$gv) - 1)
  let lin150_pct = 100*((i150p - i150m)/(2*0.15*$gv) - 1)
  let ginc150_ratio = (i155p - i145p)/0.01/$gv
  echo "lin100_pct = $&lin100_pct"
  echo "lin150_pct = $&lin150_pct"
  echo "ginc150_ratio = $&ginc150_ratio"
  * output conductance: the outputs moved +-4 mV differentially, vd = 0
  dc Vdo -0.004 0.004 0.004
  let io = (i(vop)-i(von))/2
  meas dc iop find io at=0.004
  meas dc iom find io at=-0.004
  let gout = (iop - iom)/0.008
  let gain_db = 20*log10(abs($gv/gout))
  echo "gain_db = $&gain_db"
.endc
.end
