Laoris caps: each integrating node's non-MIM capacitance, as a fraction of its MIM
* Architecture, "Calibration": every node's non-MIM capacitance (cell inputs and outputs, switch
* junctions, wiring, the next stage, the comparator) is part of its C; at most 5 % of the MIM and in
* the same proportion on X, OUT and C_R within 1 %, so that the replica tracks the filter.
* Method: a differential AC current into each node pair at 100 kHz, where the capacitances' 6-9 uS
* dwarf every cell's output conductance and the loop terms (G^2 / (w C) ~ 2e-11 S); the
* differential capacitance is Im(i / v) / w. A lone cap_cmim unit and X's grounded piece, measured
* the same way, give this corner's MIM: X 24 units and 0.5 pF a side to vss; OUT 24 units; C_R a
* unit, a trimmed unit (1.125 pF) and 0.25 pF a plate to vss (2.5 pF differential in all).
* nonmim_*_pct is each node's capacitance beyond its drawn MIM (frac_max_pct, the largest: at most
* 5 %); excess_*_pct is each total beyond its nominal 24, 24, 2 units, whose spread
* (frac_spread_pct) must stay within 1 % for the replica to track the filter; fc_cap_err_pct is
* the cutoff error that the capacitances alone leave after calibration. The circuit runs at code 22 with
* cal_en = 1, int_rst = 0, chop = 0 (replica ramping, comparator on); 1 MOhm across the replica's
* plates gives its integrator a DC point in the middle (G Vref/4 R = 0.5 mV) and no capacitance.
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/laoris.spice
Vdd   vdd 0 {vdd}
Iref  iref 0 100n                       ; the chip's 100 nA reference sink
Vb5   b5 0 0                            ; code 22 = 010110
Vb4   b4 0 {vdd}
Vb3   b3 0 0
Vb2   b2 0 {vdd}
Vb1   b1 0 {vdd}
Vb0   b0 0 0
Vcal  cal_en 0 {vdd}
Virst int_rst 0 0
Vchop chop 0 0
Xip   vdd 0 inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp laoris
Vcms  cms 0 {vdd/2}                     ; the preamplifier at rest, 10 kOhm a side
Rsp   cms inp 10k
Rsn   cms inn 10k
Clp   outp 0 0.5p                       ; the next stage, 0.5 pF a side
Cln   outn 0 0.5p
Rab   xip.a xip.b 1meg                  ; bench: a DC point for the replica's plates
* the three injections (one at a time) and the lone MIM unit
Ix    xip.xfilt.xn xip.xfilt.xp dc 0 ac 1
Io    outn outp dc 0 ac 0
Ir    xip.b xip.a dc 0 ac 0
Xcu   cu 0 cap_cmim w=28.87u l=28.87u
Rcu   cu 0 1g
Icu   0 cu dc 0 ac 1
Xct   ct 0 cap_cmim w=26.72u l=26.72u   ; C_R's trimmed unit alone
Rct   ct 0 1g
Ict   0 ct dc 0 ac 1
Xcq   cq 0 cap_cmim w=12.91u l=12.91u   ; one of C_R's grounded plate pieces alone
Rcq   cq 0 1g
Icq   0 cq dc 0 ac 1
Xcg   cg 0 cap_cmim w=18.22u l=18.22u   ; one of X's grounded pieces alone
Rcg   cg 0 1g
Icg   0 cg dc 0 ac 1
.option method=gear reltol=1e-4 rshunt=1e12   ; 1 TOhm from every node: DC points of the MOhm-GOhm nodes (1 pS against 20 nS)
.nodeset v(xip.vcm)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(xip.xfilt.xp)={vdd/2} v(xip.xfilt.xn)={vdd/2}
.control
set num_threads=1
op
ac lin 1 100k 100k
let cu = imag(1/v(cu))/(2*pi*100e3)
let cg = imag(1/v(cg))/(2*pi*100e3)
let ct = imag(1/v(ct))/(2*pi*100e3)
let cq = imag(1/v(cq))/(2*pi*100e3)
set ctv = "$&ct"
set cqv = "$&cq"
set cgv = "$&cg"
let cx = imag(1/(v(xip.xfilt.xp) - v(xip.xfilt.xn)))/(2*pi*100e3)
set cuv = "$&cu"
set cxv = "$&cx"
alter @ix[acmag]=0
alter @io[acmag]=1
ac lin 1 100k 100k
let co = imag(1/(v(outp) - v(outn)))/(2*pi*100e3)
set cov = "$&co"
alter @io[acmag]=0
alter @ir[acmag]=1
ac lin 1 100k 100k
let cr = imag(1/(v(xip.a) - v(xip.b)))/(2*pi*100e3)
let cu = $cuv
let cx = $cxv
let co = $cov
let cg = $cgv
let ct = $ctv
let cq = $cqv
* non-MIM: beyond each node's drawn MIM (X 24 units and half of one grounded piece; OUT 24 units;
* C_R one unit, its trimmed unit and half of one grounded plate piece)
let nx = 100*(cx/(24*cu + cg/2) - 1)
let no = 100*(co/(24*cu) - 1)
let nr = 100*(cr/(cu + ct + cq/2) - 1)
let m1 = (nx + no + abs(nx - no))/2
let nmax = (m1 + nr + abs(m1 - nr))/2
* excess: each total over its nominal 24, 24, 2 units (what the calibration transfers)
let ex = 100*(cx/(24*cu) - 1)
let eo = 100*(co/(24*cu) - 1)
let er = 100*(cr/(2*cu) - 1)
let m2 = (ex + eo + abs(ex - eo))/2
let emax = (m2 + er + abs(m2 - er))/2
let n2 = (ex + eo - abs(ex - eo))/2
let emin = (n2 + er - abs(n2 - er))/2
let spread = emax - emin
* cutoff error from the capacitances alone: w0 / w0_cal = (C_R / 2) / sqrt((C1 / 24) (C2 / 24))
let fce = 100*((cr/2)/sqrt((cx/24)*(co/24)) - 1)
let cuf = 1e15*cu
echo "c_unit_ff = $&cuf"
echo "nonmim_x_pct = $&nx"
echo "nonmim_out_pct = $&no"
echo "nonmim_r_pct = $&nr"
echo "frac_max_pct = $&nmax"
echo "excess_x_pct = $&ex"
echo "excess_out_pct = $&eo"
echo "excess_r_pct = $&er"
echo "frac_spread_pct = $&spread"
echo "fc_cap_err_pct = $&fce"
.endc
.end
