#!/usr/bin/env python3
"""model: the real-number model of Laoris against one draw of the whole circuit on transistors.

signoff runs this once a corner and once a mismatch sample (SIGNOFF_SEED set), with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST. Every deck is the header, the cells, circuits/{filter,replica,
laoris}.spice and the top instance `Xip ... laoris` first, so that all decks of a run draw the same
devices; each prints the drawn width of a few devices (fp_* lines) and the run fails unless they
agree. The code reaches a cell only through V(nbias) (dac6 makes pbias from it), so the decks drive
or hold nbias, and every operating point but deck a's is found by DC (gmin stepping at most):
  g   cal_en = 1, X, OUT and the replica's plates held at vcm, one DC sweep: a bench current into
      nbias up and down (chop 0, then 1, the ladder's step Vref/4 at the input) gives the
      replica's chopped mean G_R(V) and the current that puts nbias at V; then, with no bench
      current, code 0 and each bit alone give each bit's current (the steered units are cascoded
      by their switches: the same at any V), hence V1 = V(nbias) at every code; code 63 checks
      the sum.
  c   nbias held at V1 of the code that a nominal C_R gives: two one-point .ac runs at F_AC through
      DC blocks: C_R's plate part Cp and cell-side part Cs, C1 (OUT held) and C2 (X held).
  w   the model's code c: window A from c's DC point (nbias and pbias by .ic): its end over
      G_R VQ T / C_R_eff is the window's own gain K_WIN (residual included), v(a,b) over Vref where
      cmp rises on the ramp is the comparator's trip VOS (offset and lag on the window's own ramp);
      one trial at c + 1, then window C at c after the SAR's 4-period RESET: its end over A's is
      the bias settling F_SETTLE; done (cal_en = 0) and nbias settles to the half unit's V0. Then
      a DC sweep with nbias held about V1(c) (cal_en = 1) and the input, X, OUT driven +-D_G in
      turn: G1, gX, G3 (G3a + G3b), G2, G4 (G4a + G4b with OUT's own conductance) at V0. pbias
      follows nbias across cal_en (dac6): at cal_en = 1 they differ from cal_en = 0 by about
      0.06 % (development run, tt sample 1).
  a   corner runs only: the filter's .ac at the model's code, cal_en = 0, nbias free (nodesets at
      V0; the 2 ms transient op where gmin and source stepping fail): fc_transistor.
The model (model/laoris_model.sv with rtl/laoris_cal.sv in Icarus) calibrates on the parameters
written to SIGNOFF_DIR/laoris_model_params.svh: once before deck w for the window's code, then with
w's terms; deck w is repeated once if the code moved. Figures: fc_hz, code, in corner runs
match_pct = 100 (fc_hz / fc_transistor_hz - 1), the parameters, each trial's code and margin, and
each deck's seconds. Any failed deck, unread figure or differing draw exits non-zero.
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import laoris_meas as lm  # noqa: E402
import model_meas as mm  # noqa: E402

MeasureError = lm.MeasureError

OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
TIMEOUT_S = {"g": 300, "c": 300, "w": 400, "a": 600, "model": 120}
T_CLK = 1.0 / 128e3
T_WIN = 64 * T_CLK                 # the replica's window, 500 us
LSB_NOM = 100e-9 / 32              # Iref / 32: for the holds only
INJ_TOP = 70 * LSB_NOM             # deck g: the largest bench current into nbias (63 codes and 10 %)
INJ_RATIO = 1.12                   # deck g: the diode's current a step (4 mV of nbias)
UNITS = (0, 1, 2, 4, 8, 16, 32)    # deck g: code 0 and each bit alone
CHECKS = (63,)                     # deck g: a whole code against the sum of its bits
N_TOL = 5e-11                      # deck g: sums against whole codes, A
D_G = 5e-3                         # deck w: the filter's drives, V (0.03 % short of small-signal G)
VF = (-0.0015, 0.0, 0.0015, 0.003)  # deck w: nbias about V1(code) for the filter's G, V (V0 inside)
F_AC = 63095.734448                # deck c: Hz
C_BLK = 1.0                        # deck c: DC block, F (2.5 uOhm at F_AC)
L_HOLD = 1e6                       # deck c: DC holds, H (4e11 Ohm at F_AC)
T_EXTRA = 40e-6                    # deck w: the ramp runs on past the capture edge to the trip
T_SETTLE = 250e-6                  # deck w: nbias settling after done (cal_en = 0)
W_TMAX = 1e-6                      # deck w: the transient's largest step (2 us stopped at time
                                   # step too small where the comparator trips, at all three corners)

HEAD = """.include {root}/circuits/filter.spice
.include {root}/circuits/replica.spice
.include {root}/circuits/laoris.spice
* the top instance first: every deck of the run draws the same devices
Xip   vdd 0 inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp laoris
Vdd   vdd 0 {vdd}
Iref  iref 0 100n                       ; the chip sinks Iref = 100 nA out of the iref pin
Ecm   hcm 0 xip.vcm 0 1                 ; bench copy of vcm for holds and drives
Vcms  cms 0 {vdd/2}                     ; the preamplifier's CM
Clp   outp 0 0.5p                       ; the next stage, 0.5 pF a side
Cln   outn 0 0.5p
Ccmp  cmp 0 2f                          ; the SAR's synchroniser input
"""
# 1 pS from every node (rshunt) keeps the MOhm-GOhm nodes from false DC points
OPTIONS = """.option method=gear reltol=1e-4 rshunt=1e12
.nodeset v(xip.vcm)={vdd/2} v(xip.vrefp)={13*vdd/24} v(xip.vrefn)={11*vdd/24} v(xip.vip)={49*vdd/96} v(xip.vin)={47*vdd/96}
"""


def code_sources(code):
    return "".join("Vb%d   b%d 0 {vdd*%d}\n" % (k, k, (code >> k) & 1) for k in range(5, -1, -1))


def fp_lines(fp):
    return "".join("let %s = @%s[w]\nprint %s\n" % (k, dev, k) for k, dev in sorted(fp.items()))


def pwl_of(values):
    """A B-source expression: values[k] at the sweep's position v(s) = k."""
    return "pwl(v(s)," + ",".join("%d,%.9g" % (k, v) for k, v in enumerate(values)) + ")"


