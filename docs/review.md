# Review table

One row for each finding of the design review of the plan (R1-R14) and for each case of the
second review (S1-S3, described in "Cases from the second review of the plan" below): the test or run that would show it,
and what that run gave. "Schematic" figures are ngspice on the transistor netlists, from the runs
named; "not run" means exactly that. "signoff run" is the whole run of the project's configuration
in CI (`.ci/run` on a clean clone, 2026-12-24, C2 trimmed to 0.77 pF); "development run" is a
single `signoff sim` of one bench at one corner.

| finding | test or run | result |
|---|---|---|
| R1 synchroniser latency shortens the window | the RTL's first synchroniser flop takes cmp on the 64th edge after int_rst falls (rtl/laoris_cal.sv); in ngspice with the SAR in d_cosim, a cmp edge 63.5 cycles after int_rst falls is captured and one at 64.5 is not (development deck of the harness, tt, ss_cold, ff_hot); the calibrated cutoff at tt (calibrated.fc_hz) | RTL as stated; the 63.5/64.5-cycle check gave code 31 and 63 (bit 5 cleared only for the earlier edge) in a one-off development run, not kept as a project bench; calibrated cutoff 148.3 Hz at tt (-1.1 %), no 3 % high offset (schematic, signoff run) |
| R2 truncating SAR | dac6's half unit while cal_en = 0: `dac_code.half_na` (row dac_half_unit); the sar bench placing G between two codes | half unit 1.57 nA tt, 1.57 ss_cold, 1.52 ff_hot against 1.5625 (schematic, signoff run); the sar bench is not built yet (pending sar_bench) |
| R3 replica offset | the chopped window (circuits/replica.spice); each sample's residual at zero input in the model bench; the mismatch row | chop built and running in every whole-circuit run; residual and mismatch runs not built yet (pending model, mismatch_cutoff) |
| R4 mismatch budget | the mismatch row (model.fc_hz over 20 samples) and each sigma against its budget | not run: the model is not built yet (pending mismatch_cutoff) |
| R5 DAC range centred too high | gm_code G ratios at every corner (rows gm_tracking_high, gm_tracking_low); the crossings run with iref +-20 % | G(62)/G(22) 1.73 tt, 1.73 ss_cold, 1.67 ff_hot (>= 1.6); G(1)/G(22) 0.61, 0.61, 0.65 (<= 0.66); calibrated codes 21, 22, 20 (schematic, signoff run); the crossings run is not done yet (pending crossings) |
| R6 headroom at ss_cold | gm_code.margin_mv at every corner (row gm_headroom) | margin 140 mV tt, 118 ss_cold, 95 ff_hot (>= 50) (schematic, signoff run) |
| R7 replica and comparator start at cal_en | startup bench: replica preset to vdd, then to vss during a second rst_n pulse in the middle of the search, settling measured after each cal_en rise | replica within 20 mV of vcm 36 us (from vdd) and 20 us (from vss) after cal_en at tt; the restarted search runs (startup, tt, development run); settle_us worst of all nodes 118 tt, 154 ss_cold, 110 ff_hot (schematic, signoff run). The restarted search is not followed to done in any bench |
| R8 CMFB measured on a loop not in the filter | cmfb bench: each cmc node broken as built (X, OUT with load, replica with comparator), Blackman's impedance formula | pm X 82.6, OUT 82.9, replica 63.7 deg at tt; least 63.6 (ff_hot) to 65.4 (ss_cold) (schematic, signoff run). First cut had X at 38.5 deg: fixed (Design notes) |
| R9 G4 a negative resistor | calibrated: 1 Hz gain within 1 dB of 0 and phase within 10 deg of 0 before fc is taken (laoris_meas.check_passband, tested) | 1 Hz gain -0.04 dB tt, -0.01 ss_cold, -0.23 ff_hot, phase -0.5 deg at each (schematic, signoff run); the check refuses an inverted or latched filter (tests) |
| R10 comparator bias | dac6's ibias_cmp leg, switched in the comparator; nbias current at one code with cal_en 0 and 1 differs only by the half unit (dac_code) | ibias_cmp leg fixed on dac6's side; nbias current with cal_en 0 and 1 at code 22 differs by the half unit only, 1.57 nA at tt (dac_code, schematic, signoff run) |
| R11 comparator lag on the ramp | cmp_lag bench at every corner (row cmp_lag) | 2.30 us tt, 2.53 ss_cold, 2.47 ff_hot against 2.5: missed at ss_cold, listed in signoff/pending (schematic, signoff run) |
| R12 input devices load the nodes | caps bench: each node's capacitance over its MIM units and their spread (rows caps_non_mim, caps_tracking) | tracking spread 0.30 % tt, 0.91 % ss_cold, 0.93 % ff_hot (<= 1) with C2 trimmed (schematic, signoff run); OUT's non-MIM share 7.0-8.8 % against 5 %: missed, listed in signoff/pending |
| R13 mid-level cmp becomes X | the harness's adc_bridge has one threshold (in_low = in_high = vdd/2), so cmp is 0 or 1 at the capture edge; a sar bench case with cmp at X | bridge as stated; an Icarus case with cmp = X is not built yet (pending sar_bench) |
| R14 cal_en falling shorts nbias | dac6 break-before-make (row dac_break_before_make); filter output CM after done in the calibration run (row done_cm_step) | break-before-make 11.5 ns both ways at tt; output CM error after done 5.5 mV tt, 2.5 ss_cold, 2.5 ff_hot (<= 20) (schematic, signoff run) |
| S1 cutoff follows G2 G3 / G4 | the model with G1..G4 per sample and the full biquad ("The Laoris model", rule 1) | not built yet (pending review_biquad_terms) |
| S2 plate swap reverses cell-side charge | effective C_R counts the cell-side capacitance twice (the replica's header; "The Laoris model", rule 2) | rule written; the transistor calibration includes the effect; the model is not built yet (pending review_chop_charge) |
| S3 replica reset opened its CMFB | int_rst shorts a-b and outp-outn without vcm (circuits/replica.spice); startup bench measures the CMFB from either rail | fixed in the design; replica CM from either rail within 20 mV in 36 us and 20 us at tt (startup, schematic, development run) |

## Cases from the second review of the plan

Three cases found by reading the plan and the specification (no simulation at the time). Each is
kept here in the project's words with what was done about it; the review table
("Review table") carries the test or run for each.

### Case 1: the cutoff follows G2 G3 / G4, not one mean Gm
From C1 dX/dt = G1 Vin - G2 Vout and C2 dVout/dt = G3 X - G4 Vout, w0^2 = G2 G3 / (C1 C2) and
Q = sqrt(G2 G3 C2 / C1) / G4. Near Butterworth the -3 dB point moves as G2 G3 / G4, so a sample
with G2 and G3 2 % high and G1 and G4 2 % low has a cutoff about 6 % high while its mean Gm is
exact. A model with one filter Gm cannot see it, and the mismatch budget that counts one pair's
difference (1.5 %) understates the cutoff's spread against the replica (about 2.1 %).
Held for the plan. Status: not built yet. The model's description ("The Laoris model", rule 1) now
requires G1 to G4 per sample and the full biquad; the case stands on the open list until the
model and its mismatch run exist.

### Case 2: the mid-window plate swap reverses the charge on the cell side of the chop switches
The replica cell's output nodes keep their capacitance (junctions, CMFB sense gates, switch
junctions, wiring) when the chop switches swap the plates. At the swap that capacitance holds
+V/2 and is thrown onto the plate at -V/2: its charge reverses and the ramp ends short by 2 Cs/C_R
of the half-window's swing, so the SAR sets G high. The plan counted that capacitance once.
Held for the plan. Status: the rule is in the replica's description (circuits/replica.spice:
it counts twice in C_R's effective value) and in the model's ("The Laoris model", rule 2). The
transistor-level calibration includes the effect as it is; the model, which must count it, is
not built yet, so the case stands on the open list.

### Case 3: a replica reset to vcm opens its CMFB loop
If int_rst tied a, b and both outputs to vcm, the replica's CMFB would see no error during WAIT and
RESET, so the start-up bench would measure the reset switches, and the CM settling would start
inside each timed ramp.
Held for the plan. Status: fixed in the design. int_rst shorts a to b and outp to outn and ties
nothing to vcm (circuits/replica.spice), so the cell's own CMFB holds the common mode through
WAIT and RESET; the start-up bench presets the replica's outputs to either rail and measures the
CMFB bringing them to vcm after cal_en rises.
