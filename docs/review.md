# Review table

One row for each finding of the design review of the plan (R1-R14), for each case of the second
review (S1-S3, described in "Cases from the second review of the plan" below) and for each finding
of the review of the first cut (R15-R23), of the drawn core (R24-R28) and of the signed-off IP
(R37-R45, those built so far; the rest stand in signoff/pending), and one row (U1) for conditions
of use that the documents did not state: the test or run that would show it, and what that run
gave. Figures are ngspice on the transistor netlists, from the runs named: "extracted" where the
bench simulates the gm_cell as extracted from its layout (every bench with a gm_cell in it since
the redesign), "schematic" otherwise; "not run" means exactly that. "signoff run" is the whole run
of the project's configuration in CI (`.ci/run` on a clean clone, 2026-12-25, commit 2047113,
whose figures quoted here are the same as those of the earlier run of commit 4b67719) unless an
older run is named; "development run" is a single `signoff sim` of one bench at one
corner, or a plain ngspice deck where said. Rows R1-R14 and S1-S3 were first filled on the first
cut; their figures below are from the redesign's run where it re-measured them.

| finding | test or run | result |
|---|---|---|
| R1 synchroniser latency shortens the window | the RTL's first cmp synchroniser flop takes cmp on the 64th edge after int_rst falls (rtl/laoris_cal.sv); the sar bench's window cases: a cmp edge 63.5 and 64.5 cycles after int_rst falls, and one exactly on the capture edge (Icarus, around the model); the planted logic fault sar_window_short (capture on the 63rd edge) must fail the sar row; the calibrated cutoff at tt | sar bench: the 63.5-cycle edge is captured and the 64.5 one is not (codes 21 and 42 on its parameter sets), failures = 0 (signoff sim of the sar bench, development run at 58903dd); with sar_window_short planted 26 of 28 cases fail (development run on a patched copy); calibrated cutoff 148.7 Hz at tt (extracted, signoff run) |
| R2 truncating SAR | dac6's half unit while cal_en = 0: `dac_code.half_na` (row dac_half_unit); the sar bench placing G exactly between two codes | half unit 1.57 nA tt, 1.57 ss_cold, 1.50 ff_hot against 1.5625 (schematic, signoff run); sar bench's mid_code cases (G crossing the threshold at 21.5, 31.5 and 42.5 codes, tests/cases/sar/): the search ends at 21, 31 and 42 and the half unit rounds them, pass (development run at 58903dd) |
| R3 replica offset | the chopped window (circuits/replica.spice); each sample's window at the model's code in the model bench (deck w: its end over G_R VQ T / C_R,eff, the window's own gain with the residual included); the mismatch row | chop built and running in every whole-circuit run; the window's own gain K_WIN - 1 (residual included) +1.45 / +1.52 / +0.42 % at tt / ss_cold / ff_hot, sigma 0.15 % over 20 samples at tt (model bench, extracted, signoff run; docs/mismatch-transistor.md) |
| R4 mismatch budget | the mismatch row (model.fc_hz over 20 samples, in CI) and each sigma against its budget | model.fc_hz 143.5-153.3 Hz, 20 of 20 within 138-162, sigma 1.77 % (model bench, extracted, signoff run); contributors over those samples (docs/mismatch-transistor.md): cell match G2 G3 / (G4 G_replica) 0.54 % (budget 1.6), the comparator's trip on the window's ramp 0.61 mV (0.7), C_R,eff / sqrt(C1 C2) 0.116 % (0.1, missed), window gain 0.15 % (no budget); the whole circuit's own calibration over the same seeds 143.8-153.1 Hz, sigma 1.74 %, 20 of 20 within (calibrated command, development run at 102cb80) |
| R5 DAC range centred too high | gm_code G ratios at every corner (rows gm_tracking_high, gm_tracking_low); the crossings run with iref +-20 % | G(62)/G(22) 1.75 tt, 1.76 ss_cold, 1.69 ff_hot (>= 1.6); G(1)/G(22) 0.42, 0.41, 0.50 (<= 0.66); calibrated codes 21, 21, 19 (extracted, signoff run); crossings run (docs/crossings.md, schematic, 42 points): codes 14 to 32, 28 at iref 80 nA and 15 at 120 nA, all well inside 1..62 |
| R6 headroom at ss_cold | gm_code.margin_mv at every corner (row gm_headroom) | margin 145 mV tt, 104 ss_cold, 81 ff_hot (>= 50) (extracted, signoff run) |
| R7 replica and comparator start at cal_en | startup bench: replica preset to vdd, then to vss during a second rst_n pulse in the middle of the search, settling measured after each cal_en rise; the sar bench's reset cases (rst_n released at ten phases of the clock, pulses short, long and after done) | startup: replica within 20 mV of vcm 36 us (from vdd) and 20 us (from vss) after cal_en at tt (first cut, development run); settle_us worst of all nodes 152 tt, 176 ss_cold, 145 ff_hot (extracted, signoff run). sar bench: every restarted search follows the schedule to done, pass (model, development run at 58903dd) |
| R8 CMFB measured on a loop not in the filter | cmfb bench: each cmc node broken as built (X, OUT with load, replica with comparator), Blackman's impedance formula | least of the three 75.7 deg tt, 79.3 ss_cold, 73.2 ff_hot (extracted, signoff run); X had 38.5 deg in the first cut and the replica 47.4 deg at ff_hot in the redesign's first CI run: both fixed (design notes) |
| R9 G4 a negative resistor | calibration bench's .ac deck: 1 Hz gain within 1 dB of 0 and phase within 10 deg of 0 before fc is taken (laoris_meas.check_passband, tested) | passband check passed at tt, ss_cold, ff_hot (extracted, signoff run); the check refuses an inverted or latched filter (tests). It would not catch a filter on a false operating point with a normal passband; the slow start-up rows (R26) show the bias has one point |
| R10 comparator bias | dac6's ibias_cmp leg, switched in the comparator; nbias current at one code with cal_en 0 and 1 differs only by the half unit (dac_code) | ibias_cmp leg fixed on dac6's side; nbias current with cal_en 0 and 1 at code 22 differs by the half unit only, 1.57 nA at tt (dac_code, schematic, signoff run); the pbias branch now checked the same way (row dac_pbias_tracking, +-0.5 %): -0.02 % tt, -0.01 ss_cold, -0.20 ff_hot (schematic, signoff run), after a pull-down in the replica's pbias switch was found sinking 2.8 nA at ff_hot with cal_en = 1 only (-7.35 % on this figure; the search ended a code low: design notes) |
| R11 comparator lag on the ramp | cmp_lag bench at every corner (row cmp_lag) | 1.67 us tt, 1.49 ss_cold, 1.55 ff_hot against 2.5 (schematic, signoff run) |
| R12 input devices load the nodes | caps bench: each node's capacitance over its MIM units and their spread (rows caps_non_mim, caps_tracking) | largest non-MIM share 4.29 % tt, 4.16 ss_cold, 4.58 ff_hot (<= 5); tracking spread 0.51, 0.39, 0.68 % (<= 1) (extracted, signoff run) |
| R13 mid-level cmp becomes X | the harness's adc_bridge has one threshold (in_low = in_high = vdd/2), so cmp is 0 or 1 at the capture edge; the sar bench's cases with cmp unknown throughout, unknown around each capture edge, and changing on the capture edge | bridge as stated; no output goes unknown in any of the three cases, pass (sar bench, development run at 58903dd) |
| R14 cal_en falling shorts nbias | dac6 break-before-make (row dac_break_before_make); filter output CM after done in the calibration run (row done_cm_step) | break-before-make met at every corner (schematic, signoff run); output CM error after done 8.3 mV tt, 16.5 ss_cold, 4.2 ff_hot (<= 20) (extracted, signoff run), after the comparator's turn-off kick was fixed (28.8 mV at tt before, development run; design notes) |
| S1 cutoff follows G2 G3 / G4 | the model with G1..G4 per sample and the full biquad ("The Laoris model", rule 1) | the model bench measures G1, G2, G3 (G3a + G3b), G4 (G4a + G4b) and gX at the model's code by DC with the outputs held, and the model computes the full biquad: at tt 20.30, 20.29, 40.61, 41.12 nS, model.fc_hz 147.90 Hz against the transistor .ac's 148.73 at code 21 (model.match_pct -0.55 %; extracted, signoff run at 4b67719) |
| S2 plate swap reverses cell-side charge | effective C_R counts the cell-side capacitance twice (the replica's header; "The Laoris model", rule 2) | the model bench's deck c measures C_R's plate side (2.512 pF) and cell side (19.6 fF) and the model uses C_R,eff = (Cp + Cs)^2 / Cp = 2.552 pF (tt, extracted, signoff run); the transistor calibration includes the effect as it is |
| S3 replica reset opened its CMFB | int_rst shorts a-b and outp-outn without vcm (circuits/replica.spice); startup bench measures the CMFB from either rail | fixed in the design; replica CM from either rail within 20 mV in 36 us and 20 us at tt (startup, schematic, first cut, development run) |
| R15 noise judged on another figure | calibration.noise_uvrms is ngspice's inoise_total over 0.5 Hz-1 kHz, out_noise_referred_uvrms printed beside it; measurement tests (known answer, factor 2, garbled input) | inoise_total 482 uVrms tt, 439 ss_cold, 614 ff_hot (<= 800; stretch 500 missed at ff_hot); output noise over the passband gain 90, 85, 115 (extracted, signoff run) |
| R16 large-signal error nulled at three corners | gm_code.compress_pct at every corner (the replica now integrates Vref/4 on a degeneration that is linear to first order); `make crossings` | compress 0.29 % tt, 0.28 ss_cold, 0.22 ff_hot (<= 0.5) (extracted, signoff run); crossings run (docs/crossings.md, schematic, 42 points of process x supply x temperature x passives and iref +-20 %): cutoff -4.40 % to +0.80 % of 150 Hz, mean -2.1 %; every point within the row's +-5 %, 11 outside the 3 % budget (pending cutoff_budget; design notes, "the cutoff sits 2-4 % low at most crossings") |
| R17 S-shaped G moves large signals' cutoff | thd row and its stretch at every corner; the model's long records | THD 0.20 % tt, 0.25 ss_cold, 0.13 ff_hot (< 1.5, stretch 0.5 met) (extracted, signoff run); 0.10-0.32 % at the 42 crossings (schematic); the long records are not built (pending model) |
| R18 decks draw different mismatch | every deck of the calibration command and of the model bench starts with the same top instance, and the model bench checks drawn widths across its decks; `make mismatch-transistor` | the decks as stated; docs/mismatch-transistor.md: the model's code equals the whole circuit's own calibration's in 20 of 20 samples, model within -0.28 to +0.15 % of the transistor cutoff (model bench samples of the signoff run at 4b67719; calibrated command at 102cb80) |
| R19 rst_n released asynchronously | the two-flop reset synchroniser in the RTL (asynchronous assert, synchronous release); the Icarus reset test; the sar bench's release-phase cases | built; reset: unknown_outputs = 0; sar: failures = 0 (signoff sim, development runs at 58903dd). Done now rises on edge 454 after release (the architecture's 452 plus the synchroniser's two edges; design notes) |
| R20 comparator offset never simulated | cmp_offset bench, 20 mismatch samples at tt (row cmp_offset); each sample's trip in the whole circuit (model bench, deck w: v(a,b) over Vref where cmp rises on the window's own ramp) | offset sigma 0.38 mV alone (<= 0.7) (schematic, signoff run); in the whole circuit, on the window's ramp (lag included), mean 0.65 mV, sigma 0.61 mV over 20 samples (model bench, extracted, signoff run). The model now uses that trip per sample: without it 7 of 20 codes differ from the circuit's (design notes) |
| R21 two documentation folders | one docs/ folder; the second review's cases in docs/review.md | done: doc/ removed, its cases below |
| R22 cells' own G mismatch sets the cutoff spread | gm_match: five cells on one dac6 at code 21, 20 samples at tt (row gm_match); the mismatch row; `make mismatch-transistor` | one cell's G sigma 0.42 % (<= 0.8) (extracted, signoff run); whole circuit over 20 seeds at tt: calibrated cutoff sigma 1.74 % (transistor) and 1.77 % (model), -4.3 to +2.2 % of 150 Hz (model), against 6.9 % sigma and -11.5 to +16.6 % in the first cut; the mismatch row is met in CI (signoff run at 4b67719) |
| R23 no clock leaves the SAR unknown | the Icarus reset test (rst_n low from time 0, every input unknown, no clock, then released with the clock still stopped); the sar bench's no-clock case; a whole-circuit run with no clock (`make no-clock`) | reset test on the earlier RTL: 11 unknown outputs (design notes); now 0; sar no-clock case pass (development runs at 58903dd); whole circuit with no clock (benches/no_clock.spice): code 32, cal_en and done low, gain at 150 Hz -1.67 / -1.69 / -1.69 dB at tt / ss_cold / ff_hot (extracted, development runs of `make no-clock`'s bench at 58903dd) |
| R24 model rows judged outside CI | the model bench from short block benches as a command bench of signoff/laoris.toml: decks g (nbias at every code and the replica's chopped G by one DC sweep, nbias driven, outputs and plates held), c (capacitances by one-point .ac), w (one transistor window at the model's code: trip, own gain, bias settling; the filter's G by DC), a (corner runs only: the transistor .ac); rows mismatch_cutoff and model_agreement at three corners and 20 samples | both rows met in CI: model.match_pct -0.55 / -0.11 / -0.08 %, model.fc_hz 143.5-153.3 Hz on 20 of 20 samples (extracted, signoff run at 4b67719, SIGNOFF PASS laoris). Cost missed: a sample run 3.8-8.3 min and a corner run 5.3-6.2 min on the loaded CI machine (goal about 2 and 6 min), and the whole clean-clone CI took 35 min 42 s against 30 (README) |
| R25 model's spread narrower than the circuit's | `make mismatch-transistor`: each sample's code and cutoff on both sides, both sigmas, the deciding trial's margins where codes differ | two terms found and added: the comparator's trip on the window's own ramp per sample, and the replica's bias settling after each code step (F_SETTLE, about 10 % of the step's G change). Codes now agree in 20 of 20 samples, sigma 1.77 % (model) against 1.74 % (transistor) (docs/mismatch-transistor.md; design notes) |
| R26 second operating point from the simulator's ramp | startup_slow bench at every corner: vdd over 10 ms, and iref 1 ms late, from zero (rows startup_slow_supply, startup_late_iref, startup_slow_bias); the startup, gm_code, cmp_lag and cmp_offset benches without ngspice's transient fallback | CM settling 0 us after the supply and iref are up, bias within 6 uV of a 20 us power-up's at tt / ss_cold / ff_hot (extracted, signoff run); the 72 mV point reproduced with ngspice's ramped op is not a DC point of the circuit (design notes); no fallback left in the four benches at three corners and 20 samples (development runs) |
| R27 cutoff low at almost every crossing | `make crossings` with the mean and the worst against the 3 % budget | not addressed here: the centring trim and the window-gain term stand in signoff/pending (cutoff_budget) with the last crossings run's figures (-2.1 % mean, -4.40 % worst, 11 of 42 points outside 3 %) |
| R28 figures in circuit comments go stale | a pass over circuits/: a comment gives a device's reason; measured figures live in the datasheet with their run | done: the run figures in the headers and beside devices (G per corner, G ratios, noise and 1/f corner, G sigma, compression, phase margins, comparator lag, offset and start-up, break-before-make gap, inoise) removed or replaced by the bound they are sized for; no device line changed (the planted faults' patches regenerated for the new context) |
| R37 CI costs about 400 core-minutes | .ci/run prints its children's user and system time; the README records them by line of the budget | 201.2 core-minutes, 27 min 57 s on 8 cores (signoff run); the 150 core-minute budget is missed (open item ci_time, with the lines) |
| R39 `make demo` fails on a clean clone | `make demo` in a fresh clone with an empty HOME | works: 950 s on 8 cores, code 21, cutoff 148.7 Hz (extracted gm_cell), build/demo/calibration.png written (commit 2047113; the target now builds the layout too) |
| R42 merging puts the decks behind the 20 ms transient | the calibration command bench: the tone deck, then the .ac, THD and noise decks side by side at its code; its `minutes` (60) set from the measured chain | chain 19.1 / 18.7 / 15.4 min at tt / ss_cold / ff_hot (tone deck 13.5-14.2 min, longest deck 5.1 min; signoff run); the tone deck's time-out (2400 s) and the THD deck's (1200 s) add up to the bench's 60 minutes; the tone still ends at 20 ms |
| U1 conditions of use unstated | datasheet, README: the gain's tone named (150 Hz, 100 mVpp differential); inputs characterised to 100 mVpp; cutoff held at the last search's temperature, recal after it moves | documents only; no run |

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
Held for the plan. Status: built. The model bench measures G1 to G4 at the model's code in each
run, and the model computes the cutoff from the full biquad ("The Laoris model", rule 1); at the
three corners it lands within 0.6 % of the transistor .ac (review table). The bench runs in CI at
three corners and 20 samples; the samples are compared with the whole circuit's own calibration
in docs/mismatch-transistor.md.

