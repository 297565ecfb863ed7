# Laoris datasheet

Self-calibrating second-order gm-C low-pass filter, 150 Hz, for the ECG channel of a wearable patch
chip. IHP SG13G2, sg13_lv devices, 1.08-1.32 V, 0-70 C. Status: the last whole `signoff run
signoff/laoris.toml` ends SIGNOFF PASS, every locked row met; the later 40 Hz range and the design's
own budget lines stay open (see "Open items").

Every figure below names the run that made it and says what it was simulated on:
- **extracted**: the gm_cell as extracted from its layout (every cell of the filter and the
  replica); dac6, the comparator, the ladder and the levels above as schematic with estimated wire
  loads;
- **schematic**: no extracted device in the bench;
- **model**: the real-number model (model/laoris_model.sv) on parameters that the model bench
  measured on the transistors at that corner or sample.

The three locked corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot
(ff, 1.32 V, 70 C, passives bcs).

## What it is

A fully differential Butterworth biquad of four transconductors (G1, G2, G3 = two cells, G4 = two
cells) on two MIM capacitors, C1 = C2 = 30 pF. Each transconductor is a nanosiemens OTA built by
current division and cancellation (M : 1 : N = 8 : 16 : 1) with a MOS degeneration cell and its own
differential-difference CMFB ("A low power low transconductance OTA in 180 nm CMOS process for
biomedical applications", Kumar, Sharma and Singh). A 6-bit PMOS current DAC biases every OTA from
one code. At every power-up a replica of the same OTA integrates a quarter of the reference
Vref = vdd/12 onto C_R = 2.5 pF for 64 clock periods, a continuous-time comparator judges the ramp
against Vref, and a SAR sets the code where the ramp just reaches it: G = 4 C_R / T, so the cutoff
is set by C1 : C_R and the clock. After the search the replica and the comparator are off and the
DAC adds half a unit, so the truncating search rounds.

## Pins

Analog block `laoris` (circuits/laoris.spice) and its logic `laoris_cal` (rtl/laoris_cal.sv).

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.08-1.32 V |
| inp, inn | in | signal from the ECG preamplifier (characterised through 10 kOhm a side, CM vdd/2); characterised up to 100 mVpp differential; larger inputs compress the cells and lower the gain near the cutoff |
| outp, outn | out | filtered signal, CM vdd/2 (characterised into 0.5 pF a side) |
| iref | in | bias: a 100 nA sink from the chip (+-20 % characterised outside CI) |
| b5..b0 | in (from logic) | the DAC code, through the chip's buffers |
| cal_en, int_rst, chop | in (from logic) | replica and comparator on, replica reset, chop phase |
| cmp | out (to logic) | the comparator's decision |
| clk | logic in | 128 kHz; only the rising edge is used |
| rst_n | logic in | asynchronous assert, released through a two-flop synchroniser |
| recal | logic in | a rising edge held for one clock period reruns the search without a reset |
| ovr_en, ovr_code[5:0] | logic in | test override: code = ovr_code, replica and comparator off |
| code[5:0], cal_en, int_rst, chop | logic out | to the analog block |
| done | logic out | the search has ended; code held |
| err | logic out | the search ended at code 0 or 63 (comparator stuck) |

## Supply, bias and clock

vdd 1.08-1.32 V, 0-70 C, iref 100 nA (sink), clock 128 kHz. With no clock the logic holds code 32
and cal_en = 0 from the reset level alone, so the filter works untrimmed (below).

The code is held from done until the next reset or recal, and G at a held code moves with
temperature, so the cutoff is within +-5 % at the temperature of the last search; a chip whose
temperature moves after power-up must assert recal.

## Calibration timing

Edge 0 is the first rising clock edge after rst_n rises. The synchroniser passes the release on
edges 0 and 1; WAIT (cal_en = 1, int_rst = 1: bias, ladder and replica CM settle) runs 32 cycles
from edge 2; then six trials of RESET 4, RAMP 64 (chop swaps at 32) and RESOLVE 2 cycles; cmp is
taken on the 64th edge after int_rst falls. done rises on edge 454: 3.55 ms at 128 kHz (limit 4
ms). recal reruns the search (done 452 edges after the request is taken); ovr_en holds the SAR idle
with code = ovr_code.

![calibration then a 150 Hz tone](calibration.png)

The replica's plates through the six trials and the filter's output after done (calibration deck
at tt, extracted; development run of commit 082df12's netlists, drawn by benches/plot_calibration.py;
`make demo` draws the same).

## Figures of the specification

From the whole `signoff run signoff/laoris.toml` in CI (`.ci/run` on a clean clone, 2026-12-25,
commit 2047113, 27 min 57 s on 8 cores; every figure below is the same as in the earlier clean-clone
run of commit 4b67719). The calibration bench runs the whole circuit's calibration with the tone
and then, at the code that this run found, the filter's .ac, THD and noise decks.

| row | limit | tt | ss_cold | ff_hot | bench | on |
|---|---|---|---|---|---|---|
| calibration time, reset release to done | <= 4 ms | 3.55 | 3.55 | 3.55 | calibration | extracted |
| calibrated code | 1..62 | 21 | 21 | 19 | calibration | extracted |
| gain after calibration, whole circuit, 150 Hz tone of 100 mVpp differential | -3 +-1 dB | -3.24 | -3.27 | -3.47 | calibration | extracted |
| -3 dB cutoff at the calibrated code | 150 Hz +-5 % | 148.7 | 148.4 | 144.8 | calibration | extracted |
| THD, 100 mVpp differential, 20 Hz | < 1.5 % (stretch 0.5) | 0.20 | 0.25 | 0.13 | calibration | extracted |
| input-referred noise (.noise inoise_total), 0.5 Hz-1 kHz | <= 800 uVrms (stretch 500) | 482 | 439 | 614 | calibration | extracted |
| CMFB phase margin, least of X, OUT and the replica | >= 50 deg | 75.7 | 79.3 | 73.2 | cmfb | extracted |
| power after calibration | <= 12 uW at tt | 0.93 | 0.77 | 1.34 | calibration | extracted |
| start-up, worst output CM settling | <= 250 us | 153 | 177 | 144 | startup | extracted |
| slow start-up (project's own rows): CM settling after vdd over 10 ms; after iref 1 ms late | <= 250 us | 0; 0 | 0; 0 | 0; 0 | startup_slow | extracted |
| slow start-up: nbias and pbias against a 20 us power-up | <= 2 mV | 0.004 | 0.003 | 0.006 | startup_slow | extracted |
| SAR bench around the model (sar.failures) | 0 | 0 | | | sar | model (the bench's own parameter sets) |
| reset test, unknown outputs | 0 | 0 | | | reset | RTL (Icarus) |
| SAR through the stock flow: routing violations | 0 | 0 | | | flow | routed (OpenROAD) |
| worst setup / hold slack, slow and fast, 5 % derate | >= 0 ns | 3904.8 / 0.108 | | | flow | routed (OpenROAD) |

The noise is ngspice's .noise at the calibrated code. After done no analog switch moves (cal_en,
int_rst and chop are static), so the filter is a time-invariant circuit there and .noise applies;
the logic's own switching noise on the supply is not simulated. The stretch goal for noise (500
uVrms) is missed at ff_hot.

The bias has one operating point. From a supply that rises over 10 ms, or with iref arriving 1 ms
after the supply, nbias and pbias end within 6 uV of a 20 us power-up's at every corner, and every
output common mode is within 20 mV of vcm as soon as the supply and iref are up (bench
startup_slow, code 32, cal_en = 0, from zero). The bias chain has no loop but dac6's
break-before-make latch, which cal_en holds.

### The model against the transistors

| row | limit | tt | ss_cold | ff_hot | on |
|---|---|---|---|---|---|
| model_agreement: model cutoff against the transistor .ac at the same code | +-3 % | -0.55 | -0.11 | -0.08 | model |
| the model's own calibration: code; cutoff | | 21; 147.9 Hz | 21; 148.2 Hz | 19; 144.7 Hz | model |
| the transistor .ac at that code | | 148.7 Hz | 148.3 Hz | 144.8 Hz | extracted |
| mismatch_cutoff: model.fc_hz over 20 fixed seeds at tt | 138-162 Hz every sample | 143.5-153.3 Hz, 20 of 20, sigma 1.77 % | | | model |

From the model bench in the same CI run (commit 2047113, extracted gm_cell). Each run measures the
model's parameters on its own draw of the whole circuit, with nbias and the cells' outputs held:

| parameter at the model's code | tt | ss_cold | ff_hot | over 20 seeds at tt |
|---|---|---|---|---|
| comparator trip on the window's own ramp (offset and lag), mV | 0.63 | -0.08 | 0.40 | mean 0.65, sigma 0.61 |
| the window's own gain K_WIN - 1, residual included, % | 1.45 | 1.52 | 0.42 | sigma 0.15 |
| the replica's bias settling after a code step, share of the step's G change, % | 10.4 | 10.1 | 10.3 | 9.9-11.0 |

The settling term is the replica's nbias_r still moving towards the new code when the ramp starts,
4 periods after the SAR changed it. It moves each trial's ramp by about 0.25 mV a code of the
step, so the model carries it (docs/notes.md, "the model's cutoff spread was narrower than the
circuit's").

![response at the three corners](response.png)

The calibrated response at each corner: the model's biquad on the G1..G4, gX, C1 and C2 that the
model bench measured on the transistors at the model's code (model), with the transistor .ac's -3
dB point as a dot (extracted); drawn by benches/plot_datasheet.py from the CI run's model bench
corner runs (commit 4b67719).

![mismatch](mismatch_hist.png)

The model bench over 20 fixed seeds at tt (model, the CI run of commit 4b67719) against the whole
circuit's own calibration on the same seeds (the calibrated command's calibration and .ac at its
code, extracted gm_cell, commit 102cb80); drawn by benches/plot_datasheet.py. Sample by sample in
docs/mismatch-transistor.md: the codes agree in 20 of 20, sigma 1.77 % (model) against 1.74 %
(transistor), model within -0.28 to +0.15 % of the transistor cutoff.

The model's signal path (large-signal tables, node offsets, seeded noise from .noise) carries an
ECG-like record of 12 s and the cutoff at every code at each corner: docs/model-records.md (model,
on parameters from the extracted transistors; `make model-records`).

## Untrimmed cutoff

At code 32 (no clock, or before calibration), from the calibration bench's .ac at code 32 in the
same CI run (extracted): 185.3 Hz at tt, 184.9 at ss_cold, 184.8 at ff_hot. Reported, not gated.
The whole circuit with the SAR never clocked (`make no-clock`, benches/no_clock.spice; the clock
makes one pulse while rst_n is low and none after): code 32 (b5 high, b4..b0 low), cal_en and
done low, and a 150 Hz tone of 100 mVpp passes at -1.67 dB at tt, -1.69 dB at ss_cold and -1.69
dB at ff_hot (peak-to-peak ratio on the last of three periods), 1.09 / 0.90 / 1.57 uW (extracted;
development runs of `signoff sim benches/no_clock.toml no_clock` at commit 58903dd's netlists).

## Outside the three corners

`make crossings` (docs/crossings.md, schematic, 42 points of process x supply x temperature x
passives and iref +-20 %): the cutoff, THD and noise rows are met at every point; the cutoff spans
-4.40 % to +0.80 % of 150 Hz. The design's own 3 % budget is missed at 11 points (open item
cutoff_budget: the code's half-unit step alone is +-3.6 % at code 14, where the bcs points at 0 C
calibrate).

## Open items

signoff/pending lists what is still open, each with its figure; CI prints it. The locked rows are
all met in CI (SIGNOFF PASS laoris and gm_cell). Open: the later 40 Hz range, two conventions of
the specification not built yet (the project's own layout-rule script, the review table in
doc/design_review.rst), the design review's faults whose fix or test is not built yet (among
them the filter decks' operating points, not yet checked against the run's settled bias, and the
model's own noise), CI's cost (201.2 core-minutes against 150), and the design's own budget lines
(the 3 % cutoff budget, the cell's linear range, its flicker corner, leakage with bias off). Four planted faults (a floating CM load
in the filter, an untrimmed C_R unit, the SAR's window one period short, a crossed unit in the
gm_cell's layout) are each caught in the CI run (review table, "Planted faults"). The release
bars (`signoff run signoff/laoris.toml --release`) were run once before the model bench was in CI
(docs/release-run.md): SIGNOFF FAIL on its two rows alone; they have not been run since, and no
release is cut.

## Layout

![gm_cell layout](gm_cell_layout.png)

The gm_cell with its CMFB as drawn (layout/gm_cell.tcl, Magic, from the kit's device generators):
DRC clean and LVS match in signoff/gm_cell.toml (same CI run).