def control(fp, body):
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + fp_lines(fp) + body + \
        ".endc\n.end\n"


def steps(pts, target, keys):
    """Append target to pts (lists of numbers by position), with steps on the way so that no key
    moves more than its limit {index: step} at once: an abrupt change of nbias, chop or cal_en in
    a DC step of this circuit fell to gmin stepping (about 10 s a point)."""
    if pts:
        last = pts[-1]
        n = max([1] + [int(math.ceil(abs(target[i] - last[i]) / lim - 1e-9)) for i, lim in keys.items()])
        for k in range(1, n):
            pts.append([last[i] + (target[i] - last[i]) * k / n if i in keys else last[i]
                        for i in range(len(target) - 1)] + [None])
    pts.append(list(target))


def injections():
    """Deck g's bench currents into nbias, A: geometric in the diode's total current (code 0's
    8 units and the bench's), so that nbias steps about 4 mV at every corner, to INJ_TOP."""
    i0 = 8 * LSB_NOM
    n = int(math.ceil(math.log(1 + INJ_TOP / i0) / math.log(INJ_RATIO)))
    return [i0 * (INJ_RATIO ** k - 1) for k in range(n + 1)]


def g_points():
    """Deck g's sweep, a point a step of v(s): [injection, chop, b5 .. b0, tag] (tag None on the
    way); nbias free, driven by the bench current. The replica up the injections at chop = 0 and
    down at chop = 1; then with no injection code 0 and each bit alone, and two whole codes
    against the sum of their bits. chop and the code lines move in steps: a whole step fell to gmin
    stepping (about 10 s a point)."""
    pts = []
    lim = dict([(1, 0.05)] + [(k, 0.2) for k in range(2, 8)])

    def point(i, chop, code, tag):
        steps(pts, [i, chop] + [(code >> k) & 1 for k in range(5, -1, -1)] + [tag], lim)
    inj = injections()
    for k, i in enumerate(inj):
        point(i, 0, 0, ("r0", k))
    for k, i in reversed(list(enumerate(inj))):
        point(i, 1, 0, ("r1", k))
    for c in UNITS + CHECKS:
        point(0.0, 1, c, ("n", c))
    return pts


def deck_g(fp, vdd):
    """cal_en = 1: one DC sweep, a bench current into nbias and the rest set by the sweep's
    position; X, OUT and the plates held at vcm."""
    pts = g_points()
    body = HEAD + "".join("Bb%d   b%d 0 V = %s\n" % (k, k, pwl_of([vdd * p[7 - k] for p in pts]))
                          for k in range(5, -1, -1))
    body += """Vs    s 0 0                             ; the sweep's position
Binj  0 xip.nbias I = %s
Vcal  cal_en 0 {vdd}
Virst int_rst 0 0
Bchop chop 0 V = %s
Rsp   cms inp 10k
Rsn   cms inn 10k
Vhxp  xip.xfilt.xp hcm 0                ; X, OUT and the plates held at vcm
Vhxn  xip.xfilt.xn hcm 0
Vhop  outp hcm 0
Vhon  outn hcm 0
Vap   xip.a hcm 0
Vbn   xip.b hcm 0
""" % (pwl_of([p[0] for p in pts]), pwl_of([vdd * p[1] for p in pts]))
    return body + OPTIONS + control(fp, """save v(s) v(xip.nbias) v(xip.pbias) v(xip.vip) v(xip.vin) v(xip.vrefp) v(xip.vrefn) i(vap) i(vbn) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(chop)
dc vs 0 %d 1
let vnb = v(xip.nbias)
let vpb = v(xip.pbias)
let vq = v(xip.vip) - v(xip.vin)
let vref = v(xip.vrefp) - v(xip.vrefn)
let ia = (i(vap) - i(vbn))/2
let ch = v(chop)
let vb5 = v(b5)
let vb4 = v(b4)
let vb3 = v(b3)
let vb2 = v(b2)
let vb1 = v(b1)
let vb0 = v(b0)
wrdata g.txt vnb vpb vq vref ia ch vb5 vb4 vb3 vb2 vb1 vb0
""" % (len(pts) - 1))


def block_port(name, p, n):
    """A port (p, n) through ammeters and a DC block a side to AC sources (set by the runs)."""
    s = ""
    for sd, node in (("p", p), ("n", n)):
        s += "Vm%s%s %s h%s%s 0\nCb%s%s h%s%s s%s%s %g\nVd%s%s s%s%s 0 dc 0 ac 0\n" % (
            name, sd, node, name, sd, name, sd, name, sd, name, sd, C_BLK, name, sd, name, sd)
    return s


