# Design notes: failures met, with cause and fix

Each entry names the bench and run that showed it. All figures are schematic (ngspice on the
transistor netlists), from `signoff sim` runs of the development configurations unless stated.

## 2026-12-24 gm_cell: G fell as the internal Gm cell widened
Seen: a single 19 um or 25 um finger of sg13_lv_pmos conducted less than a 12 um one, so G fell as
the degeneration device MB was widened (gm_code, tt).
Cause: the kit's PMOS model misbehaves for very wide single fingers.
Fix: fingers of at most 4.25 um (ng raised instead of w).

## 2026-12-24 gm_cell: G followed the supply
Seen: G = 13.5 nS at ss_cold and 7.1 nS at ff_hot with the degeneration device's well on vdd.
Cause: body effect from vdd moved MB's conductance with the supply, not with the bias.
Fix: MB's well on a replica of the arrays' source; its gate on a diode level shift of the input
common mode.

## 2026-12-24 gm_cell: nbias unit carried 1.4 DAC units (DIBL)
Seen: G(62)/G(22) fell to 1.66 at ff_hot.
Cause: the cell's nbias mirror unit had vdd - VSG on its drain while the DAC diode sits at VGS:
drain-induced barrier lowering of the l = 5 um unit gave 1.22-1.41x the DAC unit current.
Fix: cascode on the nbias unit (gate vcn from its own diode, so start-up has no loop); the unit's
VDS now tracks the DAC diode's.

## 2026-12-24 gm_cell: G moved 2.5 %/mV with input common mode
Seen: the filter's 1 Hz gain came out -0.55 dB.
Cause: MB's gate on vcm while its sources follow the input CM.
Fix: split replica of the arrays' source plus a diode level shift for MB's gate. Gates on inp/inn
were tried and rejected (a cosh term gave -20 % expansion).

## 2026-12-24 gm_cell: output-branch flicker noise
Seen: 14.3 uV/rtHz at 100 Hz with one-unit folds.
Cause: the output current sources' flicker, referred to the input through G = 10 nS.
Fix: series-stacked folds and output sources at small current; now 4.3 uV/rtHz at 100 Hz, with a
1/f corner of 18 Hz (target 10 Hz: still open).

## 2026-12-24 gm_cell: CMFB overshoot 27-44 % and output CM offset up to 53 mV
Seen: CM step response of two cells sharing cmc (dev deck).
Cause: the cmc pole was too low (gate area of the long output stacks); top and fold currents did
not match.
Fix: 2-unit DDA tails and a fixed unit into the cmc diode; cmc diode unit count and fold stack
length trimmed.

