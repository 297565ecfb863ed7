Laoris cmfb: phase margin of each common-mode loop as built (filter X, filter OUT, replica)
* Design review R8: C1, C2 and C_R float between their nodes, so each CM loop sees only junctions,
* gates, wiring and the next stage; the two cells on X share cmcx, the two on OUT share cmco, and
* the replica's cell has cmcr. Each loop is measured as built, with all its loads (X with G3's
* inputs; OUT with G2's and G4's inputs and 0.5 pF a side; the replica with the comparator).
* Method (Blackman's impedance formula): a CM current into both nodes of a pair gives Z_closed;
* the same with the loop's control node held by 1 F to ground (AC only: the DC point is the
* same) gives Z_open; the return ratio is T = Z_open / Z_closed - 1. pm = 180 + phase(T) where
* |T| falls through 1. The circuit: code 22, cal_en = 1 (replica and comparator on), int_rst = 1
* (the replica's plates and outputs shorted, its CMFB holding them: the state of WAIT and RESET).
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
Virst int_rst 0 {vdd}
Vchop chop 0 0
Xip   vdd 0 inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp laoris
Vcms  cms 0 {vdd/2}                     ; the preamplifier at rest, 10 kOhm a side
Rsp   cms inp 10k
Rsn   cms inn 10k
Clp   outp 0 0.5p                       ; the next stage, 0.5 pF a side
Cln   outn 0 0.5p
* CM injections (one pair at a time) and the loop breakers (1e-18 F: absent; 1 F: loop open)
Ixp   0 xip.xfilt.xp dc 0 ac 1
Ixn   0 xip.xfilt.xn dc 0 ac 1
Iop   0 outp dc 0 ac 0
Ion   0 outn dc 0 ac 0
Irp   0 xip.xrep.outp dc 0 ac 0
Irn   0 xip.xrep.outn dc 0 ac 0
Cbx   xip.xfilt.cmcx 0 1e-18
Cbo   xip.xfilt.cmco 0 1e-18
Cbr   xip.xrep.cmcr 0 1e-18
.option method=gear reltol=1e-4 rshunt=1e12   ; 1 TOhm from every node: DC points of the MOhm-GOhm nodes (1 pS against 20 nS)
* Starting guesses for the DC point: the ladder taps and the filter nodes at their common mode
* (ngspice's DC solver otherwise can settle on a false point of the MOhm ladder).
.nodeset v(xip.vcm)={vdd/2} v(xip.vrefp)={13*vdd/24} v(xip.vrefn)={11*vdd/24} v(xip.vip)={49*vdd/96} v(xip.vin)={47*vdd/96}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xip.xfilt.xp)={vdd/2} v(xip.xfilt.xn)={vdd/2}
.control
set num_threads=1
op
* -- X: closed, open ---------------------------------------------------------------------------
ac dec 40 0.1 100meg
let zc = v(xip.xfilt.xp) + v(xip.xfilt.xn)
alter cbx = 1
ac dec 40 0.1 100meg
let t = v(xip.xfilt.xp) + v(xip.xfilt.xn)
let t = t / ac1.zc - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_x when tdb=0 fall=1
meas ac ph_x find tph at=fu_x
let pm_x = 180 + ph_x
alter cbx = 1e-18
alter @ixp[acmag]=0
alter @ixn[acmag]=0
alter @iop[acmag]=1
alter @ion[acmag]=1
* -- OUT --------------------------------------------------------------------------------------
ac dec 40 0.1 100meg
let zc = v(outp) + v(outn)
alter cbo = 1
ac dec 40 0.1 100meg
let t = v(outp) + v(outn)
let t = t / ac3.zc - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_o when tdb=0 fall=1
meas ac ph_o find tph at=fu_o
let pm_o = 180 + ph_o
alter cbo = 1e-18
alter @iop[acmag]=0
alter @ion[acmag]=0
alter @irp[acmag]=1
alter @irn[acmag]=1
* -- replica ----------------------------------------------------------------------------------
ac dec 40 0.1 100meg
let zc = v(xip.xrep.outp) + v(xip.xrep.outn)
alter cbr = 1
ac dec 40 0.1 100meg
let t = v(xip.xrep.outp) + v(xip.xrep.outn)
let t = t / ac5.zc - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_r when tdb=0 fall=1
meas ac ph_r find tph at=fu_r
let pm_r = 180 + ph_r
let p1 = (ac2.pm_x + ac4.pm_o - abs(ac2.pm_x - ac4.pm_o))/2
let pm = (p1 + pm_r - abs(p1 - pm_r))/2
echo "pm_x_deg = $&ac2.pm_x"
echo "pm_out_deg = $&ac4.pm_o"
echo "pm_rep_deg = $&pm_r"
echo "pm_deg = $&pm"
.endc
.end