### Case 2: the mid-window plate swap reverses the charge on the cell side of the chop switches
The replica cell's output nodes keep their capacitance (junctions, CMFB sense gates, switch
junctions, wiring) when the chop switches swap the plates. At the swap that capacitance holds
+V/2 and is thrown onto the plate at -V/2: its charge reverses and the ramp ends short by 2 Cs/C_R
of the half-window's swing, so the SAR sets G high. The plan counted that capacitance once.
Held for the plan. Status: the rule is in the replica's description (circuits/replica.spice:
it counts twice in C_R's effective value) and in the model's ("The Laoris model", rule 2). The
transistor-level calibration includes the effect as it is; the model bench measures the plate
side and the cell side separately and the model counts the cell side twice (review table).

### Case 3: a replica reset to vcm opens its CMFB loop
If int_rst tied a, b and both outputs to vcm, the replica's CMFB would see no error during WAIT and
RESET, so the start-up bench would measure the reset switches, and the CM settling would start
inside each timed ramp.
Held for the plan. Status: fixed in the design. int_rst shorts a to b and outp to outn and ties
nothing to vcm (circuits/replica.spice), so the cell's own CMFB holds the common mode through
WAIT and RESET; the start-up bench presets the replica's outputs to either rail and measures the
CMFB bringing them to vcm after cal_en rises.