def dc_hold(tag, node, to, gain):
    """node held at DC through R (1 mOhm, altered to 1e15 to let go) and L_HOLD to to + gain vdd."""
    return "E%s h%s %s vdd 0 %.9g\nR%s h%s l%s 1m\nL%s l%s %s %g\n" % (
        tag, tag, to, gain, tag, tag, tag, tag, tag, node, L_HOLD)


# deck c: two one-point .ac runs, each port driven (1), held (0) or free (absent). The replica's and
# the filter's ports share a run: they meet only through bias lines held or stiff at F_AC.
CAP_RUNS = (("ca", dict(p=1, x=1, o=0)), ("cb", dict(p=0, s=1, x=0, o=1)))
PORTS = dict(p=("xip.a", "xip.b"), s=("xip.xrep.outp", "xip.xrep.outn"),
             x=("xip.xfilt.xp", "xip.xfilt.xn"), o=("outp", "outn"))


def deck_c(fp, code, v1):
    """cal_en = 1, nbias held at v1: C_tot and C1 (run ca), Cs and C2 (run cb)."""
    body = HEAD + code_sources(code) + """Vnbf  xip.nbias 0 dc %.9g               ; nbias held
Vcal  cal_en 0 {vdd}
Virst int_rst 0 0
Vchop chop 0 0
Rsp   cms inp 10k
Rsn   cms inn 10k
* the plates at v(a,b) = Vref/2 (mid-ramp), X and OUT at vcm
""" % v1
    body += dc_hold("ha", "xip.a", "hcm", 1 / 48.) + dc_hold("hb", "xip.b", "hcm", -1 / 48.)
    body += dc_hold("hxp", "xip.xfilt.xp", "hcm", 0) + dc_hold("hxn", "xip.xfilt.xn", "hcm", 0)
    body += dc_hold("hop", "outp", "hcm", 0) + dc_hold("hon", "outn", "hcm", 0)
    body += "* ports: ammeters, DC blocks, AC sources\n" + "".join(block_port(k, *PORTS[k]) for k in "psxo")
    ctl = ""
    for tag, drive in CAP_RUNS:
        for k in "psxo":
            amp = drive.get(k)
            cb = C_BLK if amp is not None else 1e-30
            ctl += "alter cb%sp = %g\nalter cb%sn = %g\n" % (k, cb, k, cb)
            ctl += "alter @vd%sp[acmag] = %g\nalter @vd%sn[acmag] = %g\nalter @vd%sn[acphase] = 180\n" % (
                k, (amp or 0) / 2, k, (amp or 0) / 2, k)
        ctl += "save " + " ".join("v(%s) v(%s) i(vm%sp) i(vm%sn)" % (PORTS[k] + (k, k)) for k in "psxo") + "\n"
        ctl += "ac lin 1 %.10g %.10g\n" % (F_AC, F_AC)
        cols = []
        for k in "psxo":
            ctl += "let v%s = v(%s) - v(%s)\nlet i%s = (i(vm%sp) - i(vm%sn))/2\n" % ((k,) + PORTS[k] + (k, k, k))
            for q in ("v", "i"):
                ctl += "let %s%s_re = real(%s%s)\nlet %s%s_im = imag(%s%s)\n" % ((q, k) * 4)
                cols += ["%s%s_re" % (q, k), "%s%s_im" % (q, k)]
        ctl += "wrdata %s.txt %s\ndestroy all\n" % (tag, " ".join(cols))
    return body + OPTIONS + control(fp, ctl)