## 2026-12-24 filter: X's common-mode loop had 38 deg of phase margin
Seen: pm_x_deg = 38.5 at tt (benches/cmfb.spice, loop broken at cmcx as built).
Cause: C1 floats between xp and xn, so X's CM load was only the cells' junctions, G3's gates and
wiring (about 70 fF a side): the CM loop crossed at 90 kHz, near the cells' own poles. OUT has the
0.5 pF next-stage load and was at 83 deg.
Fix, first try: C1 as 11 floating units plus 2 units (2.5 pF) from each side to vss: pm_x_deg
88.5, but X's CM then slewed for 360 us at power-up (startup, tt: settle_x_us 364.8, a few nA into
2.5 pF).
Fix: 0.5 pF a side to vss (like OUT's load) and a 1.0 pF trimmed floating unit, still 15 pF
differential, all MIM: pm_x_deg 82.6 tt, 83.4 ss_cold, 82.1 ff_hot (cmfb); settle_x_us 118 at tt
(startup). The planted fault tests/faults/cmfb_load_floating.patch is this slip: pm_x_deg 25.4,
28.2, 24.9.

## 2026-12-24 benches: the co-simulated SAR runs once a session
Seen: a second `tran` in one ngspice session left the SAR without ports ("This VVP simulation has
already run and can not be reused"; "mismatched XSPICE/co-simulator input counts").
Cause: Icarus's VVP runtime cannot be restarted inside one process.
Fix: one transient per whole-circuit deck; the start-up bench takes both replica presets in one
run, with a second rst_n pulse in the middle of the search (design review R7). The calibrated
command now fails on that message.

## 2026-12-24 benches: a fixed 1.08 V supply left the DC point unsolved
Seen: whole-loop deck at ss_cold: "timestep too small" at the start.
Cause: the operating point of the whole circuit with vdd fixed at 1.08 V did not converge.
Fix: whole-circuit decks ramp vdd from 0 in 20 us, as the chip does.

## 2026-12-24 gm_cell: the replica's cell was 15 % compressed at Vref
Seen: the whole circuit calibrated to code 31 at tt and the filter's cutoff came out 176 Hz
(calibrated, tt): the replica's ramp reached Vref at code 31, where the filter's small-signal G is
17 % above C_R / T. gm_code's compress_pct (1 - I_out(Vref) / (G Vref), outputs held at vcm) read
14.7 % tt, 15.0 % ss_cold, 15.7 % ff_hot.
Cause: the replica that set the degeneration device's well followed the lower of the two inputs,
so the device conducted harder as the input grew; it had to be strong, which left little
degeneration: the steered current saturated near G x Vref.
Fix: the degeneration device is two parts in parallel: the shared-well part, weakened, and a
split-well pair whose halves each follow one input. Their opposite drifts over the corners hold
compress_pct at -0.48 % tt, +0.41 % ss_cold, -0.42 % ff_hot (gm_code). Cost: the filter's THD at
20 Hz, 100 mVpp rose from 0.25 % to about 0.9 % (G is S-shaped over +-50 mV); the stretch row
(0.5 %) is missed.

## 2026-12-24 gm_cell, dac6, comparator: 21 minutes for the 20 ms whole-circuit run
Seen: the calibration deck took 21 min at tt (about 950 PSP devices; each of the 5120 clock
edges costs a burst of small steps).
Cause: unit devices drawn as separate instances (128 in each gm_cell, 198 in dac6, 63 in the
comparator).
Fix: each group of like parallel units is one multi-finger instance of the same total area (the
kit's mismatch model then draws the group's averaged mismatch); PMOS series stacks became one long
channel (within 1.2 % of the stack's current). NMOS series stacks stay: in this kit a single NMOS
channel longer than 5 um carries 2.4-6.3 times the current of the stack of 5 um units, and
merging the fold sinks cut the cell's gain from 70.6 to 46 dB.

## 2026-12-24 dac6: half unit 1.23 nA at tt, -2.6 nA at ff_hot
Seen: dac_code half_na.
Cause: the replica-bias switch NMOS leaked about 1 nA at VGS = 0 (nbias only ~0.1 V above vss at
ff_hot), and its gate tunnelled about 3.5 nA/um2 at vdd into nbias.
Fix: T-switches with the middle node pulled to vdd, minimum-size gates, two gate-leak twins
switched by the ground gate: 1.52-1.58 nA (target 1.5625).

## 2026-12-24 comparator: gain of 5, lag 20 us
Seen: cmp_lag, first cut.
Cause: the pairs took (a, b) and (vrefp, vrefn), so each sat 100 mV off balance at the threshold,
outside a weak-inversion pair's linear range.
Fix: pairs take (a, vrefp) and (b, vrefn): both balanced at the threshold.

## 2026-12-24 comparator: lag 2.60 us at ss_cold, 2.72 us at ff_hot (limit 2.5)
Seen: cmp_lag with a 25 nA bias leg.
Tries: 31 nA leg: 2.30 tt, 2.53 ss_cold, 2.47 ff_hot; 37.5 nA: 2.18 tt, 2.54 ss_cold, 2.32
ff_hot. At ss_cold the second stage's node, pulled from a rail by about 25 nA into 8 fF, now sets
the lag, not the first stage.
Kept: 31 nA. Still open at ss_cold (listed in signoff/pending): bias the second stage's node near
the inverter's trip point, or add a low-gain stage before the inverter.

## 2026-12-24 filter: OUT carried 7 % more capacitance than X and C_R
Seen: caps bench at tt: OUT's total 7.2 % above its 6 units, X 1.1 %, C_R 0.8 %: a -3.4 %
cutoff error after calibration.
Cause: OUT alone carries the next stage (0.5 pF a side) and the inputs of G2 and G4.
Fix: one of C2's six units trimmed (c2trim). At 0.75 pF the spread was 0.55 % tt but 1.16 % at
ss_cold (the fixed load against cap_cmim +10 %); at 0.77 pF it is 0.30 % tt, 0.91 % ss_cold,
0.93 % ff_hot, and the cutoff error from the capacitances -0.12 %, +0.26 %, -0.64 % (caps). OUT's
non-MIM share is still 7.0-8.8 % of its MIM against the 5 % rule (listed in signoff/pending).

# The redesign after the first cut's review

Figures below are schematic, tt unless named, from development runs of the block benches
(`signoff sim` or plain ngspice decks on the same netlists); the final figures are in the README
and docs/review.md with the runs that made them.

## 2026-12-24 filter: input-referred noise 917-1227 uVrms against 800
Seen: the first cut's noise row read the output noise over the passband gain; ngspice's
inoise_total (the specification's figure) was 917-1227 uVrms (design review R15).
Cause: G3 and G4's noise is referred to the input through C1 s / G, so above 106 Hz it dominates;
the folded cell put 4.2 nA of fold and 2.6 nA of top current against 1.6 nA of array current into
the output branch (about 4 uV/rtHz).
Fix: G and every capacitor scaled by 2 (G = 20 nS, C1 = C2 = 30 pF, with G3 and G4 each two cells
in parallel: the dominant term falls by sqrt(2) again), and a cell whose output branch carries
little besides the signal-bearing array current (top current 1.6 nA against 5.3 nA). The row now
reads inoise_total: 468 uVrms at tt (calibrated bench).

## 2026-12-24 gm_cell: the replica's G at Vref was nulled, not linear (R16)
Seen: in the first cut, I(Vref)/(G Vref) was held within 0.5 % at the three CI corners by two
degeneration parts of opposite drift; a crossing read -5.5 %.
Fix: the replica integrates Vref/4 (ladder taps vip, vin) onto C_R = 2 units while the comparator
still judges Vref, so the cell works at a quarter of the swing; the degeneration device MB is a
strong-inversion PMOS resistor referred to its own midpoint by the diode MR (square law: linear to
first order). compress_pct is 0.14-0.42 % over process x supply x temperature (gm_code), not a
null of two drifts.

## 2026-12-24 gm_cell: the split reference diode made the cell compress
Seen: with MR as two halves from sa and sb into g, compress_pct rose with MB's width (0.26 % to
0.78 % at Vref/4) and with I_r.
Cause: two diodes from sa and sb put g at the higher of the two sources (the quadratic mean in
strong inversion): MB's overdrive fell as |vd| grew.
Fix: one diode MR from MB's own midpoint sm, which sits at the sources' average.

## 2026-12-24 gm_cell: a narrow degeneration device carried 3 % of G mismatch
Seen: five cells on one bias, 20 seeds: 3.7 % sigma a cell; with each group's mismatch alone, MB
gave 3.0 %, the bias entry 2.1 %, MR and its sink 1.0 % (first draft of the redesign).
Cause: MB was two w=0.11u devices: the kit's absolute width sigma (4 nm) is 3.6 % of that; the
bias entered each cell through one 5 um2 weak-inversion NMOS.
Fix: MB and MR as chains of w=1u units; the tails mirror dac6's pbias directly (PMOS, 140 um2);
the I_r sink a 480 um2 stack. 0.33 % a cell now (arrays 0.28, sink 0.20).

## 2026-12-24 gm_cell: array units out of saturation at ff_hot (non-folded output)
Seen: with the arrays' output units straight into the outputs, gm_code's headroom margin was
19 mV at ff, 1.32 V, 70 C with 50 mV inputs, and the DC gain 25 dB at ff, 70 C.
Cause: the units' VSD is their own VSG, 0.12-0.15 V at ff, 70 C (4 UT is 0.12 V); raising it
costs the tails' headroom at ss, 1.08 V, 0 C.
Fix: folded output (the arrays' drains at ~0.26 V) with a small top current; margin now 81 mV or
more, DC gain 54-61 dB.

## 2026-12-24 gm_cell: common-mode loop at 36-50 deg with the CMFB on the fold sinks
Seen: cmfb bench, folded cell, CMFB acting on the fold sinks: phase margin 36.6 deg (replica)
to 50 deg (X).
Cause: the fold node (1/gm of a cascode at 1.8 nA) sat in the CM loop, a pole near the crossover.
Fix: the CMFB acts on the top sources (PMOS diode cmc, NMOS DDA pairs), whose drains are the
outputs; the diode carries 5.5x a top's current so cmc's pole stays above the crossover:
64-73 deg.

## 2026-12-24 gm_cell: output CM off by -86 to +60 mV over the corners
Seen: cmfb bench operating points with the fold sinks mirrored from nbias.
Cause: nbias-derived (NMOS stack) and pbias-derived (PMOS) currents drift apart by 50 % from
ss, 0 C to ff, 70 C; the CMFB's range went to the drift.
Fix: the fold sinks mirror a local diode fed by pbias units, and dac6's nbias diode and the cells'
NMOS mirrors share one stack form (16 series units); the output CM is within 14 mV of vcm over
process x supply x temperature (single-cell bench).

## 2026-12-24 benches: false DC points of the whole circuit
Seen: the filter's .ac at ss, 0 C gave a 1 Hz gain of 0.005; the operating point had vcm at
0.245 V. Warnings "singular matrix: check nodes xlad..." and gmin stepping failures.
Cause: ngspice's DC solver settled on a non-physical point of the MOhm ladder and the
weak-inversion cells.
Fix: `.option method=gear reltol=1e-4` and `.nodeset` of the ladder taps and the filter nodes in
every deck that takes a DC point of the whole circuit; the calibrated command's passband check
refuses a run whose point is false.

## 2026-12-24 benches: the calibration deck timed out in CI (30 min at tt)
Seen: the CI run of the redesign stopped the calibration deck at its 30-minute limit at tt;
a development run at tt took 16 min.
Cause: the bench clock was a free-running PWL source gated off by a behavioural source after
n_clk periods. ngspice keeps every corner of the free-running source as a breakpoint to the end
of the run, and restarts its time step small after each: the 16 ms of tone after done ran at the
clock's step.
Fix: the clock is one PULSE source with n_clk pulses (benches/laoris_sar.inc), so its
breakpoints end with it: 12 min 26 s at tt (development run). Trap met on the way: a PULSE with a
flat top of width 0 takes the default width (the whole period) and holds the clock high; the top
is 1 ps wide.

## 2026-12-24 benches: start-up stalls at ss_cold
Seen: the start-up and calibration decks stalled at ss_cold (time step collapsed near 10.9 us,
vdd at 0.59 V) with an ideal 100 nA Iref sink, and again at the preset of the replica's outputs.
Cause: an ideal sink from t = 0 drags iref below ground while vdd is still coming up; the preset
was a voltage source switched in and out by a PWL time point, a discontinuity at a MOhm node.
Fix: Iref is a behavioural sink that comes up with the supply and softly to zero below 0 V
(1 - exp(-v/25 mV)); the preset is a switch (`Esw`) with a finite on-resistance.

## 2026-12-24 dac6: pbias came up slowly at ss_cold
Seen: startup bench, ss_cold: the worst output CM settled 272.9 us after cal_en (limit 250) in
the CI run of the redesign.
Cause: pbias carries about 3200 um2 of PMOS gate (six cells and dac6's diode); at power-up
dac6's pbias branch alone pulls it down from vdd.
Fix: the branch doubled at the same current a finger (x 42/111 of I(nbias) into a PMOS diode of
28 fingers instead of x 21/111 into 14): 177.7 us at ss_cold, 148.8 us at tt (development runs).

## 2026-12-24 benches: false DC points at ss, 1.32 V, 0 C and in dac_code
Seen: the calibrated command's .ac at ss_cold read a 1 Hz gain of -126.8 dB (CI run of the
redesign); dac_code read its half unit from a point where the bias nodes floated.
Cause: the whole-circuit DC point has nodes of MOhm to GOhm (ladder, bias gates, weak-inversion
cells), where ngspice's Newton iteration and gmin stepping settled on non-physical points.
Fix: `.option rshunt=1e12` (1 pS from every node, against 20 nS) in every deck that takes a DC
point of the whole circuit or of dac6, and the operating point by a short transient ramp
(`optran`) in the calibrated command's ac, noise and thd decks; the passband check refuses a run
whose log says source stepping failed.

## 2026-12-24 replica: CM loop at 47.4 deg at ff_hot
Seen: cmfb bench, ff_hot, CI run of the redesign: the replica's CM loop had 47.36 deg (limit 50).
Cause: the comparator's bootstrapped inputs took almost all the plates' capacitance to ground off
the replica's CM loop, leaving its crossover near the cmc pole.
Fix: 0.25 pF of MIM from each plate to vss (C_R's trimmed unit takes the differential share):
73.2 deg at ff_hot (development run).

## 2026-12-24 benches: dac_code called dac6 with the old ports
Seen: CI run of the redesign: "Too few parameters for subcircuit type dac6" in dac_code.
Cause: dac6 gained pbias and pbias_r; the bench's instance was not updated.
Fix: the bench instance follows the port list; dac_code reads the half unit again (1.569 nA tt,
1.568 ss_cold, development runs).

## 2026-12-24 comparator: the filter's CM lagged vcm by 29 mV at done
Seen: calibration, tt: done_cm_step 28.8 mV against 20 (development run). At done the whole
ladder rose ~37 mV in 0.5 us (vrefp 83 mV) and decayed with ~25 us; the filter's CM followed late.
Cause: a bench with the replica's and then the comparator's ladder connections moved to ideal
sources showed the comparator as the source (ocm error 24.6 mV with it on the ladder, 6.5 mV
without): when cal_en falls, its pair wells wa, wb step ~0.35 V to vdd, and through the
reference devices' gate-to-well capacitance and the tap-cancellation MIMs put ~0.25 pC on the
taps (5 x 1.25 pF of decoupling).
Fix: NMOS switches between the taps and the reference gates (with their MIMs) open while cal_en
is still high enough to keep XPwa, XPwb off; the charge stays on the comparator's side: 6.6 mV in
the same bench. Calibration deck: done_cm_step 8.3 mV tt, 16.5 ss_cold, 3.6 ff_hot (development
runs); at ss_cold 14 mV of it is the filter's static output CM offset from vcm, not the step.

## 2026-12-24 benches: the transient operating point with ramped sources found a second point
Seen: calibrated, tt, after the comparator's reference switches went in: cutoff 45.7 Hz, THD
23 %, noise 6.9e7 uVrms; at ss_cold 42.7 Hz (development runs). Gmin and source stepping had
failed and the operating point came from `optran 1 1 1 1u 2m 500u`: nbias 72 mV, a tail current
of 0.18 nA (a plain DC solve of the same netlist before the change: nbias 151 mV, 1.28 nA).
Cause: with the sources ramped over 0.5 ms the transient op settles on another point, and stays
there after 10 ms; a transient from zero with the sources at their values from the start (uic),
and the transient op without the ramp, both reach nbias 151 mV within 0.5 ms.
Fix: `optran 1 1 1 1u 2m 0` in the calibrated command's decks and the model bench. That the
circuit holds a second point under a slow common ramp of every source is not analysed yet (the
start-up bench, with the supply's 20 us ramp and Iref coming up with it, reaches the intended
point at tt, ss_cold and ff_hot); it stands in signoff/pending.

## 2026-12-24 calibration: the cutoff at ff_hot is 5.7 % low (fixed; 3.5 % low after the fix)
Seen: calibrated, ff_hot: code 18, cutoff 141.5 Hz against 150 +-5 % (tt: code 21, 148.7 Hz;
development runs, extracted gm_cell). The calibration deck at ff_hot also ends at code 18, with
the comparator's reference switches and without them (the first cut's comparator, same deck), so
they are not the cause. From the .ac at codes 18 and 32, code 20 would give about 149 Hz: the
search ends two codes (about 4.5 % of G) low.
What is known: with every filter and replica node held at vcm (DC, cal_en = 1, code 20), the
replica's G over its Vref/4 input is 19.04 nS and the filter's G1 18.70 nS at ff_hot (1.8 %
apart), against 19.59 and 19.59 nS at tt. With the half unit that the filter gets after done
(+1.1 % of G) and the caps bench's tracking (-0.23 %), code 18 should give about 148.6 Hz, not
141.5. The ramp itself (calibration deck's record, trial at code 20) ends at 115.2 mV: with the DC
G_R that is C_R,eff = 2.273 pF, 3.8 % below the 2.363 pF that the caps bench gives for C_R with its
non-MIM load at ff_hot. So the replica's ramp collects about 4 % more charge in transient than its
DC G and capacitance account for; where from (a negative conductance on the plates, charge at the
reset and chop edges, the comparator's bootstrapped inputs) is not located yet.
Second look (plain ngspice decks at ff_hot: one replica window at code 20 with ideal int_rst and
chop, gm_cell as extracted): the window ends at 115.2 mV chopped, 113.5 mV without chop, 114.8 mV
with the comparator taken off the plates; with the replica's inputs tied to vcm it ends at
+2.1 mV with the comparator on the plates and 0.0 mV without. So the comparator puts about 10 pA
of differential current on the plates that the chop cannot cancel (at the window's start pair A's
plate device carries most of its tail and pair B's little; the gate leakage of the 120 um2 input
devices at ff, 70 C is the likely path, not yet confirmed), about 1.9 % of the ramp; the same
current is in the 1.8 % "G_R above G1" of the DC hold above, so those are one effect, not two.
The larger part is on the filter's side: G1 at cal_en = 1 (18.70 nS at code 20), scaled to code
18 with the half unit, and C1 with its non-MIM load (caps bench) predict 146.0 Hz at ff_hot; the
.ac gives 141.5 (-3.1 %), while at tt the same estimate gives 148.8 Hz against 148.7 measured.
So G2, G3 or G4 in the filter differ from G1 at ff_hot by a few %, or X's or OUT's common mode
moves them; not measured yet (the model bench's deck a measures G1-G4 separately; it does not
finish yet).
Third look (plain ngspice decks at ff_hot, extracted gm_cell, DC with the replica in reset):
at the same code the filter's cutoff with cal_en = 1 was 2.4 % above that with cal_en = 0 (code
18: 144.8 against 141.5 Hz), although the half unit that cal_en = 0 adds should move it the other
way. Ammeters in dac6's pbias branch: with cal_en = 0 the PMOS diode carried 35.92 nA against
36.16 nA in the NMOS mirror (0.24 nA net into pbias from elsewhere, not traced); with cal_en = 1, 38.40 against
35.58 nA, so 2.8 nA left pbias through something on at cal_en = 1 only. That was the pull-down of
the replica pbias T's middle node (NMOS w=0.15u l=0.5u at VGS = 0 with 1.07 V across it at ff, 70
C): while the T passes, the middle node is pbias. So the replica's PMOS currents ran about 8 %
above the filter's during the search, and the "G1 at cal_en = 1" of the first look carried the same
error; the filter's G2-G4 were not the cause.
Fix: the pull-down is a PMOS gated by g_on (off with VSG = -0.25 V while the T passes). Result at
ff_hot: pbias diode 35.32 against 35.59 nA in the mirror at cal_en = 1 (0.27 nA, against 0.24 nA
at cal_en = 0); the cutoff at cal_en = 1 now sits half a unit below cal_en = 0 at every code (code
18: 139.8 against 141.5 Hz); the calibrated bench ends at code 19, 144.8 Hz (-3.5 %), and at tt
and ss_cold at code 21, 148.7 and 148.4 Hz as before (development runs of `signoff sim ...
calibrated`, extracted gm_cell). The row is met at the three corners. Guard: the dac_code bench
now prints pbias_track_pct, the pbias branch's current over nbias's with cal_en = 0 against
cal_en = 1 at code 22 (row dac_pbias_tracking, +-0.5 %): -0.02, -0.01 and -0.20 % at tt, ss_cold
and ff_hot after the fix, -7.35 % at ff_hot with the NMOS pull-down put back (development runs).
What is left at ff_hot: one replica window (plain deck) at code 20 ends 0.42 mV above Vref (110.03
mV), and 1.82 mV with the replica's inputs tied, so the comparator's plate current (1.65 % of
Vref) is what turns code 20 down. On the comparator alone at ff_hot (plates held by sources): the
plate whose device carries most of its tail takes 23 pA from its gate, the other 3.5 pA, equal
(8.6 pA) at the balance. The current scales with the input devices' area, not with their length or
width alone (w=80u l=1.5u: 30 pA; w=20u l=6u: 17 pA; w=20u l=3u: 11.5 pA differential at the
window's start), so it cannot be cut without giving up the offset that the area buys. Without it
the search would end at code 20 (148.1 Hz). The 3 % budget at ff_hot is missed by 0.5 % and
stands as a budget line in signoff/pending.

## 2026-12-24 calibration: the cutoff sits 2-4 % low at most crossings (open)
Seen: the crossings run (docs/crossings.md) puts the calibrated cutoff mostly 2-4 % below 150 Hz
against the 3 % budget; the specification's +-5 % row holds at every point run. Plain ngspice
decks (schematic gm_cell; one replica window with ideal int_rst and chop; the filter's .ac at
cal_en = 0) give the continuous code c* at which one window ends exactly at Vref, and the filter's
cutoff at c* - 0.5 (the half unit): 145.7 Hz at tt 1.2 V 27 C, 145.7 at tt 1.08 V 70 C bcs, 145.75
at tt 1.32 V 0 C wcs. By these decks the mapping from the replica's G to the filter's cutoff is
2.8-2.9 % low at all three points (but see below: the window deck is not the calibration
itself). Two terms are measured, at tt:
- the filter's own Q is 0.701 at code 20 (phase -90 deg at f0 = 146.3 Hz, .ac): the -3 dB point
  sits 0.8 % below f0;
- one window at code 21 ends at 100.85 mV, 1.05 % above what the replica cell's DC G (20.06 nS,
  plates held at vcm, chop = 0) and the plates' .ac capacitance with the cell active (2.513 pF)
  give for 500 us (99.8 mV). With the comparator taken off the plates the same comparison gives
  0.7 % (2.475 pF, 19.99 nS, 101.67 mV against 100.97), so 0.35 % of it is the comparator's
  (its plate current and its input capacitance over the ramp) and 0.7 % the replica's own.
The window deck is not the calibration itself: at tt it rejects code 21 by 0.8 mV, while the
SAR-driven calibration keeps 21, so each c* above carries about one code (+-1 %). The model bench's
decks, run one at a time at tt on the extracted gm_cell (development runs: deck a at codes 21 and
32, deck e at code 22), give G1..G4 = 20.33, 20.33, 40.66, 40.83 nS at code 21, C1 30.76 and C2
30.89 pF, the replica's G 20.56 nS at code 22, C_R 2.541 pF with 19.7 fF on the cell side, and a
residual of 0.30 % of Vref; the full biquad on those G and C lands within 0.14 % of the .ac
cutoff, and the SAR's target on them falls near code 21.7, where the filter gives about 149.5 Hz:
the DC and .ac terms leave only about -0.3 % at tt. So most of the 2-4 % at the crossings sits in
the window's transient (the ramp gaining more than DC G T / C, above) and in the decision, which
the model bench's deck e measures (offset, lag, residual) but no run has yet compared point by
point. Not fixed: trimming C_R would centre the figure but null separate terms against each
other. Next: the model bench at the crossings' points, then fix each term where it arises. The
budget line stands in signoff/pending.
Update (2026-12-25): two more findings. (1) The model bench now measures the window's own gain at
the model's code (deck w): K_WIN - 1 = +1.17 % at tt, +1.36 % at ss_cold, -1.23 % at ff_hot, with
the residual at zero input 0.30 / 0.05 / 1.66 % of Vref (development runs at 58903dd): a term that
changes sign between the corners, so a fixed trim of C_R cannot take it out. (2) The code's step
bounds what any fix of the other terms can reach. The search truncates and the half unit rounds,
so the filter's G lands within half a unit of its target, +-50 / code % of G. The crossings
calibrate at codes 14 to 32: +-3.6 % at code 14 and +-3.3 % at 15, where the 10 bcs points at
0 C and the iref 120 nA point land, +-1.6 % at 32. So the 3 % budget at every point needs a finer
step where the code is low (a DAC whose unit covers only the range the corners need, over a fixed
current, or a seventh bit) as well as the terms above; neither is done, since it changes dac6, the
replica's range and the untrimmed code 32. The specification's row (+-5 %) holds at every point.

## 2026-12-24 model bench: deck e's window transient stopped (time step too small)
Seen: deck e at tt, extracted gm_cell: time step too small at 19.94 us, just before int_rst falls
at 20 us (development run).
Cause: int_rst and chop were pwl(time) inside B sources, which give ngspice no breakpoints; the
2 us steps ran into the 20 ns edges. With only int_rst as a PWL source, the run passed 20 us and
stopped at 269 us, before the chop edge.
Fix: both edges on PWL voltage sources, multiplied in the B sources: the window runs in 27 s, all
of deck e in 157 s at code 22 (development runs).

## 2026-12-24 model bench: rshunt undid the L-C holds and capacitance drives
Seen: deck e at tt: "e2: held side not at 0 V (0.355, 0.314)". In deck a the X/OUT holds were off
by 0.996 V, and the C1/C2 drives read 0.003 V instead of 1 V (development runs).
Cause: `.option rshunt=1e12` also puts 1 pS on each L-C branch's inner node, which swings I X at
resonance (about 1 MV at a hold): a series resistance of X^2 / rshunt, 6e4 Ohm for deck e's 63 kHz
branch and 4e8 Ohm for deck a's 79 kHz one.
Fix: a -rshunt resistor on each inner node (the real part of the node's diagonal sums to 0),
switched off with the branches before deck e's DC searches and transients. Deck e's capacitances
read, and deck a reads at codes 21 and 32 (development runs).

## 2026-12-24 model bench: decks a1 and a2 could not finish (fixed)
Seen: at tt on the extracted gm_cell, each code's operating point falls through gmin and source
stepping to the 2 ms transient operating point: 265 s for that alone at code 21, 4 min 42 s for
code 0 in deck a. 32 codes a deck would take about 2.5 h, against its 1200 s.
Tried (development runs, one operating point each): (1) a 0.5 ms transient operating point: 76 s
a point, still too slow for 64 codes; (2) a 10 us step: slower than 1 us; (3) nodesets on the bias
nodes, then on all 634 printed nodes: gmin stepping still failed; (4) no initial iteration
(`optran 0 1 1 ...`): dynamic gmin stepping converged in 18 s at code 21 but failed at codes 0
and 63. ngspice's .ac recomputes the operating point from a cold start, so one code's point cannot
seed the next.
(5) a DC sweep of the code lines with nbias free, at cal_en = 0 and 1, in binary and Gray order,
in 0.05-0.2 code steps, with itl2 = 200: Newton failed at almost every code (a bit's steering
flips within a few mV, so its whole current lands on nbias in one step), 10-13 s of gmin stepping
a code at cal_en = 1 and the 2 ms transient operating point at cal_en = 0; (6) nbias held by a
source and the code stepped in single jumps: 45 s for all 64 codes.
Fix: deck s holds nbias at three voltages from deck b and sweeps the code at each; each code's
nbias is where the current into the free node would be zero (checked against deck b's injection,
14 pA, and against deck e's own operating point at code 22, 4.5 uV). Deck a runs only at the
model's code, its neighbours and code 32 (C1, C2), after the model has run once for its code; the
model runs again with their G1..G4. Only the code-32 deck carries the lossless C1/C2 branches,
which rang through the transient operating point (code 21: 297 s with them, 109 s without). A
fractional sweep step lost one point of 316 to the sweep's floating-point drift: integer steps
only. The whole bench at tt, extracted gm_cell: 10 min 54 s on two cores, model.fc_hz 148.52 Hz at
code 21 (the transistor calibration's code), model.match_pct -0.142 % (two development runs,
identical figures).

## 2026-12-24 benches: the calibrated command's noise deck ran past its limit in the mismatch run
Seen: `signoff sim benches/model.toml calibrated --corner tt --samples 20` ran eight samples side
by side; each calibrated command then runs its ac, ac32, thd and noise decks side by side, so 32
ngspice sessions shared 8 cores and the noise deck of several samples ran past its 600 s
("calibrated: noise: ngspice ran past 600 s"). The code and the ac deck's cutoff were already in
each sample's folder.
Cause: the command's time limits are wall-clock limits sized for the three corners in CI, not for
eight samples at once.
Fix: benches/mismatch_compare.py reads a sample's cutoff from its ac deck's own log when the
command stopped at a later deck, and lists each such sample with the command's last line
(docs/mismatch-transistor.md). The model bench runs its samples with one deck at a time.

## 2026-12-25 model bench: first runs at ss_cold and ff_hot stopped (fixed)
Seen (development runs, extracted gm_cell, one deck at a time, while the 20-sample calibrated run
shared the cores): at ss_cold deck e stopped at its check "e2: held side not at 0 V (8.1e-14,
0.000977)": one side of the replica's cell-side hold sat 0.98 mV off against the check's 1 uV; at
ff_hot deck s ran past its 600 s.
Cause: the hold's L-C branch (next note); deck s at ff_hot was not re-examined: it finished in
the later runs, which did not share the cores with a mismatch run.
Status: fixed with the next note; the three corners finish (model.match_pct -0.142 / -0.125 /
-0.075 % at tt / ss_cold / ff_hot, development runs of `signoff sim benches/model.toml model` at
commit 58903dd, extracted gm_cell).

## 2026-12-25 model bench: mismatch samples stop at its capacitance holds (fixed)
Seen: `make mismatch-transistor`'s model run (20 fixed seeds at tt, extracted gm_cell): about half
of the samples stop inside the bench, most at deck e's check that the held side of a capacitance
measurement sits at 0 V (residuals from 6 uV to 19 V on a 1 V drive), one with a negative
capacitance, one with the replica's G through nbias 2.8 % off the direct measurement, one with
deck e's ngspice exiting 1 (each listed in docs/mismatch-transistor.md with its log's last line).
The nominal run at tt finishes (model.match_pct -0.142 %).
Cause: not located. The holds are lossless series L-C branches tuned to one frequency point each,
with rshunt cancelled on their inner nodes: with a mismatch draw the .ac solution at those points
is evidently ill-conditioned, since the same branches hold to 1e-13 V in other samples.
Fix: next note. Status: fixed; the 20-sample record is docs/mismatch-transistor.md.

## 2026-12-25 model bench: replica capacitances from three one-point .ac runs
Cause of the two notes above: each hold cancels two reactances of about 1e9 Ohm (a 1e-14 F branch
at 63-100 kHz) and swings its inner node by about 1 MV; in some draws the .ac solution at those
points misses the cancellation by up to volts. The branches also stayed in deck e's netlist
(altered to 1e-30 F) through its later transients, and off their own frequency they loaded the
"free" side: at tt the cell side took 3.3 nA while free, and C_tot read 2.5411 pF.
Fix: the plates and the replica cell's outputs each go through ammeters and a 1 F DC block (2.5
uOhm at 63 kHz against the ports' 1 MOhm) to a source that holds the port (ac 0), drives it (ac
+-0.5 V a side), or is let go (block altered to 1e-30 F); three `ac lin 1` runs at 63.1 kHz give
C_tot (plates driven, cell side free), Cs (cell side driven, plates held) and Cp (plates driven,
cell side held), each on its own operating point (about 9 s at tt). At tt: C_tot 2.5328 pF, Cs
19.75 fF, Cp 2.5130 pF, and Cp + Cs against C_tot within 0.0003 % (0.46 % with the L-C holds);
each port's voltage is checked within 1 uV of its drive. Seeds 7 and 14 of the mismatch run, which
had stopped in deck e, finish (development runs by hand with the samples' headers: model codes 21
and 21, model.match_pct -0.138 and -0.151 %). In the 20-sample run at commit 58903dd every sample finishes,
including seed 17, which had stopped at the check of the replica's G through nbias against its
direct measurement (2.8 % off); that stop was not reproduced by itself, so its cause is not
located.

## 2026-12-25 model bench: the window's own gain and its residual at the model's code
Seen: in the earlier mismatch record the model's code was one above the transistor calibration's
in 5 of the 9 samples read (model minus transistor +2.1 to +2.3 %); the analysis of the low cutoff
(above) had found one window at tt ending 1.05 % above what the cell's DC G and the plates' .ac
capacitance give. At ff_hot deck e's estimated code, where it measured the residual, was 26
against the final 19 (the estimate takes a nominal 2.6 pF C_R).
Cause: the model's ramp used DC G and .ac capacitances only; the window's own gain (the ramp
moves the cell's outputs, the comparator loads the plates) was not in it, and the residual was
taken far from the code where the search decides.
Fix: deck w, in its own ngspice session at the model's first code (DC G and .ac capacitances
alone): one window at zero input (the residual) and one on the ladder's step; K_WIN, the signal
part over G_R VQ T / C_R_eff, scales G_R in the model's ramp, and the model runs again with both.
K_WIN - 1 = +1.17 / +1.36 / -1.23 % and residual 0.30 / 0.05 / 1.66 % of Vref at tt / ss_cold /
ff_hot (development runs at 58903dd). Two slips on the way: the signal window's transient, run
after deck e's DC searches in the same session, stopped at time step too small at 511 us on a node
of the idle filter's G1 cell, while the same window in a fresh session finished (hence a session
of its own, 1 us maximum step, 51 s at tt); and deck w's first version left the plates held at vcm
by deck e's 1 mOhm ammeters, so both windows read zero and K_WIN came out 1e-11, which the bench's
0.9-1.1 check stopped.

## 2026-12-25 SAR: outputs unknown with rst_n low from power-up (design review R23)
Seen: the new reset bench on the SAR as it was: unknown_outputs = 11 (the ten outputs and err).
Cause: the reset acted only on an edge of rst_n; with rst_n low from time 0 Icarus sees none, so
no flop ever took its reset value and the outputs stayed unknown without a clock.
Fix: rst_n reaches only a two-flop synchroniser (asynchronous assert, synchronous release); the
outputs take their reset values from the synchroniser's level, and the SAR's own flops reset
synchronously on it. unknown_outputs = 0 (reset bench). d_cosim now prints one warning at 5 ns
("output scheduled with impossible delay"): the outputs are known from time 0.

## 2026-12-25 SAR: yosys refused the first form of the synchronised reset
Seen: read_slang: "polarity of condition doesn't match edge sensitivity" on an always_ff with
`negedge srst_n` whose if tested srst_n high first.
Fix: the SAR's reset became synchronous on srst_n; the asynchronous assert reaches the outputs
through the level select above. `make synth-check` passes.

## 2026-12-25 SAR: an override held through a reset raised cal_en for two cycles
Seen: while writing the sar bench's override-through-reset case, before any run: ovr_en's
synchroniser was cleared with the SAR, so after a release the SAR started a search for two cycles
before it saw ovr_en.
Fix: recal's and ovr_en's synchronisers are cleared by rst_n itself and run from its release; the
case shows no edge with cal_en high.

## 2026-12-25 SAR: the calibration ends on edge 454, not 452
The architecture counts 452 cycles from the first edge after release; with the two-flop
synchroniser ahead of the SAR, WAIT starts on edge 2, so done rises on edge 454 (3.55 ms at 128
kHz against the specification's 4 ms). WAIT keeps its 32 cycles with cal_en = 1 for the replica's
common mode to settle; the search itself (WAIT and six trials) is still 452 cycles. The
calibration bench reads 3.549 ms at tt (was 3.533 ms).

## 2026-12-25 sar bench: two traps of Icarus 13
Seen: `case` on a string variable failed ("%cmp/u operand width mismatch", the first item always
taken); `$isunknown` on a concatenation of the outputs returned true with every bit 0 or 1 (19
false counts in the schedule case).
Fix: an if/else chain on the case name; unknown bits tested as (^{...}) === 1'bx.

## 2026-12-25 flow: a path from an input straight to an output missed setup
Seen: a draft of the SAR with a combinational code override: -0.78 ns setup slack, half a period
before the inputs and half after the outputs leaving nothing for the path.
Fix: the outputs get a quarter period (they drive analog switches, which take no clock), leaving a
quarter for such a path (flow/constraint.sdc); the override is now registered anyway.

## 2026-12-25 flow: the bench read an empty antenna report
Seen: the flow bench's first run failed: drt_antennas.log is empty when the block is clean.
Fix: the counts are read from the router's own log, and the report file must still exist.

## 2026-12-25 flow: routing on the platform's tracks took twice as long
Seen: global and detailed routing 20 + 55 s on the platform's tracks (off the cells' grid, 5 %
of each layer held back), 7 + 27 s with tracks at 0.48 x 0.42 um and 30 % held back; both clean.
Fix: flow/make_tracks.tcl and flow/fastroute.tcl (signoff's closing notes for the kit); the flow
runs in about 1.5 min. Decap cells are left out of FILL_CELLS (their Metal1 reaches past the rails,
and fill is placed after detailed routing).

## 2026-12-25 model bench: the signal path's DC sweep stalled
Seen: with X and OUT held by sources, a DC sweep of each cell's input fell through gmin and source
stepping to the 2 ms transient op every few steps (60-100 s each); it had not finished after about
270 s (development run, tt).
Cause: the filter's operating points at cal_en = 0 are found only by the transient op.
Fix: slow transient ramps (20 V/s) of the held nodes, rising and falling passes averaged, which
cancels the held node's capacitive current; each cell's G from them agrees with the .ac within
0.1 % (i1..i4_dc_vs_ac_pct at tt). With gmin and source stepping skipped (`optran 1 0 0`) the
transient op went to NaN with the holds on, so deck a keeps `optran 1 1 1`.

## 2026-12-25 model bench: .noise did not run after the transient
Seen: "no data saved for Noise analysis; analysis not run"; the bench exited 1 on its first run.
Cause: the transient's `save` list carried over to .noise.
Fix: `save all` before .noise.

## 2026-12-25 model: the signal path in Icarus was too slow
Seen: case-statement tables in automatic functions cost 200 us of run time a model step.
Fix: the tables are loaded into arrays once, the step tasks are static, and 1/f noise sections
below 10 Hz are stepped every 100 steps: 30 us a step without noise.

## 2026-12-25 model records: the code interpolation missed by 2-3.7 %
Seen: the cutoff at every code with G per DAC unit quadratic through the three nearest measured
codes missed the codes left out by 2-3.7 %; and the return-to-rest check of the sweeps read a
point of the next sweep (the synthetic test caught it).
Fix: log G against log DAC units, a cubic through two measured codes each side: at most 0.58 %
off at the codes left out (docs/model-records.md); 1 ms rests between the sweeps.

## 2026-12-25 startup bench: the second search's first ramp fell after tstop
Seen: the clean-clone CI run of commit b971209: startup gave no value at any corner ("measure tend2
... out of interval").
Cause: with the reset synchroniser, cal_en rises two clock edges after each release, so after the
bench's second release (0.7 ms) int_rst falls at 1.0004 ms, past the deck's 1 ms; the SAR's port
change had been checked with the calibration bench only.
Fix: tstop 1.1 ms. settle_us 151.9 / 175.9 / 145.1 us at tt / ss_cold / ff_hot (extracted,
development run of the startup bench).

## 2026-12-25 benches: four operating points came from ngspice's 10 us transient fallback
Seen: signoff noted it for startup, gm_code, cmp_lag and cmp_offset. In their logs: startup at
ss_cold, at vdd = 0; gm_code at ss_cold, the first point of two sweeps, unsettled (nbias 35 mV
against 213 mV); cmp_lag at ss_cold, the off state with the taps at 75 % of their voltage;
cmp_offset, the sweep step where cmp flips, in 9 of 23 runs (three corners and 20 samples at tt),
a false trip 10 uV off.
Cause: gmin and source stepping fail on dac6's break-before-make latch, on the comparator's off
state (inner nodes left to leakage), on its trip (gain about 1e6 between two sweep points) and on
the circuit at vdd = 0; the fallback then runs only 10 us.
Fix: nodesets on the latches (gm_code); a DC servo on the trip point instead of the two sweeps
(cmp_offset, which no longer prints a hysteresis: the sweeps never read one beyond their 10 uV
step); the off runs from a 0 V supply with cal_en at 200 us (cmp_lag); `uic` (startup). No
fallback at the three corners nor in the 20 samples (development runs, extracted gm_cell). The
figures moved by at most 1 % except the DC gain (59.0 / 59.9 / 55.2 to 59.1 / 60.4 / 56.2 dB, a
current read at the solver's tolerance) and cmp_lag's settle_us (27.6 / 43.8 / 17.9 to 34.6 / 48.3
/ 19.9 us: the off state after a power-up differs from the DC one; no row reads it).

## 2026-12-25 benches: the 72 mV bias point is ngspice's ramped transient op, not the circuit
Seen: nbias 72 mV against 151 mV at tt after `optran ... 500u` (note of 2026-12-24).
Cause: reproduced at code 32 with the calibrated netlist at tt: nbias 75.9 mV with iref at 1.050 V,
where dac6's reference diode cannot carry the sink's 100 nA, so it is not a DC point of the
circuit. The same ramp of every source as a plain transient from zero ends at 162.0 mV. The bias
chain runs one way (sink, reference diode, DAC units, nbias diode, pbias mirror); its only loop is
dac6's latch, which cal_en holds, and the gm_cell's cascode bias is diodes fed by currents. nbias
held at 72 mV (or iref at vdd - 0.1 V) for 1 ms and released returns to 162.0 / 221.4 / 90.6 mV
at tt / ss_cold / ff_hot (transient, development runs).
Fix: none in the circuit. New bench startup_slow at every corner (vdd over 10 ms; iref 1 ms late):
nbias and pbias within 6 uV of a 20 us power-up's, every output CM within 20 mV of vcm at once.
A DC sweep of a forced nbias was stopped after 66 minutes without finishing; it is not needed for
the conclusion.

## 2026-12-25 model bench: a DC step of the whole circuit falls to gmin stepping
Seen: a sweep point with chop, cal_en, a code line or nbias changed at once (nbias held or driven,
outputs held) fell to dynamic gmin stepping, 6-10 s a point; 41 points with chop toggled at every
point took 413 s. A cold point at cal_en = 0 failed gmin and source stepping even with nbias, X,
OUT and the plates held (development runs of the model bench, tt).
Cause: Newton cannot follow from the last point: the chop swaps the cell's nodes, the code lines
steer up to 100 nA at once, and at cal_en = 0 the replica and the comparator are unbiased.
Fix: chop, cal_en, the code lines and the bench current into nbias move in small steps along the
sweep. The filter's G are taken at cal_en = 1 with nbias held at the cal_en = 0 point (pbias
tracks nbias: G within 0.08 % of a cal_en = 0 measurement at tt, sample 1), and V0 comes from a
transient after done. About ten gmin steppings remain in deck g.

## 2026-12-25 model bench: the window's transient stopped at "timestep too small" as cmp rose
Seen: deck w (gear, largest step 2 us) stopped with "Timestep too small ... trouble with node
xip.xfilt.xg1.c1d" just as cmp rose, at tt, ss_cold and ff_hot; X and OUT free or not, itl4 = 100,
gmin = 1e-10 and trap made no difference.
Cause: not located. The node is a stack node of G1's CMFB tail on nbias; the comparator's
regeneration probably reaches nbias through ibias_cmp and iref.
Fix: largest step 1 us, which passed at the three corners and on 22 samples (20 fixed seeds and
two of another seed). Where the error still comes, the deck runs once more with backward Euler
(which passed at tt) and the log says so.

## 2026-12-25 model: the model's cutoff spread was narrower than the circuit's
Seen: over 20 fixed seeds at tt the whole circuit's own calibration had a cutoff sigma of 1.74 %
and the model 1.08 %; the codes differed in samples 3, 9, 14, 18 and 20, by one code each.
Cause: two terms the model lacked, found by rerunning the model in Icarus on each sample's saved
parameters with one term left out. The comparator's trip as the whole circuit draws it, on the
window's own ramp (sigma 0.61 mV against 0.38 mV of the comparator's bench alone): without it 7
of 20 codes differ. And the replica's bias settling after each code step: the SAR's RESET is 4
periods, and nbias_r is still moving towards the new code when the ramp starts, by about 10 % of
the step's G change (F_SETTLE): without it 4 of 20 differ. The calibrated command's trial margins
at tt, sample 1 differ from a window started at DC by about 0.25 mV per code of the step from the
previous trial (-3.7, +2.1, -1.0, +0.5, -0.28 mV).
Fix: the model bench measures both on each sample (deck w: the trip where cmp rises on window A's
ramp; window C after one trial at the next code against window A), and the model uses them: codes
equal in 20 of 20 samples, sigma 1.77 % against the circuit's 1.74 %, model against transistor
-0.28 to +0.15 % (docs/mismatch-transistor.md).

## 2026-12-25 CI: the model bench in CI takes the run past 30 minutes
Seen: the clean-clone CI took 35 min 42 s (commit 4b67719) and 31 min 3 s (commit a73adbc) on 8
cores, against the 30 minutes it aims at; a third (commit 29317e1) took 29 min 32 s. All green,
SIGNOFF PASS.
Cause: the model bench's 23 runs take about 100-122 of a run's 230-256 core-minutes. A sample run
is 3.1-8.3 min on the loaded machine against a goal of about 2: deck g's DC sweep has about ten
points that fall to gmin stepping (100-145 s), and deck w's transient runs at steps of at most
1 us (110-200 s) and is repeated in 7 of 20 samples where the window's terms move the code.
Fix: not yet. Raising or lowering deck g's iteration limit (itl2 400, 25, 10) saved at most 16 %
or cost three times more (tt, sample 1). Open item ci_time.

## 2026-12-25 CI: the locked cutoff, THD and noise rows named a bench that did not print them
Seen: with the locked limits copied as they now stand, the cutoff, thd and noise rows read
calibration.fc_hz, calibration.thd_pct and calibration.noise_uvrms, which the calibration deck did
not print; with the older copy, signoff's lock check failed.
Cause: two benches calibrated the whole circuit at each corner. The filter's figures at its code
came from the second (the calibrated command), which ran a 4 ms calibration of its own before its
.ac, THD and noise decks.
Fix: one command bench, calibration (benches/calibration.py): the tone deck (the calibration, then
the 150 Hz tone to 20 ms), then the .ac at its code and at 32, THD and noise decks side by side at
the code it found. Every figure of the three corners is the same to its printed digits as in the
earlier clean-clone run (commit 4b67719 against commit 2047113); the bench's chain took 15.4-19.1
min a corner, and CI 201.2 core-minutes (27 min 57 s on 8 cores).