## Planted faults

Each is a patch in tests/faults/ that signoff's fault check applies to a copy of the project
(its first lines say it is a deliberate test bug), with the check that must fail.

| fault | slip | caught by | figures |
|---|---|---|---|
| cmfb_load_floating | X's two grounded CM load capacitors wired between xp and xn | the cmfb row (signoff/laoris.toml) | caught in the signoff run |
| gm_cell_crossed_unit | a crossed connection in the gm_cell's common-centroid array (layout) | LVS (signoff/gm_cell.toml) | caught in the signoff run |
| sar_window_short | the SAR's RAMP counter ends at 62: cmp taken on the 63rd edge, one period short of the window (design review R1) | the sar row | 26 of 28 sar cases fail (development run on a patched copy at 58903dd); caught in the signoff run |
| replica_cr_untrimmed | C_R's trimmed second unit drawn at full size: C_R about 7 % large | the caps_tracking row in CI (frac_spread 7.13 / 7.13 / 7.26 % against 1 %, development run on a patched copy); aimed at the model | the model bench on the patched copy at tt (development run at 58903dd, extracted): code 24 instead of 21, model.fc_hz 159.01 Hz instead of 148.52 (+7.1 %), the transistor .ac there 159.21 Hz, model.match_pct -0.124 % (the previous model bench; not rerun with the new one). The model bench is in CI now, but a fault reruns its row at every corner and sample, and the mismatch row's 20 samples cost about 90 core-minutes, so CI catches the slip by the caps row |