def f_points(v1):
    """Deck w's DC sweep (cal_en = 1): [nbias, driven (0 none, 1 input, 2 X, 3 OUT), drive, tag],
    the drives +-D_G in turn at VF about v1 (the half unit's V0 lies inside)."""
    pts = [[v1 + VF[0], 0, 0.0, ("rest",)]]
    for k, dv in enumerate(VF):
        for j in range(6):
            steps(pts, [v1 + dv, j // 2 + 1, D_G * (1 - 2 * (j % 2)), ("f%d" % j, k)], {0: 0.004})
    return pts


def timeline():
    """Deck w's transient, s: window A (from the DC point) int_rst falls at T_A; at T_S1 the code
    steps to its neighbour for one trial (70 periods), at T_S2 back (RESET, 4 periods), window C
    from T_C, its plates shorted again 1 us after its capture edge (E); done (cal_en = 0) 2
    periods after C's capture edge; the run stops T_SETTLE later. Window C's ramp stops short of
    the comparator's trip: there a transient once stopped at time step too small."""
    t_a = 20e-6
    t_s1 = t_a + T_WIN + T_EXTRA
    t_s2 = t_s1 + 70 * T_CLK
    t_c = t_s2 + 4 * T_CLK
    t_done = t_c + T_WIN + 2 * T_CLK
    return dict(a=t_a, s1=t_s1, s2=t_s2, c=t_c, e=t_c + T_WIN + 1e-6, done=t_done, stop=t_done + T_SETTLE)


def pwl_time(points, vdd):
    """A PWL source from (time, level 0/1) steps, 20 ns edges."""
    out, last = [(0.0, points[0][1])], points[0][1]
    for t, lv in points[1:]:
        out += [(t, last), (t + 20e-9, lv)]
        last = lv
    return "dc %.6g pwl(%s)" % (vdd * points[0][1], " ".join("%.9g %.6g" % (t, vdd * lv) for t, lv in out))


def deck_w(fp, code, near, v1, p1, vdd, euler=False):
    """Window A at code from its DC point (nbias and pbias from .ic, released at t = 0), its ramp
    on past the capture edge to the comparator's trip; one trial at the neighbouring code near,
    then window C at code again after the SAR's RESET (the bias settling); done (cal_en = 0) and
    nbias settling to the half unit's V0. Then a DC sweep with nbias held about v1 (cal_en = 1):
    the filter's G. euler: first-order gear (backward Euler), the fallback where the transient
    stopped at time step too small."""
    pts = f_points(v1)
    drive = [[p[2] if p[1] == j else 0.0 for p in pts] for j in (1, 2, 3)]
    tl = timeline()
    bits = "".join("Vb%d   b%d 0 %s\n" % (k, k, pwl_time([(0, code >> k & 1), (tl["s1"], near >> k & 1),
                                                          (tl["s2"], code >> k & 1)], vdd)) for k in range(5, -1, -1))
    body = HEAD + bits + """Vs    s 0 0                             ; the DC sweep's position
Vcal  cal_en 0 %(en)s
Vrst  int_rst 0 %(rst)s
Vchop chop 0 %(chop)s
Rnbf  xip.nbias nbh 1e15                ; nbias let go (1 mOhm: held in the DC sweep)
Vnbf  nbh nbs 0
Bnb   nbs 0 V = %(nb)s
Bdi   di 0 V = %(di)s
Bdx   dx 0 V = %(dx)s
Bdo   do 0 V = %(do)s
Einp  inp cms di 0 0.5
Einn  inn cms di 0 -0.5
* X, OUT held at vcm + the drive in the DC sweep only: held by sources in the transient, the
* filter's stack nodes stopped it at time step too small where the comparator trips
Rhxp  xip.xfilt.xp rxp 1e15
Vmxp  rxp hxp 0
Exp   hxp hcm dx 0 0.5
Rhxn  xip.xfilt.xn rxn 1e15
Vmxn  rxn hxn 0
Exn   hxn hcm dx 0 -0.5
Rhop  outp rop 1e15
Vmop  rop hop 0
Eop   hop hcm do 0 0.5
Rhon  outn ron 1e15
Vmon  ron hon 0
Eon   hon hcm do 0 -0.5
Rpa   xip.a hcm 1e15                    ; the plates (held in the DC sweep)
Rpb   xip.b hcm 1e15
.ic v(xip.nbias)=%(v1).9g v(xip.pbias)=%(p1).9g
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xip.xfilt.xp)={vdd/2} v(xip.xfilt.xn)={vdd/2}
""" % dict(v1=v1, p1=p1, en=pwl_time([(0, 1), (tl["done"], 0)], vdd),
           rst=pwl_time([(0, 1), (tl["a"], 0), (tl["s1"], 1), (tl["c"], 0), (tl["e"], 1), (tl["done"], 0)], vdd),
           chop=pwl_time([(0, 0), (tl["a"] + T_WIN / 2, 1), (tl["s1"], 0), (tl["c"] + T_WIN / 2, 1),
                          (tl["done"], 0)], vdd),
           nb=pwl_of([p[0] for p in pts]), di=pwl_of(drive[0]), dx=pwl_of(drive[1]), do=pwl_of(drive[2]))
    options = OPTIONS.replace("method=gear", "method=gear maxord=1") if euler else OPTIONS
    return body + options + control(fp, """save v(xip.a) v(xip.b) v(int_rst) v(chop) v(cmp) v(xip.vrefp) v(xip.vrefn) v(xip.nbias) v(xip.pbias)
tran 0.1u %(stop).9g 0 %(tmax).6g
let vab = v(xip.a) - v(xip.b)
let vth = v(xip.vrefp) - v(xip.vrefn)
let vr = v(int_rst)
let vch = v(chop)
let vc = v(cmp)
let vnb = v(xip.nbias)
let vpb = v(xip.pbias)
wrdata w.txt vab vth vr vch vc vnb vpb
destroy all
alter rnbf = 1m
alter rpa = 1m
alter rpb = 1m
alter rhxp = 1m
alter rhxn = 1m
alter rhop = 1m
alter rhon = 1m
save v(s) v(xip.nbias) i(vmxp) i(vmxn) i(vmop) i(vmon) v(di) v(dx) v(do)
dc vs 0 %(n)d 1
let vnb = v(xip.nbias)
let ix = (i(vmxp) - i(vmxn))/2
let io = (i(vmop) - i(vmon))/2
let vdi = v(di)
let vdx = v(dx)
let vdo = v(do)
wrdata f.txt vnb ix io vdi vdx vdo
""" % dict(stop=tl["stop"], tmax=W_TMAX, n=len(pts) - 1))


def deck_a(fp, code, v0, p0):
    """The filter's response at code, cal_en = 0, nbias free (nodesets from deck n)."""
    body = HEAD + code_sources(code) + """Vcal  cal_en 0 0                        ; after done: half unit on, replica off
Virst int_rst 0 0
Vchop chop 0 0
Vd    d 0 dc 0 ac 1
Einp  inp_s cms d 0 0.5
Einn  inn_s cms d 0 -0.5
Rsp   inp_s inp 10k
Rsn   inn_s inn 10k
Rpa   xip.a hcm 1g                      ; the idle replica's plates: a DC point
Rpb   xip.b hcm 1g
.nodeset v(xip.nbias)=%.9g v(xip.pbias)=%.9g
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xip.xfilt.xp)={vdd/2} v(xip.xfilt.xn)={vdd/2}
""" % (v0, p0) + OPTIONS
    return body + control(fp, """optran 1 1 1 1u 2m 0
save v(d) v(outp) v(outn)
ac dec 100 0.1 1k
let vo = v(outp) - v(outn)
let h_re = real(vo/v(d))
let h_im = imag(vo/v(d))
wrdata a.txt h_re h_im
""")


# -------------------------------------------------------------------------------------------
# RUNNING
# -------------------------------------------------------------------------------------------
def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError("%s is not set: run this through signoff" % name)
    return v


def subckt_lines(text, name):
    m = re.search(r"^\.subckt\s+%s\b.*?$(.*?)^\.ends" % re.escape(name), text, re.M | re.S | re.I)
    if not m:
        raise MeasureError("no subckt %s in the netlist" % name)
    out = []
    for l in m.group(1).splitlines():
        l = l.split(";")[0].rstrip()
        if l.startswith("+") and out:
            out[-1] += l[1:].split()
        elif l.strip() and not l.lstrip().startswith("*"):
            out.append(l.split())
    return out


def instance_of(lines, cell):
    for t in lines:
        if t[0][0] in "xX" and [x for x in t[1:] if "=" not in x][-1].lower() == cell:
            return t[0].lower()
    raise MeasureError("no instance of %s" % cell)


def first_mos(lines):
    for t in lines:
        if t[0][0] in "xX" and len(t) > 5 and t[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            return "%s.n%s" % (t[0].lower(), t[5].lower())
    raise MeasureError("no sg13_lv MOS instance found")


def probe_devices(cells):
    """OSDI names of a device in the filter's and the replica's first gm_cell, dac6 and the
    comparator: their drawn widths fingerprint the draw."""
    circ = ""
    for f in ("filter.spice", "replica.spice", "laoris.spice"):
        with open(os.path.join(ROOT, "circuits", f)) as fh:
            circ += fh.read() + "\n"
    top = subckt_lines(circ, "laoris")
    gm = first_mos(subckt_lines(cells, "gm_cell"))
    return {"fp_filter": "n.xip.%s.%s.%s" % (instance_of(top, "filter"),
                                             instance_of(subckt_lines(circ, "filter"), "gm_cell"), gm),
            "fp_replica": "n.xip.%s.%s.%s" % (instance_of(top, "replica"),
                                              instance_of(subckt_lines(circ, "replica"), "gm_cell"), gm),
            "fp_dac": "n.xip.%s.%s" % (instance_of(top, "dac6"), first_mos(subckt_lines(cells, "dac6"))),
            "fp_cmp": "n.xip.%s.%s" % (instance_of(top, "comparator"),
                                       first_mos(subckt_lines(cells, "comparator")))}


class Run:
    """One run's folder: decks run one at a time, each log checked."""

    def __init__(self, d):
        self.d, self.seconds, self.fps = d, {}, {}
        pdk = env("PDK_ROOT")
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" +
                    "".join("osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/%s.osdi\n" % (pdk, o) for o in OSDI))
        with open(env("SIGNOFF_HEADER")) as f:
            self.header = f.read()
        with open(env("SIGNOFF_NETLIST")) as f:
            self.cells = f.read()
        self.fp = probe_devices(self.cells)

    def deck(self, tag, title, body, transient_op=False):
        path = os.path.join(self.d, "model_%s.spice" % tag)
        with open(path, "w") as f:
            f.write("Laoris model, deck %s: %s\n%s\n%s\n%s" % (tag, title, self.header, self.cells,
                                                              body.replace("{root}", ROOT)))
        t0 = time.time()
        log = os.path.join(self.d, "model_%s.log" % tag)
        with open(log, "w") as f:
            try:
                rc = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path], cwd=self.d, stdout=f, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT_S[tag[0]]).returncode
            except subprocess.TimeoutExpired:
                raise MeasureError("deck %s: ngspice ran past %d s (see model_%s.log)" % (tag, TIMEOUT_S[tag[0]], tag))
        with open(log) as f:
            out = f.read()
        self.seconds[tag] = time.time() - t0
        if rc != 0:
            raise MeasureError("deck %s: ngspice exit %d (see model_%s.log)" % (tag, rc, tag))
        mm.check_log("deck " + tag, out, transient_op)
        self.fps[tag] = {k: lm.read_figure(out, k) for k in self.fp}
        return out

    def table(self, name, cols):
        return mm.read_table(os.path.join(self.d, name), cols)


