# The Laoris model

`model/laoris_model.sv` is the real-number SystemVerilog model of the replica ramp, the comparator
and the biquad that the specification asks for ("A real-number SystemVerilog model ..."), driven by
the RTL SAR (rtl/laoris_cal.sv) in Icarus. Its command bench `model` (benches/model.py, in
signoff/laoris.toml) takes its parameters from short ngspice decks of the same draw as the run
(corner or mismatch sample), runs the model and prints `model.fc_hz` and, in corner runs,
`model.match_pct`; `signoff run` judges mismatch_cutoff on the 20 samples at tt and
model_agreement at tt, ss_cold and ff_hot.

How a run measures (decks g, c, w and a in the bench's header): no deck of a sample run solves the
whole circuit's cold operating point with cal_en = 0. Deck g drives nbias with a bench current and
holds X, OUT and the plates, so its DC sweep gives the replica's chopped mean G against V(nbias) and
each bit's current, hence V(nbias) at every code; deck c gives the capacitances from two one-point
.ac runs with nbias held; deck w runs the replica's window at the model's code in transient from its
DC point (the window's own gain and the comparator's trip on the window's own ramp), one trial at
the next code and the window again (the bias settling), then cal_en = 0 until nbias settles at the
half unit's point, and a DC sweep of the filter's cells with their outputs held there. Only corner
runs add deck a, the filter's .ac at the model's code (its operating point from the transient op).
The filter's G are measured at cal_en = 1 with nbias held at the cal_en = 0 point: pbias follows
nbias across cal_en, and the G measured at cal_en = 0 (development run, tt sample 1) differ by 0.05
to 0.08 %.

The clean-clone CI run of commit 4b67719 (extracted gm_cell) gave the same figures as the
development runs below: the model ends at code 21 / 21 / 19 at tt / ss_cold / ff_hot,
model.match_pct -0.55 / -0.11 / -0.08 %, and model.fc_hz 143.5-153.3 Hz over the 20 samples.
Development runs (2026-12-25, `signoff sim signoff/laoris.toml model --corner tt,ss_cold,ff_hot
--samples 0`, then `--samples 20`): 5.1 to 5.8 min of ngspice a
corner run; a sample run 196-363 s of ngspice, mean 264 s, three runs side by side on a loaded
machine (deck g 72-112 s, c 16-27 s, w 92-128 s, repeated in 7 of 20 samples where the window's
terms moved the code). Over the 20 samples at tt (`--samples 20`) the model ends at the whole
circuit's own code in 20 of 20 (the calibrated command on the same seeds), model.fc_hz 143.5-153.3
Hz, sigma 1.77 % against the circuit's 1.74 % (docs/mismatch-transistor.md). With the comparator's
trip of the tt corner in every sample 7 of the 20 codes differ, and with F_SETTLE = 0 four.

The signal path's bench (benches/model_path.py, the earlier whole-circuit bench) is outside CI: it
measures the large-signal tables and noise for `make model-records` on the netlists of a model
bench run at each corner. It still finds the comparator's offset by a DC sweep through the trip, which
in the comparator's own bench fell to ngspice's transient fallback at the flipping step in 9 of 23
runs (design notes); it has not been rerun since the model bench was rebuilt.

The signal path. `laoris_filter` (same file) integrates the biquad's state equations in time with
each cell's large-signal current as a table, the nodes' offset currents, and noise currents into
X and OUT (white and 1/f, seeded) fitted to ngspice's .noise output density. benches/model_path.py measures
them in its deck a at the model's code (a slow transient with X and OUT held by sources, then .noise)
and prints each node's offset, the cells' secant G at 100 mV, and the output noise over 0.5 Hz -
1 kHz from the model's record against ngspice's. `laoris_record_run` runs a record file through
it; `laoris_sweep_run` prints the biquad's cutoff at every code the parameters hold.
`make model-records` (benches/model_records.py) writes docs/model-records.md: an ECG-like record
against an ideal 150 Hz Butterworth, and the cutoff at every code at tt, ss_cold and ff_hot.

## Rules the model must follow

1. **The cutoff follows G2 G3 / G4, not one filter Gm.** With C1 dX/dt = G1 Vin - G2 Vout and
   C2 dVout/dt = G3 X - G4 Vout, w0^2 = G2 G3 / (C1 C2) and Q = sqrt(G2 G3 C2 / C1) / G4, so near
   Butterworth the -3 dB point moves with G2 G3 / G4. In each sample the bench measures G1, G2, G3
   and G4 separately (and the replica's G) at the calibrated code, and the model computes the
   cutoff from the full biquad with those four values. The mismatch budget counts the cell match
   as G2 G3 / (G4 G_replica), not as one pair's difference.
2. **Capacitance on the cell side of the replica's output chop switches counts twice.** At the
   mid-window swap it holds +V/2 and is connected to the plate at -V/2, so its charge reverses and
   the ramp ends (1 - 2x) short, x = Cs / (2 C_R) with Cs the per-side capacitance there. The
   model's effective C_R is C_R + C_plate + 2 (Cs / 2), both when it is matched against X and
   OUT and when the model calibrates.
3. **The window is 64 periods exactly** (design review R1): the model's comparator decision is
   taken on the 64th clock edge after int_rst falls, against the comparator's trip as deck w
   measures it on the window's own ramp (offset and lag together; LAG = 0 in the parameters).
5. **The bias settles within RESET.** The SAR changes the code 4 periods before a window; nbias,
   pbias and the cell are still moving when it starts, so a window after a step from code p ends
   as one at G_R(c) + F_SETTLE (G_R(p) - G_R(c)). F_SETTLE is measured at the model's code after
   one code step (about 10 % at tt); the settling after cal_en rises, before the first trial, is
   left out (that trial ends far from its threshold).
4. **Rounding, not truncation** (R2): the filter gets dac6's half unit after done; the replica
   never does.
