* dac6: 6-bit bias DAC for the gm_cells, the replica and the comparator.
* I(nbias) = (8 + code + 0.5 while cal_en = 0) x Iref/32, Iref = 100 nA sunk at iref: 26.6 to
* 223 nA. The gm_cell's G goes as I^0.7, so codes 0..63 cover about 0.4x to 1.7x of G at code 22
* (gm_code), where the calibration lands at tt; an LSB is about 2.2 % of G there.
* Outputs: nbias (the DAC sum into a 16-stack NMOS diode) for the cells' NMOS mirrors, and pbias
* (0.38 of the sum, through a 16-stack NMOS mirror of the same form, into a PMOS diode) for the
* cells' PMOS mirrors; both go to the filter's cells, and as nbias_r, pbias_r to the replica.
* Unit: PMOS w=1u l=8u at Iref/32 = 3.125 nA, deep weak inversion (VSG ~0.21 V ff_hot .. ~0.35 V
* ss_cold). sigma(I)/I = 2.2 mV/sqrt(8)/(n UT) ~ 2.4 % at 0 C, so the 31 -> 32 step has
* sigma = sqrt(63) x 2.4 % = 0.19 LSB (DNL <= 0.3 LSB sigma). Each group of like units (reference,
* fixed, each bit) is one multi-finger instance of the group's total area: the kit's mismatch
* model then draws the group's averaged mismatch (Pelgrom on the total area), and groups draw
* independently, which is what the binary steps need; it also keeps the whole-circuit
* transient short.
* Each group is steered (not interrupted) by a PMOS pair: the unit stays in saturation, its drain
* node sits one switch VSG (~0.3-0.45 V) above vss, so the off switch towards nbias has VSG ~ -0.8 V
* and leaks nothing into nbias at ff_hot; units see |VDS| >= 0.6 V at ss, 1.08 V, 0 C. The switches
* towards nbias are narrow (w=0.3u): off, their gate sits at vdd over a drain at nbias, and the
* gate-drain overlap tunnels into nbias in proportion to width. The dump switches need no care.
* Dumped current goes to vss. Supply: Iref, 72.5 steered units, the pbias branch (0.38 of
* I(nbias)) and the 8-unit comparator leg: ~0.55 uA, plus ~25 nA of logic leakage at ff_hot.
* nbias_r joins nbias through an NMOS pass switch while cal_en = 1; while cal_en = 0 it is
* isolated and pulled to vss; the two gates come from a cross-coupled NOR pair with inverter delays
* in its feedback (break before make both ways: nbias is never tied to vss). pbias_r joins pbias
* through a PMOS T-switch on the complements of the same gates and is tied to vdd while cal_en = 0.
.subckt dac6 vdd vss iref b5 b4 b3 b2 b1 b0 cal_en nbias pbias nbias_r pbias_r ibias_cmp
* -- reference: 32 units as one diode at iref (pbias = iref) ---------------------------------
* 32 units so the reference is the same device as every DAC unit: ratio by count, 3.125 nA each.
XPr iref iref vdd vdd sg13_lv_pmos w=32u l=8u ng=32   ; 32 units as one 32-finger instance
* -- 8 fixed units, always on; a permanently-on switch gives them the same drain condition --
* (32 fixed units in the first cut: with G ~ I^0.7 the range then missed G(62)/G(22) >= 1.6)
XPf df iref vdd vdd sg13_lv_pmos w=8u l=8u ng=8   ; 8 units as one 8-finger instance
XSf  nbias vss df vdd sg13_lv_pmos w=0.3u l=0.5u    ; always on: the matched twin of a steering switch
* -- bit 5: 32 units (100 nA), steered to nbias when b5 = 1 ----------------------------
XP5  d5 iref vdd vdd sg13_lv_pmos w=32u l=8u ng=32   ; 32 units as one 32-finger instance
XS5on  nbias b5n d5 vdd sg13_lv_pmos w=0.3u l=0.5u   ; on when b5 = 1 (gate b5n low)
XS5off vss   b5  d5 vdd sg13_lv_pmos w=2u l=0.5u   ; dump when b5 = 0
* -- bit 4: 16 units (50 nA), steered to nbias when b4 = 1 ----------------------------
XP4  d4 iref vdd vdd sg13_lv_pmos w=16u l=8u ng=16   ; 16 units as one 16-finger instance
XS4on  nbias b4n d4 vdd sg13_lv_pmos w=0.3u l=0.5u   ; on when b4 = 1 (gate b4n low)
XS4off vss   b4  d4 vdd sg13_lv_pmos w=2u l=0.5u   ; dump when b4 = 0
* -- bit 3: 8 units (25 nA), steered to nbias when b3 = 1 ----------------------------
XP3  d3 iref vdd vdd sg13_lv_pmos w=8u l=8u ng=8   ; 8 units as one 8-finger instance
XS3on  nbias b3n d3 vdd sg13_lv_pmos w=0.3u l=0.5u   ; on when b3 = 1 (gate b3n low)
XS3off vss   b3  d3 vdd sg13_lv_pmos w=1u l=0.5u   ; dump when b3 = 0
* -- bit 2: 4 units (12.5 nA), steered to nbias when b2 = 1 ----------------------------
XP2  d2 iref vdd vdd sg13_lv_pmos w=4u l=8u ng=4   ; 4 units as one 4-finger instance
XS2on  nbias b2n d2 vdd sg13_lv_pmos w=0.3u l=0.5u   ; on when b2 = 1 (gate b2n low)
XS2off vss   b2  d2 vdd sg13_lv_pmos w=1u l=0.5u   ; dump when b2 = 0
* -- bit 1: 2 units (6.25 nA), steered to nbias when b1 = 1 ----------------------------
XP1  d1 iref vdd vdd sg13_lv_pmos w=2u l=8u ng=2   ; 2 units as one 2-finger instance
XS1on  nbias b1n d1 vdd sg13_lv_pmos w=0.3u l=0.5u   ; on when b1 = 1 (gate b1n low)
XS1off vss   b1  d1 vdd sg13_lv_pmos w=1u l=0.5u   ; dump when b1 = 0
* -- bit 0: 1 unit (3.125 nA), steered to nbias when b0 = 1 ----------------------------
XP0_0 d0 iref vdd vdd sg13_lv_pmos w=1u l=8u
XS0on  nbias b0n d0 vdd sg13_lv_pmos w=0.3u l=0.5u   ; on when b0 = 1 (gate b0n low)
XS0off vss   b0  d0 vdd sg13_lv_pmos w=1u l=0.5u   ; dump when b0 = 0
* -- half unit (Iref/64): two units in series (2 L), to nbias only while cal_en = 0 ----------
* the SAR truncates; the half unit after done turns truncation into rounding (design review R2).
XPh0 dhm iref vdd vdd sg13_lv_pmos w=1u l=8u
XPh1 dh  iref dhm vdd sg13_lv_pmos w=1u l=8u
XShon  nbias cal_en dh vdd sg13_lv_pmos w=0.3u l=0.5u   ; on when cal_en = 0
XShoff vss   enb    dh vdd sg13_lv_pmos w=1u l=0.5u   ; dump when cal_en = 1
* -- comparator bias leg: 8 units (25 nA) from the reference; switched in the comparator (R10).
* The comparator's own bias chain (circuits/comparator.spice) takes 25 nA.
XPc ibias_cmp iref vdd vdd sg13_lv_pmos w=8u l=8u ng=8   ; 8 units (25 nA) as one 8-finger instance
* -- NMOS diode at nbias: 16 series units w=111u l=5u (3 um fingers) ---------------------------------
* The same stack form as the cells' NMOS mirrors of nbias (the I_r sinks: 16 series w=6u, 5.2 nA
* at code 22), so the ratio holds from ss, 0 C to ff, 70 C: a parallel diode of single 5 um units
* against 16-stacks drifted by tens of % over the corners (the kit's lv NMOS does not scale with
* length in weak inversion). Weak inversion: nbias ~0.08 V ff_hot .. ~0.21 V ss_cold.
XNd1 nbias nbias nd2 vss sg13_lv_nmos w=111u l=5u ng=37
XNd2 nd2 nbias nd3 vss sg13_lv_nmos w=111u l=5u ng=37
XNd3 nd3 nbias nd4 vss sg13_lv_nmos w=111u l=5u ng=37
XNd4 nd4 nbias nd5 vss sg13_lv_nmos w=111u l=5u ng=37
XNd5 nd5 nbias nd6 vss sg13_lv_nmos w=111u l=5u ng=37
XNd6 nd6 nbias nd7 vss sg13_lv_nmos w=111u l=5u ng=37
XNd7 nd7 nbias nd8 vss sg13_lv_nmos w=111u l=5u ng=37
XNd8 nd8 nbias nd9 vss sg13_lv_nmos w=111u l=5u ng=37
XNd9 nd9 nbias nd10 vss sg13_lv_nmos w=111u l=5u ng=37
XNd10 nd10 nbias nd11 vss sg13_lv_nmos w=111u l=5u ng=37
XNd11 nd11 nbias nd12 vss sg13_lv_nmos w=111u l=5u ng=37
XNd12 nd12 nbias nd13 vss sg13_lv_nmos w=111u l=5u ng=37
XNd13 nd13 nbias nd14 vss sg13_lv_nmos w=111u l=5u ng=37
XNd14 nd14 nbias nd15 vss sg13_lv_nmos w=111u l=5u ng=37
XNd15 nd15 nbias nd16 vss sg13_lv_nmos w=111u l=5u ng=37
XNd16 nd16 nbias vss vss sg13_lv_nmos w=111u l=5u ng=37
* -- bit complements: static inverters, l=0.5u (leakage at ff_hot well under 1 nA each) -------
XIn5 b5n b5 vss vss sg13_lv_nmos w=0.5u l=0.5u
XIp5 b5n b5 vdd vdd sg13_lv_pmos w=1u l=0.5u
XIn4 b4n b4 vss vss sg13_lv_nmos w=0.5u l=0.5u
XIp4 b4n b4 vdd vdd sg13_lv_pmos w=1u l=0.5u
XIn3 b3n b3 vss vss sg13_lv_nmos w=0.5u l=0.5u
XIp3 b3n b3 vdd vdd sg13_lv_pmos w=1u l=0.5u
XIn2 b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.5u
XIp2 b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.5u
XIn1 b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.5u
XIp1 b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.5u
XIn0 b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.5u
XIp0 b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.5u
XIne enb cal_en vss vss sg13_lv_nmos w=0.5u l=0.5u
XIpe enb cal_en vdd vdd sg13_lv_pmos w=1u l=0.5u
* -- replica bias switch: non-overlapping gates g_on (pass) and g_gnd (ground) --------------
* g_on = NOR(enb, d_gnd), g_gnd = NOR(cal_en, d_on); d_x is g_x delayed by two long-L inverters
* (l=4u), so each gate rises only after the other has fallen and its delayed copy followed: the
* gap is about ten ns both ways at every corner (bench dac_code, bbm_fall_ns / bbm_rise_ns).
XNRona g_on enb vss vss sg13_lv_nmos w=0.5u l=0.5u
XNRonb g_on d_gnd vss vss sg13_lv_nmos w=0.5u l=0.5u
XNRonc onm enb vdd vdd sg13_lv_pmos w=2u l=0.5u
XNRond g_on d_gnd onm vdd sg13_lv_pmos w=2u l=0.5u
XNRgna g_gnd cal_en vss vss sg13_lv_nmos w=0.5u l=0.5u
XNRgnb g_gnd d_on vss vss sg13_lv_nmos w=0.5u l=0.5u
XNRgnc gnm cal_en vdd vdd sg13_lv_pmos w=2u l=0.5u
XNRgnd g_gnd d_on gnm vdd sg13_lv_pmos w=2u l=0.5u
XDnon1 x_on g_on vss vss sg13_lv_nmos w=0.3u l=4u
XDpon1 x_on g_on vdd vdd sg13_lv_pmos w=0.6u l=4u
XDnon2 d_on x_on vss vss sg13_lv_nmos w=0.3u l=4u
XDpon2 d_on x_on vdd vdd sg13_lv_pmos w=0.6u l=4u
XDngn1 x_gnd g_gnd vss vss sg13_lv_nmos w=0.3u l=4u
XDpgn1 x_gnd g_gnd vdd vdd sg13_lv_pmos w=0.6u l=4u
XDngn2 d_gnd x_gnd vss vss sg13_lv_nmos w=0.3u l=4u
XDpgn2 d_gnd x_gnd vdd vdd sg13_lv_pmos w=0.6u l=4u
* Thin-oxide leakage sets these switches (ff_hot, 70 C): an NMOS at VGS = 0 leaks about 1 nA at
* W/L = 0.3, since nbias itself sits only ~0.1 V above vss there, and a gate at vdd tunnels about
* 3.5 nA/um2. Either would move I(nbias) with cal_en by a large part of the half unit. So each
* switch is a T of two minimum NMOS (w=0.15u l=0.5u, 0.075 um2 of gate) whose middle node is
* pulled to vdd while off: the device facing nbias then sits at VGS = -V(nbias) and leaks into
* nbias ~20x less, and only ~0.15 um2 of gate at vdd ever touches nbias. On, each T is a few
* hundred kOhm against ~0.2 pF of replica gates: settled within a microsecond.
XSr1 nbias   g_on  m_on  vss sg13_lv_nmos w=0.15u l=0.5u   ; pass, nbias side
XSr2 m_on    g_on  nbias_r vss sg13_lv_nmos w=0.15u l=0.5u ; pass, replica side
XSrp m_on    g_on  vdd   vdd sg13_lv_pmos w=0.15u l=0.5u   ; middle to vdd while open
XSg1 nbias_r g_gnd m_gnd vss sg13_lv_nmos w=0.15u l=0.5u   ; ground, replica side
XSg2 m_gnd   g_gnd vss   vss sg13_lv_nmos w=0.15u l=0.5u   ; ground, vss side
XSgp m_gnd   g_gnd vdd   vdd sg13_lv_pmos w=0.15u l=0.5u   ; middle to vdd while open
* Gate tunnelling of XSr1 and XSr2 (gate at vdd, channel at nbias) adds ~0.5 nA to nbias at ff_hot
* while cal_en = 1 only. Two like devices with both ends on nbias, gated by g_gnd, add the same
* while cal_en = 0, so the replica and the filter see one I(nbias) per code.
XSd1 nbias   g_gnd nbias vss sg13_lv_nmos w=0.15u l=0.5u   ; twin of XSr1's gate leakage
XSd2 nbias   g_gnd nbias vss sg13_lv_nmos w=0.15u l=0.5u   ; twin of XSr2's gate leakage
* -- pbias: I(nbias) x 42/111 through a 16-stack of the diode's form into a PMOS diode of 28 fingers
* w=0.5u l=40u (the cells' PMOS unit: tails, fold reference and vcn legs are fingers of it) ----
* pbias carries about 3200 um2 of PMOS gate (six cells and this diode): at power-up this branch
* pulls it down from vdd. At x 21/111 into 14 fingers (the same current a finger) the filter's
* X settled 249 us after vdd at ss_cold against 250; at x 42/111 into 28 fingers, 174 us.
XNp1 pbias nbias np2 vss sg13_lv_nmos w=42u l=5u ng=14
XNp2 np2 nbias np3 vss sg13_lv_nmos w=42u l=5u ng=14
XNp3 np3 nbias np4 vss sg13_lv_nmos w=42u l=5u ng=14
XNp4 np4 nbias np5 vss sg13_lv_nmos w=42u l=5u ng=14
XNp5 np5 nbias np6 vss sg13_lv_nmos w=42u l=5u ng=14
XNp6 np6 nbias np7 vss sg13_lv_nmos w=42u l=5u ng=14
XNp7 np7 nbias np8 vss sg13_lv_nmos w=42u l=5u ng=14
XNp8 np8 nbias np9 vss sg13_lv_nmos w=42u l=5u ng=14
XNp9 np9 nbias np10 vss sg13_lv_nmos w=42u l=5u ng=14
XNp10 np10 nbias np11 vss sg13_lv_nmos w=42u l=5u ng=14
XNp11 np11 nbias np12 vss sg13_lv_nmos w=42u l=5u ng=14
XNp12 np12 nbias np13 vss sg13_lv_nmos w=42u l=5u ng=14
XNp13 np13 nbias np14 vss sg13_lv_nmos w=42u l=5u ng=14
XNp14 np14 nbias np15 vss sg13_lv_nmos w=42u l=5u ng=14
XNp15 np15 nbias np16 vss sg13_lv_nmos w=42u l=5u ng=14
XNp16 np16 nbias vss vss sg13_lv_nmos w=42u l=5u ng=14
XPd  pbias pbias vdd vdd sg13_lv_pmos w=14u l=40u ng=28
* -- replica pbias switch: PMOS T from pbias while cal_en = 1, pbias_r to vdd while cal_en = 0 ----
* Minimum gates facing pbias (at most ~0.7 V across their oxide, so their tunnelling is negligible
* against the ~40 nA pbias branch); the T's middle node goes low while open. Its pull-down is a PMOS
* gated by g_on: while the T passes, its gate sits at vdd over a source at pbias (VSG ~ -0.25 V),
* off by a decade more than an NMOS at VGS = 0. An NMOS there sank part of the pbias branch at
* ff_hot while cal_en = 1 only, so the replica's PMOS currents ran above the filter's and the
* search ended a code low (design notes). While open, it holds m_q at about |Vtp|, where XSq1
* still sees VSG = -0.25 V.
XIon g_onb g_on vss vss sg13_lv_nmos w=0.5u l=0.5u
XIop g_onb g_on vdd vdd sg13_lv_pmos w=1u l=0.5u
XIgn g_gndb g_gnd vss vss sg13_lv_nmos w=0.5u l=0.5u
XIgp g_gndb g_gnd vdd vdd sg13_lv_pmos w=1u l=0.5u
XSq1 pbias   g_onb  m_q   vdd sg13_lv_pmos w=0.15u l=0.5u
XSq2 m_q     g_onb  pbias_r vdd sg13_lv_pmos w=0.15u l=0.5u
XSqn m_q     g_on   vss   vdd sg13_lv_pmos w=0.15u l=0.5u   ; pull-down, off while the T passes
XSv1 pbias_r g_gndb m_v   vdd sg13_lv_pmos w=0.15u l=0.5u
XSv2 m_v     g_gndb vdd   vdd sg13_lv_pmos w=0.15u l=0.5u
XSvn m_v     g_gndb vss   vss sg13_lv_nmos w=0.15u l=0.5u
.ends dac6