# -------------------------------------------------------------------------------------------
# READING
# -------------------------------------------------------------------------------------------
BITS = ["vb%d" % k for k in range(5, -1, -1)]


def tagged(t, pts, checks):
    """{tag: row index} of a sweep's table, after checking each row against the point asked for:
    checks is [(column, function of the point)]."""
    if len(t["v-sweep"]) != len(pts):
        raise MeasureError("sweep: %d points, %d expected" % (len(t["v-sweep"]), len(pts)))
    idx = {}
    for k, p in enumerate(pts):
        if abs(t["v-sweep"][k] - k) > 1e-9 or any(abs(t[c][k] - f(p)) > 1e-9 for c, f in checks):
            raise MeasureError("sweep: point %d is not the one asked for" % k)
        if p[-1]:
            idx[p[-1]] = k
    return idx


def read_g(run, vdd):
    """G_R against V, the injection against V (cal_en = 1), and the current each code adds into
    nbias: a bit's is the injection that puts nbias where that bit alone put it. The chop passes
    must land on one nbias, and whole codes where the sum of their bits says."""
    pts = g_points()
    t = run.table("g.txt", ["v-sweep", "vnb", "vpb", "vq", "vref", "ia", "ch"] + BITS)
    idx = tagged(t, pts, [("ch", lambda p: vdd * p[1])] + [(b, lambda p, j=j: vdd * p[2 + j]) for j, b in enumerate(BITS)])

    def col(name, tags):
        return np.array([t[name][idx[x]] for x in tags])
    inj = injections()
    r0, r1 = [("r0", k) for k in range(len(inj))], [("r1", k) for k in range(len(inj))]
    v = col("vnb", r0)
    if np.any(np.diff(v) <= 0) or np.max(np.abs(col("vnb", r1) - v)) > 1e-6:
        raise MeasureError("deck g: nbias does not rise with the injection, or moves with chop")
    out = dict(v=v, inj1=np.array(inj), pb1=col("vpb", r0), vq=float(np.mean(col("vq", r0))),
               vref=float(np.mean(col("vref", r0))))
    out["gr"] = mm.chop_mean_g(col("ia", r0), col("ia", r1), col("vq", r0))
    # code 0's point lands within a few uV of the sweep's first (the chop state): 1e-4 V of slack
    unit = {u: mm.interp(v, out["inj1"], t["vnb"][idx[("n", u)]], slack=1e-4) for u in UNITS}
    if abs(unit[0]) > N_TOL:
        raise MeasureError("deck g: code 0 without injection %.3g A off the injection sweep" % unit[0])
    out["di"] = [sum(unit[1 << k] - unit[0] for k in range(6) if c >> k & 1) for c in range(64)]
    worst = max(abs(mm.interp(v, out["inj1"], t["vnb"][idx[("n", c)]]) - unit[0] - out["di"][c]) for c in CHECKS)
    if worst > N_TOL or np.ptp(col("vq", r0)) > 1e-6:
        raise MeasureError("deck g: codes %s %.3g A off the sum of their bits" % (CHECKS, worst))
    out["n_err"] = worst
    return out


