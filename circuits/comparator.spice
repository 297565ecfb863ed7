* comparator: continuous-time differential-difference comparator for the calibration ramp.
* cmp = 1 when v(a) - v(b) > v(vrefp) - v(vrefn); cmp = 0, and leakage only, while cal_en = 0.
* Stage 1: pair A compares a with vrefp, pair B compares b with vrefn; at the threshold both pairs
* are balanced, and y - x carries gm ((a - vrefp) - (b - vrefn)) = gm (v(a,b) - v(vrefp,vrefn)).
* Plate loading: each pair's n-well rides on a follower of its plate (the gate-to-well part of the
* input capacitance, the largest in weak inversion, is bootstrapped), the input drains ride on
* cascodes whose gates follow the plate, and nothing on a or b sees the stage-1 outputs.
* Matching: inputs 120 um2 each; x and y loaded by degenerated NMOS sinks on a fixed gate (no
* mirror on the signal path); gain set by small diodes at x, y (stage-1 gain ~22); CM held at the
* sinks' gate level by a differential pair that steers part of the tail current.
* Stage 2: PMOS pair with NMOS mirror; stage 3: NMOS common source density-matched to stage 2's
* mirror diode (trips at stage 2's balance); output through the kit inverter sg13g2_inv_1.
* Bias: ibias_cmp (8 units of dac6's reference, 25 nA) into nbi; the PMOS bias pb is taken from a
* replica of the sink unit on the sinks' gate, so the tails follow the sinks at start-up and their
* ratio (tails 10, sinks 8 PMOS units) is set by counts.
* Sized for a lag of at most 2.5 us on a 0.2 mV/us ramp and an offset sigma of at most 0.7 mV
* (benches cmp_lag and cmp_offset; measured figures in the datasheet).
.subckt comparator vdd vss a b vrefp vrefn ibias_cmp cal_en cmp
* -- enable: cal_en complement (l=0.5u keeps its leakage low); nsw: the sources of the nbi mirrors,
*    opened while off so that no wide NMOS at VGS = 0 faces the supply (ff_hot leakage) ----------
XIen  enb cal_en vss vss sg13_lv_nmos w=0.3u l=0.5u
XIep  enb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XSw   nsw cal_en vss vss sg13_lv_nmos w=4u l=0.5u ng=2     ; ~0.25 uA at < 2 mV drop; off while cal_en = 0
* -- bias: ibias_cmp (25 nA) -> pass switch -> NMOS diode nbi (4 units of 6.25 nA, weak inversion) ---
XSb   nbi cal_en ibias_cmp vss sg13_lv_nmos w=0.5u l=2u     ; passes the leg; l=2u: 3 nA off leakage at ff_hot
XBd   nbi nbi vss vss sg13_lv_nmos w=4u l=5u ng=4            ; diode, 4 units w=1u l=5u
XSbo  nbi enb vss vss sg13_lv_nmos w=0.3u l=0.5u             ; mirrors off while cal_en = 0
XBm   pb0 nbi nsw vss sg13_lv_nmos w=12u l=5u ng=12          ; 12 units: ~115 nA into pb0 (DIBL at its drain included)
XBp0  pb0 pb0 vdd vdd sg13_lv_pmos w=8u l=4u ng=8             ; PMOS diode, 8 units (~14 nA each, weak inversion)
XSpo0 pb0 cal_en vdd vdd sg13_lv_pmos w=0.3u l=0.5u           ; off while cal_en = 0
XTs   nbs pb0 vdd vdd sg13_lv_pmos w=8u l=4u ng=8             ; 8 units into the sinks' diode: the sink current
* -- sinks' diode and the sinks: 8 units w=8u l=5u in series (the kit's lv NMOS misbehaves above 5 um
*    a channel) over 1.18 MOhm of rhigh, ~0.13 V at 115 nA: gm R ~3, so each sink's current sigma
*    is ~0.2 % (320 um2 of gate: 0.7 %, rhigh 1800 um2: 0.15 %) instead of 0.4 % undegenerated.
*    The sinks carry the whole pair current and refer to the input as 2 n UT x their mismatch.
XSd1  nbs nbs sd1 vss sg13_lv_nmos w=8u l=5u ng=2          ; diode; its mismatch is common to both sinks
XSd2  sd1 nbs sd2 vss sg13_lv_nmos w=8u l=5u ng=2
XSd3  sd2 nbs sd3 vss sg13_lv_nmos w=8u l=5u ng=2
XSd4  sd3 nbs sd4 vss sg13_lv_nmos w=8u l=5u ng=2
XSd5  sd4 nbs sd5 vss sg13_lv_nmos w=8u l=5u ng=2
XSd6  sd5 nbs sd6 vss sg13_lv_nmos w=8u l=5u ng=2
XSd7  sd6 nbs sd7 vss sg13_lv_nmos w=8u l=5u ng=2
XSd8  sd7 nbs rsd vss sg13_lv_nmos w=8u l=5u ng=2
XRsd  rsd vss vss rhigh w=1.5u l=1200u                        ; same geometry as the sinks' (a 6 % value error moved x, y into triode)
XSx1  x nbs sx1 vss sg13_lv_nmos w=8u l=5u ng=2            ; sink on x, 115 nA
XSx2  sx1 nbs sx2 vss sg13_lv_nmos w=8u l=5u ng=2
XSx3  sx2 nbs sx3 vss sg13_lv_nmos w=8u l=5u ng=2
XSx4  sx3 nbs sx4 vss sg13_lv_nmos w=8u l=5u ng=2
XSx5  sx4 nbs sx5 vss sg13_lv_nmos w=8u l=5u ng=2
XSx6  sx5 nbs sx6 vss sg13_lv_nmos w=8u l=5u ng=2
XSx7  sx6 nbs sx7 vss sg13_lv_nmos w=8u l=5u ng=2
XSx8  sx7 nbs rsx vss sg13_lv_nmos w=8u l=5u ng=2
XRsx  rsx vss vss rhigh w=1.5u l=1200u
XSy1  y nbs sy1 vss sg13_lv_nmos w=8u l=5u ng=2            ; sink on y, 115 nA
XSy2  sy1 nbs sy2 vss sg13_lv_nmos w=8u l=5u ng=2
XSy3  sy2 nbs sy3 vss sg13_lv_nmos w=8u l=5u ng=2
XSy4  sy3 nbs sy4 vss sg13_lv_nmos w=8u l=5u ng=2
XSy5  sy4 nbs sy5 vss sg13_lv_nmos w=8u l=5u ng=2
XSy6  sy5 nbs sy6 vss sg13_lv_nmos w=8u l=5u ng=2
XSy7  sy6 nbs sy7 vss sg13_lv_nmos w=8u l=5u ng=2
XSy8  sy7 nbs rsy vss sg13_lv_nmos w=8u l=5u ng=2
XRsy  rsy vss vss rhigh w=1.5u l=1200u
XSso  nbs enb vss vss sg13_lv_nmos w=0.3u l=0.5u             ; sinks off while cal_en = 0
* -- pb: a replica sink unit on nbs into the PMOS diode pb, so every PMOS current source comes up
*    with the sinks (the sinks' gate, ~3 pF, is the slowest node; tails ahead of it drove x, y to
*    the rail and kicked the reference taps: 43-53 us start-up). Tails/sinks = 10/8 by counts.
XBt1  pb nbs st1 vss sg13_lv_nmos w=8u l=5u ng=2           ; replica of a sink, ~115 nA into pb
XBt2  st1 nbs st2 vss sg13_lv_nmos w=8u l=5u ng=2
XBt3  st2 nbs st3 vss sg13_lv_nmos w=8u l=5u ng=2
XBt4  st3 nbs st4 vss sg13_lv_nmos w=8u l=5u ng=2
XBt5  st4 nbs st5 vss sg13_lv_nmos w=8u l=5u ng=2
XBt6  st5 nbs st6 vss sg13_lv_nmos w=8u l=5u ng=2
XBt7  st6 nbs st7 vss sg13_lv_nmos w=8u l=5u ng=2
XBt8  st7 nbs rst vss sg13_lv_nmos w=8u l=5u ng=2
XRst  rst vss vss rhigh w=1.5u l=1200u
XBp   pb pb vdd vdd sg13_lv_pmos w=8u l=4u ng=8               ; PMOS diode, 8 units
XSpo  pb cal_en vdd vdd sg13_lv_pmos w=0.3u l=0.5u            ; tails, followers, stages 2 and 3 off while cal_en = 0
* -- tails: 10 units each, 145 nA; their mismatch does not move the trip point (pairs balanced
*    there). VSD 0.18 V at ss, 1.08 V, 0 C with the plates at vcm + 50 mV.
XTa   ta pb vdd vdd sg13_lv_pmos w=10u l=4u ng=10
XTb   tb pb vdd vdd sg13_lv_pmos w=10u l=4u ng=10
* -- reference switches: the reference gates rp, rn and their cancellation MIMs leave the ladder
*    taps while cal_en = 0. At turn-off the wells wa, wb step ~0.35 V up to vdd and, through the
*    gates' Cgb and XAx, XBx, put ~0.25 pC on the taps: the whole ladder rose 37 mV (vrefp 83 mV)
*    and the filter's CM lagged vcm by 29 mV (design review R14). The NMOS opens while cal_en is
*    still above the taps by a threshold, before XPwa, XPwb (cal_en below vdd - |Vtp|) pull the
*    wells up, so that charge stays on rp, rn. While on they carry only the cancellation residual
*    (pA): w=1u keeps R_on in the MOhm range at ss, 1.08 V, 0 C; rp, rn settle within WAIT.
XSrp  rp cal_en vrefp vss sg13_lv_nmos w=1u l=0.13u
XSrn  rn cal_en vrefn vss sg13_lv_nmos w=1u l=0.13u
* -- pair A (a against vrefp) and pair B (b against vrefn). All four w=40u l=3u (120 um2, 4 um
*    fingers): sigma(Vth) 0.2 mV each, about 0.4 mV for the four against the 0.7 mV budget.
*    Weak inversion at 58 nA (VSG 0.24 V tt, 0.31 V ss_cold). L=3u: the channel part of Cgs grows
*    with I L^2 and the overlaps (0.44 fF/um each side) with W; 3 um is the minimum of their sum.
*    Wells on the plate followers wa, wb, not on the tails: Cgb is then bootstrapped, and the
*    reference devices share the well, so their body voltage equals the input's at the threshold.
XAa   da a     ta wa sg13_lv_pmos w=40u l=3u ng=10
XAr   dr rp    ta wa sg13_lv_pmos w=40u l=3u ng=10
XBb   db b     tb wb sg13_lv_pmos w=40u l=3u ng=10
XBr   drn rn    tb wb sg13_lv_pmos w=40u l=3u ng=10
* -- cascodes: gates on ga, gb, which follow the plates, so the input drains move with the tails
*    (half of Cgd_ov bootstrapped) and the stage-1 outputs never reach a, b or the taps (no kickback).
*    VSD of the inputs 0.15 V, of the cascodes 0.20 V at ss_cold.
XAca  x  ga da da sg13_lv_pmos w=4u l=0.5u
XAcr  y  ga dr dr sg13_lv_pmos w=4u l=0.5u
XBcb  y  gb db db sg13_lv_pmos w=4u l=0.5u
XBcr  x  gb drn drn sg13_lv_pmos w=4u l=0.5u
* -- plate followers: a small PMOS, well on its own source, 13 nA (weak inversion); its output wa
*    follows a to ~2 %. Held at vdd while cal_en = 0 (XPwa) with its drain opened (XFsa): it only
*    sources ~30 nA into ~0.9 pF of well, but sinks fast, so at turn-on it falls ~0.15 V instead of
*    rising 0.9 V (ss_cold start-up 59 us without). ga = wa - VSG(XDa), XDa long and narrow for a high current density
*    (w=0.3u l=16u at 16 nA), sets the input devices' VSD.
XFa   fda a wa wa sg13_lv_pmos w=2u l=1u                     ; 0.9 fF overlap on a, the rest bootstrapped
XFsa  fda cal_en vss vss sg13_lv_nmos w=0.5u l=2u            ; opens the follower while off
XPwa  wa cal_en vdd vdd sg13_lv_pmos w=0.3u l=0.5u           ; well to vdd while off
XTfa  wa pb vdd vdd sg13_lv_pmos w=2u l=4u ng=2               ; 2 units, ~29 nA (follower and level shift)
XDa   ga ga wa wa sg13_lv_pmos w=0.3u l=16u
XKa   ga nbi nsw vss sg13_lv_nmos w=2u l=5u ng=2              ; 2 units, 12.5 nA
XFb   fdb b wb wb sg13_lv_pmos w=2u l=1u
XFsb  fdb cal_en vss vss sg13_lv_nmos w=0.5u l=2u
XPwb  wb cal_en vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XTfb  wb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XDb   gb gb wb wb sg13_lv_pmos w=0.3u l=16u
XKb   gb nbi nsw vss sg13_lv_nmos w=2u l=5u ng=2
* -- tap charge cancellation: the reference devices' well and tail follow their own plate, so the
*    ramp pulls ~27 pA through their gate capacitance into each ladder tap (3.5 MOhm): +150 uV on
*    the threshold, 0.8 us of lag. A MIM from each tap to the other plate's follower (which moves
*    the other way) cancels it: 294 fF, residual 4 uV tt, -41 uV ss_cold, +17 uV ff_hot.
XAx   rp wb cap_cmim w=14u l=14u
XBx   rn wa cap_cmim w=14u l=14u
* -- CM of x, y: XQ* sink 14 nA each from the tails (their mismatch only moves tail currents); they
*    are one side of a pair whose other side (XQr) sits on nbs, so x, y settle at ~nbs: the sinks
*    keep VDS = VGS (0.22-0.31 V) at every corner, whatever the tail/sink ratio.
XQxa  ta x qs vss sg13_lv_nmos w=1.2u l=1u
XQya  ta y qs vss sg13_lv_nmos w=1.2u l=1u
XQxb  tb x qs vss sg13_lv_nmos w=1.2u l=1u
XQyb  tb y qs vss sg13_lv_nmos w=1.2u l=1u
XQr   vdd nbs qs vss sg13_lv_nmos w=4.8u l=1u ng=2            ; reference side, ~50 nA to vdd
XQt   qs nbi nsw vss sg13_lv_nmos w=16u l=5u ng=16            ; pair tail, 16 units (100 nA)
* -- gain-setting diodes on x, y, sources on qs (VGS = that of the XQ devices): 2.7 nA each, so
*    stage-1 gain ~22 and its pole ~0.3 us. A finite gain keeps stage 1 from saturating far from
*    the threshold (an integrating stage 1 lagged 7 us). Their mismatch refers to the input as
*    1.41 sigma / gain at any inversion level: 8 um2 each (two w=1u l=4u in series), 0.09 mV.
XMdx1 x x mdx vss sg13_lv_nmos w=1u l=4u
XMdx2 mdx x qs vss sg13_lv_nmos w=1u l=4u
XMdy1 y y mdy vss sg13_lv_nmos w=1u l=4u
XMdy2 mdy y qs vss sg13_lv_nmos w=1u l=4u
* -- stage 2: PMOS pair on x, y (2 um2 each, offset /22 -> 0.08 mV) with an NMOS mirror (two 5 um
*    units in series: its Early voltage sets stage 2's gain); o2 rises when x < y (above threshold).
XT2   t2 pb vdd vdd sg13_lv_pmos w=12u l=4u ng=12             ; 12 units, 175 nA; VSD 0.22 V at ss_cold
XP2a  n2 y t2 t2 sg13_lv_pmos w=2u l=2u
XP2b  o2 x t2 t2 sg13_lv_pmos w=2u l=2u
XN2d1 n2 n2 n2m vss sg13_lv_nmos w=1u l=5u
XN2d2 n2m n2 vss vss sg13_lv_nmos w=1u l=5u
XN2o1 o2 n2 o2m vss sg13_lv_nmos w=1u l=5u
XN2o2 o2m n2 vss vss sg13_lv_nmos w=1u l=5u
XSno  n2 enb vss vss sg13_lv_nmos w=0.3u l=0.5u              ; mirror off while cal_en = 0
XSoo  o2 enb vss vss sg13_lv_nmos w=0.3u l=0.5u              ; o2 low (o3 high, cmp low) while cal_en = 0
* -- stage 3: o3 swings rail to rail for the inverter (stage 2 alone stops at its tail, ~0.6 V,
*    which left the inverter conducting 10 uA). Half the mirror diode's width at a quarter of T2
*    (the diode's density), two units in series like the diode: trips where stage 2 balances
*    (stage 2 + 3 systematic offset 15 uV at ff_hot, 0.1 mV with single units).
XM31  o3 o2 m3m vss sg13_lv_nmos w=0.5u l=5u
XM32  m3m o2 vss vss sg13_lv_nmos w=0.5u l=5u
XT3   o3 pb vdd vdd sg13_lv_pmos w=3u l=4u ng=3               ; 3 units, 44 nA
XSo   o3 cal_en vdd vdd sg13_lv_pmos w=0.3u l=0.5u           ; o3 high (cmp low) while cal_en = 0
* -- output -------------------------------------------------------------------------------------
XOut  cmp o3 vdd vss sg13g2_inv_1
.ends comparator