def read_c(run):
    ph = {}
    for tag, drive in CAP_RUNS:
        t = run.table(tag + ".txt", ["frequency"] + ["%s%s_%s" % (q, k, e) for k in "psxo" for q in "vi" for e in ("re", "im")])
        if len(t["frequency"]) != 1 or abs(t["frequency"][0] / F_AC - 1) > 1e-9:
            raise MeasureError("%s: frequencies %s, %.10g Hz expected" % (tag, t["frequency"], F_AC))
        ph[tag] = {q + k: complex(t[q + k + "_re"][0], t[q + k + "_im"][0]) for k in "psxo" for q in "vi"}
        for k, amp in drive.items():
            if abs(ph[tag]["v" + k] - amp) > 1e-6:
                raise MeasureError("%s: port %s at %.6g V, %d V expected" % (tag, k, abs(ph[tag]["v" + k]), amp))
    c = dict(c_tot=mm.cap_from_phasors(ph["ca"]["ip"], ph["ca"]["vp"], F_AC),
             cs=mm.cap_from_phasors(ph["cb"]["is"], ph["cb"]["vs"], F_AC),
             c1=mm.cap_from_phasors(ph["ca"]["ix"], ph["ca"]["vx"], F_AC),
             c2=mm.cap_from_phasors(ph["cb"]["io"], ph["cb"]["vo"], F_AC))
    c["cp"] = c["c_tot"] - c["cs"]
    return c


def read_w(run, vdd, v1):
    """Windows A and C: v(a,b) at their capture edges, and over the threshold where cmp rose in A;
    V0 and pbias where nbias settled after done; the filter's G at V0 from the DC sweep."""
    w = run.table("w.txt", ["time", "vab", "vth", "vr", "vch", "vc", "vnb", "vpb"])
    tm, tl = w["time"], timeline()
    a, c = tm < tl["s1"] - 1e-9, (tm > tl["s2"]) & (tm < tl["e"] - 1e-9)
    vth = float(np.mean(w["vth"][a]))
    out = dict(vth=vth, v_a=mm.window_end(tm[a], w["vab"][a], w["vr"][a], w["vch"][a], vdd / 2, T_WIN),
               v_c=mm.window_end(tm[c], w["vab"][c], w["vr"][c], w["vch"][c], vdd / 2, T_WIN))
    ramp = a & (tm > tl["a"])
    trip = mm.crossings(tm[ramp], w["vc"][ramp], vdd / 2, True)
    if len(trip) != 1 or mm.crossings(tm[ramp], w["vc"][ramp], vdd / 2, False):
        raise MeasureError("window A: cmp rose %d times during the ramp (once expected)" % len(trip))
    out["trip"] = float(np.interp(trip[0], tm, w["vab"])) - vth
    end = tm >= tm[-1] - T_SETTLE / 4             # nbias settled: within 10 uV over the last quarter
    if np.ptp(w["vnb"][end]) > 1e-5:
        raise MeasureError("nbias still moves by %.3g V at the end of the settling" % np.ptp(w["vnb"][end]))
    out["v0"], out["p0"] = float(w["vnb"][-1]), float(w["vpb"][-1])
    pts = f_points(v1)
    t = run.table("f.txt", ["v-sweep", "vnb", "ix", "io", "vdi", "vdx", "vdo"])
    idx = tagged(t, pts, [("vnb", lambda p: p[0])] +
                 [(c, lambda p, j=j: p[2] if p[1] == j else 0.0) for j, c in ((1, "vdi"), (2, "vdx"), (3, "vdo"))])
    f = [[("f%d" % j, k) for k in range(len(VF))] for j in range(6)]

    def col(name, tags):
        return np.array([t[name][idx[x]] for x in tags])
    v = col("vnb", f[0])
    for name, (j, cur, sign) in dict(g1=(0, "ix", 1), gx=(2, "ix", -1), g3=(2, "io", 1), g2=(4, "ix", -1),
                                     g4=(4, "io", -1), gio=(0, "io", 1)).items():
        out[name] = mm.interp(v, sign * mm.odd_g(col(cur, f[j]), col(cur, f[j + 1]), D_G), out["v0"])
    for k in ("g1", "g2", "g3", "g4"):
        mm.positive(k, out[k])
    return out


def write_params(path, p, gr, gf):
    """The model's parameters: scalars p, G_R at every code, the filter's G at the codes in gf
    ({code: {g1..g4, gx}}; has_g says which)."""
    def table(name, vals, what):
        s = "  // %s\n  function automatic real %s(input logic [5:0] c);\n    case (c)\n" % (what, name)
        s += "".join("      6'd%d: %s = %.10e;\n" % (c, name, v) for c, v in sorted(vals.items()))
        return s + "      default: %s = 0.0;\n    endcase\n  endfunction\n" % name
    s = "// Laoris model parameters, written by benches/model.py from one ngspice draw of the\n"
    s += "// whole circuit (%s). SI units.\n" % p["what"]
    for name, what in (("VQ", "replica input v(vip) - v(vin), V"),
                       ("VREF", "comparator threshold v(vrefp) - v(vrefn), V"),
                       ("CP", "C_R plate side, differential, F"),
                       ("CS", "replica cell side of the output chop, F"),
                       ("C1", "X, differential total, F"), ("C2", "OUT, differential total, F"),
                       ("VOS", "comparator trip on the window's ramp over VREF, V"),
                       ("LAG", "comparator lag beyond VOS, s"),
                       ("RESID", "v(a,b) at capture with zero input, / VREF"),
                       ("K_WIN", "the window's end over G_R VQ T / C_R_eff")):
        s += "  localparam real %s = %.10e;  // %s\n" % (name, p[name.lower()], what)
    s += "`ifndef LAORIS_F_SETTLE\n`define LAORIS_F_SETTLE %.10e  // a code step's G left in the next window\n`endif\n" % p["f_settle"]
    s += table("g_r", dict(enumerate(gr)), "replica's chopped mean G at VQ, cal_en = 1, S")
    s += "  function automatic logic has_g(input logic [5:0] c);\n    case (c)\n"
    s += "".join("      6'd%d: has_g = 1'b1;\n" % c for c in sorted(gf))
    s += "      default: has_g = 1'b0;\n    endcase\n  endfunction\n"
    for name, what in (("g1", "G1, cal_en = 0 (half unit on), S"), ("g2", "G2, S"),
                       ("g3", "G3 = G3a + G3b, S"), ("g4", "G4 = G4a + G4b with OUT's own conductance, S"),
                       ("gx", "X's own conductance, S")):
        s += table(name, {c: q[name] for c, q in gf.items()}, what)
    with open(path, "w") as f:
        f.write(s)


def run_model(d):
    """Icarus on the parameters in d: (code, fc_hz, log); fc_hz None where the parameters hold no
    filter G at the code."""
    vvp = os.path.join(d, "laoris_model.vvp")
    cmd = ["iverilog", "-g2012", "-I", d, "-s", "laoris_model_run", "-o", vvp,
           os.path.join(ROOT, "model", "laoris_model.sv"), os.path.join(ROOT, "rtl", "laoris_cal.sv")]
    r = subprocess.run(cmd, cwd=d, capture_output=True, text=True, timeout=TIMEOUT_S["model"])
    if r.returncode != 0 or (r.stdout + r.stderr).strip():
        raise MeasureError("iverilog: exit %d: %s" % (r.returncode, (r.stdout + r.stderr).strip()[:300]))
    r = subprocess.run(["vvp", "-n", vvp], cwd=d, capture_output=True, text=True, timeout=TIMEOUT_S["model"])
    out = r.stdout + r.stderr
    with open(os.path.join(d, "model_icarus.log"), "a") as f:
        f.write(out)
    if r.returncode != 0 or re.search(r"\berror\b|fatal", out, re.I):
        raise MeasureError("model run: exit %d (see model_icarus.log)" % r.returncode)
    code = lm.read_figure(out, "code")
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError("model code %r" % code)
    return int(code), lm.read_figure(out, "fc_hz") if "fc_hz" in out else None, out


def main():
    d = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    run = Run(d)
    t_start = time.time()

    # the replica's G against nbias, nbias at every code (cal_en = 1)
    run.deck("g", "the replica's G and nbias's current, nbias and the outputs held", deck_g(run.fp, vdd))
    g = read_g(run, vdd)
    v1 = mm.nbias_codes(g["v"], g["inj1"], g["di"])
    gr = [float(mm.positive("G_R", mm.interp(g["v"], g["gr"], v))) for v in v1]

    # capacitances at the code that a nominal C_R_eff gives
    c_est = max([c for c in range(64) if gr[c] * g["vq"] * T_WIN / 2.6e-12 <= g["vref"]] or [0])
    run.deck("c", "capacitances at code %d, nbias held" % c_est, deck_c(run.fp, c_est, v1[c_est]))
    c = read_c(run)
    cr_eff = mm.c_r_eff(c["cp"], c["cs"])
    p = dict(what="%s, seed %s" % (env("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED") or "none"),
             vq=g["vq"], vref=g["vref"], cp=c["cp"], cs=c["cs"], c1=c["c1"], c2=c["c2"],
             vos=0.0, lag=0.0, resid=0.0, k_win=1.0, f_settle=0.0)
    params = os.path.join(d, "laoris_model_params.svh")
    write_params(params, p, gr, {})
    code = run_model(d)[0]

    # the window and the filter at the model's code; again if the window's terms moved the code
    windows = []
    while code not in windows and len(windows) < 2:
        near = code + 1 if code < 63 else code - 1
        for euler in (False, True):
            try:
                run.deck("w%d%s" % (code, "e" if euler else ""), "windows at code %d, the bias settling from code %d, "
                         "the filter's G" % (code, near),
                         deck_w(run.fp, code, near, v1[code], mm.interp(g["v"], g["pb1"], v1[code]), vdd, euler))
                break
            except MeasureError as e:
                if euler or "timestep too small" not in str(e).lower():
                    raise
                print("note: deck w at code %d stopped at time step too small; again with backward Euler" % code)
        w = read_w(run, vdd, v1[code])
        per_g = g["vq"] * T_WIN / cr_eff
        p.update(k_win=w["v_a"] / (gr[code] * per_g), vos=w["trip"], vref=w["vth"])
        p["f_settle"] = (w["v_c"] - w["v_a"]) / (p["k_win"] * per_g * (gr[near] - gr[code]))
        if not 0.9 < p["k_win"] < 1.1 or not -0.1 < p["f_settle"] < 0.5:
            raise MeasureError("window at code %d: gain %.4g (0.9..1.1), settling %.4g (-0.1..0.5)"
                               % (code, p["k_win"], p["f_settle"]))
        windows.append(code)
        filt = {k: w[k] for k in ("g1", "g2", "g3", "g4", "gx")}
        write_params(params, p, gr, {code: filt})
        code, fc, mlog = run_model(d)
    if code != windows[-1] or fc is None:
        raise MeasureError("the model's code moved with the window's terms: windows at %s, code %d" % (windows, code))
    fc_check = mm.biquad_fc(filt["g1"], filt["g2"], filt["g3"], filt["g4"], filt["gx"], c["c1"], c["c2"])
    if abs(fc / fc_check - 1) > 1e-4:
        raise MeasureError("model fc %.6g Hz, biquad here %.6g Hz" % (fc, fc_check))

    # corner runs: the transistors' own response at the model's code
    fc_tr = None
    if not sample:
        run.deck("a", "the filter's response at code %d" % code, deck_a(run.fp, code, w["v0"], w["p0"]), True)
        t = run.table("a.txt", ["frequency", "h_re", "h_im"])
        h = t["h_re"] + 1j * t["h_im"]
        k1 = int(np.argmin(np.abs(t["frequency"] - 1.0)))
        lm.check_passband(20 * math.log10(abs(h[k1])), math.degrees(np.angle(h[k1])))
        fc_tr = mm.cutoff_hz(t["frequency"], np.abs(h), 1.0)
    mm.same_draw(run.fps)

    print("fc_hz = %.6g" % fc)
    print("code = %d" % code)
    if fc_tr:
        print("match_pct = %.4g" % (100 * (fc / fc_tr - 1)))
        print("fc_transistor_hz = %.6g" % fc_tr)
    for k in ("g1", "g2", "g3", "g4", "gx"):
        print("%s_ns = %.6g" % (k, 1e9 * filt[k]))
    print("gr_ns = %.6g" % (1e9 * gr[code]))
    print("g_input_to_out_ns = %.4g" % (1e9 * w["gio"]))
    for k in ("c1", "c2", "cp", "cs"):
        print("%s_pf = %.6g" % (k, 1e12 * c[k]))
    print("cr_eff_pf = %.6g" % (1e12 * cr_eff))
    print("cmp_trip_mv = %.5g" % (1e3 * w["trip"]))
    print("window_code = %d" % windows[-1])
    print("window_gain_pct = %.4g" % (100 * (p["k_win"] - 1)))
    print("settle_pct = %.4g" % (100 * p["f_settle"]))
    print("vref_mv = %.6g" % (1e3 * p["vref"]))
    print("vq_mv = %.6g" % (1e3 * g["vq"]))
    print("nbias_mv = %.5g" % (1e3 * v1[code]))
    print("nbias_half_unit_uv = %.4g" % (1e6 * (w["v0"] - v1[code])))
    print("nbias_passes_pa = %.4g" % (1e12 * g["n_err"]))
    for k, line in enumerate(l for l in mlog.splitlines() if l.startswith("trial ")):
        q = dict(x.split("=") for x in line.split()[1:])
        print("trial%d_code = %s" % (k + 1, q["code"]))
        print("trial%d_margin_mv = %.5g" % (k + 1, float(q["v_mv"]) - float(q["thr_mv"])))
    for tag, sec in run.seconds.items():
        print("deck_%s_s = %.0f" % (tag, sec))
    print("ngspice_s = %.0f" % sum(run.seconds.values()))
    print("wall_s = %.0f" % (time.time() - t_start))
    with open(os.path.join(d, "model_tables.csv"), "w") as f:
        f.write("code,v1_mv,gr_ns\n" + "".join("%d,%.5f,%.6g\n" % (k, 1e3 * v1[k], 1e9 * gr[k]) for k in range(64)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.TimeoutExpired, OSError) as e:
        print("model: %s" % e, file=sys.stderr)
        sys.exit(1)
