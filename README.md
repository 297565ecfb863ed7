# Laoris

Laoris is analog IP for IHP SG13G2 (sg13_lv devices, 1.08-1.32 V, 0-70 C): a self-calibrating,
fully differential, second-order Butterworth gm-C low-pass filter with a 150 Hz cutoff, for the
ECG channel of a wearable patch chip. Its transconductors are nanosiemens OTAs built by current
division and cancellation ("A low power low transconductance OTA in 180 nm CMOS process for
biomedical applications", Kumar, Sharma and Singh). A nanosiemens Gm drifts badly with process and
temperature, so at every power-up a replica integrator, a comparator and a SAR set the common bias
code of all the OTAs: the replica integrates a reference step for 64 clock periods onto a MIM
capacitor, and the SAR searches the code at which its ramp just reaches the reference.

## Block diagram

```
 inp,inn (from the preamplifier, 10 kOhm)                               outp,outn (0.5 pF/side)
   -->[G1]--+--> X (C1 = 30 pF)  --[G3: 2 cells]--+--> OUT (C2 = 30 pF) ----------+-->
            |   cmcx: G1, G2                      |   cmco: G3, G4                  |
            +<--[G2, inputs crossed]--------------+---------------------------------+
                                                  +<--[G4: 2 cells, crossed]--------+
 iref (100 nA) --> dac6 --nbias, pbias--> G1..G4  --nbias_r, pbias_r (cal_en)--> replica:
                        --ibias_cmp--> comparator      gm_cell + C_R (2.5 pF), chopped at mid-window
 ladder: vcm = vdd/2, vrefp/vrefn = vcm +- vdd/24 (Vref), vip/vin = vcm +- vdd/96 (Vref/4)
 replica plates a,b --> comparator (v(a,b) > vrefp - vrefn) --cmp--> laoris_cal (SAR, 128 kHz)
 laoris_cal --> code[5:0], cal_en, int_rst, chop, done, err (through kit buffers)
```

Each gm_cell is G = 20 nS at the calibrated code. The replica integrates Vref/4 for T = 64 clock
periods onto C_R and the SAR sets G = 4 C_R / T; the filter's w0 = sqrt(2) G / C1 = 0.4714 / T.
C1 : C2 : C_R = 24 : 24 : 2 units of 1.25 pF cap_cmim, so the cutoff is set by a capacitor ratio
and the clock.

| block | file | what it is |
|---|---|---|
| gm_cell | circuits/gm_cell.spice, layout/gm_cell.tcl | current-division and cancellation OTA (M : 1 : N = 8 : 16 : 1), strong-inversion MOS degeneration, folded output, DDA CMFB on cmc; drawn in Magic, every bench simulates it as extracted |
| dac6 | circuits/dac6.spice | 6-bit PMOS current DAC, 8 fixed units, half unit while cal_en = 0, nbias and pbias, replica bias switched break-before-make |
| replica | circuits/replica.spice | gm_cell integrating onto C_R, input and plates chopped at mid-window, reset shorts without tying to vcm |
| comparator | circuits/comparator.spice | continuous-time differential-difference comparator, bootstrapped input wells, reference gates switched off the ladder while off, kit inverter output |
| ladder | circuits/ladder.spice | rhigh string with decoupled taps (vcm, Vref, Vref/4) |
| filter, laoris | circuits/filter.spice, circuits/laoris.spice | the levels above |
| logic | rtl/laoris_cal.sv | the calibration SAR with its reset synchroniser, recalibration, code override and error flag (co-simulated in ngspice with Icarus through d_cosim) |

## Results

The datasheet (docs/datasheet.md) has every figure of the specification with its limit, what it
was simulated on and the run that made it; this table is its summary, from the whole `signoff
run` of signoff/laoris.toml in CI (`.ci/run` on a clean clone, 2026-12-25, commit 2047113), at the three locked
corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 70 C,
passives bcs). "Extracted": the gm_cell is simulated as extracted from its layout (every cell of
the filter and the replica); dac6, the comparator, the ladder and the levels above are schematic,
with estimated wire loads. "Schematic": no extracted device in the bench.

| figure | limit | tt | ss_cold | ff_hot | bench | netlist |
|---|---|---|---|---|---|---|
| calibration time, reset release to done | <= 4 ms | 3.55 | 3.55 | 3.55 | calibration | extracted |
| calibrated code | 1..62 | 21 | 21 | 19 | calibration | extracted |
| gain after calibration, whole circuit, 150 Hz tone of 100 mVpp differential | -3 +-1 dB | -3.24 | -3.27 | -3.47 | calibration | extracted |
| power after calibration | <= 12 uW (tt) | 0.93 | 0.77 | 1.34 | calibration | extracted |
| filter output CM error after done | <= 20 mV (own) | 8.3 | 16.5 | 4.2 | calibration | extracted |
| -3 dB cutoff at the calibrated code | 150 Hz +-5 % (budget 3 %) | 148.7 | 148.4 | 144.8 | calibration | extracted |
| cutoff untrimmed (code 32), for reference | none | 185.3 | 184.9 | 184.8 | calibration | extracted |
| THD, 100 mVpp differential, 20 Hz | < 1.5 % (stretch 0.5) | 0.20 | 0.25 | 0.13 | calibration | extracted |
| input-referred noise (inoise_total), 0.5 Hz-1 kHz | <= 800 uVrms (stretch 500) | 482 | 439 | 614 | calibration | extracted |
| output noise over the passband gain, for reference | none | 90 | 85 | 115 | calibration | extracted |
| CMFB phase margin, least of X, OUT, replica | >= 50 deg | 75.7 | 79.3 | 73.2 | cmfb | extracted |
| start-up, worst output CM settling | <= 250 us | 153 | 177 | 144 | startup | extracted |
| slow start-up: CM settling after vdd over 10 ms; after iref 1 ms late | <= 250 us (own) | 0; 0 | 0; 0 | 0; 0 | startup_slow | extracted |
| slow start-up: nbias, pbias against a 20 us power-up | <= 2 mV (own) | 0.004 | 0.003 | 0.006 | startup_slow | extracted |
| model against the transistor .ac at the model's code | +-3 % | -0.55 | -0.11 | -0.08 | model | model (extracted) |
| the model's calibrated cutoff, 20 fixed seeds at tt | 138-162 Hz, every sample | 143.5-153.3 Hz, 20 of 20, sigma 1.77 % | | | model | model (extracted) |
| gm_cell G at code 22 | none | 20.8 nS | 22.8 nS | 19.1 nS | gm_code | extracted |
| G(62)/G(22), G(1)/G(22) | >= 1.6, <= 0.66 (own) | 1.75, 0.42 | 1.76, 0.41 | 1.69, 0.50 | gm_code | extracted |
| replica's compression at Vref/4 | <= 0.5 % (own) | 0.30 | 0.28 | 0.23 | gm_code | extracted |
| gm_cell DC gain; headroom margin | >= 40 dB; >= 50 mV (own) | 59.1; 145 | 60.4; 104 | 56.2; 81 | gm_code | extracted |
| one cell's G sigma, 20 samples at tt | <= 0.8 % (own) | 0.42 | | | gm_match | extracted |
| comparator offset sigma, 20 samples | <= 0.7 mV (own) | 0.38 | | | cmp_offset | schematic |
| comparator lag on 0.2 mV/us | <= 2.5 us (own) | 1.67 | 1.49 | 1.55 | cmp_lag | schematic |
| dac6 half unit while cal_en = 0 | 1.4-1.72 nA (own) | 1.57 | 1.57 | 1.50 | dac_code | schematic |
| dac6 pbias against nbias across cal_en | +-0.5 % (own) | -0.02 | -0.01 | -0.20 | dac_code | schematic |
| largest non-MIM share of a node; tracking spread | <= 5 %; <= 1 % (own) | 4.29; 0.51 | 4.16; 0.39 | 4.58; 0.68 | caps | extracted |
| SAR bench around the model: failures | 0 | 0 | | | sar | model |
| reset test: unknown outputs | 0 | 0 | | | reset | RTL |
| stock OpenROAD flow: routing violations; setup / hold slack, slow and fast, 5 % derate | 0; >= 0 ns | 0; 3904.8 / 0.108 ns | | | flow | routed |

The gm_cell configuration (signoff/gm_cell.toml) passes: DRC clean, LVS match, the cell's DC gain
as drawn, and its planted layout fault caught. Planted faults caught in CI: a floating CM load
in the filter (cmfb row), an untrimmed C_R unit (caps row; it moved the previous model bench's
cutoff by +7.1 %), the SAR's window one period short (sar row), and the gm_cell's crossed unit
(LVS). The noise stretch goal is missed at ff_hot.

The model bench (benches/model.py) runs in CI at the three corners and on 20 fixed seeds at tt.
Each run measures its own parameters on one draw of the whole circuit, with nbias and the cells'
outputs held so that every operating point is found by DC: nbias at every code and the
replica's chopped G, the capacitances by one-point .ac, the comparator's trip and the window's own
gain on one transistor window at the model's code, the replica's bias settling after a code step,
and the filter's G1..G4; the corner runs add the transistor .ac for the agreement row. The model
(model/laoris_model.sv with the RTL SAR in Icarus) then calibrates on them.

Outside CI (each record names its run):
- docs/mismatch-transistor.md (`make mismatch-transistor`): the whole circuit's own calibration
  on the same 20 seeds (the calibrated command, as the bench was then, commit 102cb80) against the
  model bench's samples of the CI run of commit 4b67719: the codes agree in 20 of 20 samples, cutoff sigma 1.74 % (transistor) and
  1.77 % (model), model within -0.28 to +0.15 % of the transistor cutoff.
- docs/model-records.md (`make model-records`): an ECG-like record through the model's signal
  path against an ideal Butterworth, and the cutoff at every code. Its runs are of the previous
  model bench (commit 58903dd), whose whole code benches/model_path.py keeps for the signal path;
  the target was rewired to the new bench and not rerun.
- docs/crossings.md (`make crossings`, schematic, 42 points of process x supply x temperature x
  passives and iref +-20 %): the cutoff, THD and noise rows are met at every point; the cutoff
  spans -4.40 % to +0.80 % of 150 Hz (mean -2.1 %), and 11 points miss the design's 3 % budget
  (signoff/pending, cutoff_budget).
- `make no-clock`: with the SAR never clocked the filter works at code 32 and passes 150 Hz at
  -1.67 / -1.69 / -1.69 dB (extracted, development runs).
- `signoff run signoff/laoris.toml --release`, run once before the model bench was in CI
  (docs/release-run.md, commit 79731e5): SIGNOFF FAIL on the two rows of the model bench alone; no
  release is cut, and it was not run again.

The last whole run (CI above) ends SIGNOFF PASS laoris and SIGNOFF PASS gm_cell: every locked row
is met at its corners and samples. Still open, and listed in signoff/pending with their figures:
the specification's later 40 Hz range and two of its conventions not built yet (the project's own
layout-rule script, the review table in doc/design_review.rst), the design review's faults whose
fix or test is not built yet (among them the filter decks' unchecked operating points and the
model's own noise), CI's cost, and the design's own budget lines.

![calibration then a 150 Hz tone](docs/calibration.png)

The plot: the calibration deck at tt (development run of commit 082df12's netlists, gm_cell as
extracted), drawn by benches/plot_calibration.py (`make demo` draws the same into build/demo).

## Use

Two commands, from the project's root:

    make demo     # builds the SAR and the gm_cell layout, then the whole circuit calibrating at
                  # typical: prints code, time, gain, cutoff, THD and noise, and writes
                  # build/demo/calibration.png (the replica's ramps and the output)
    make test     # builds the SAR and the gm_cell layout, runs the project's own tests, then
                  # `signoff run` on every configuration in signoff/, and prints signoff/pending;
                  # fails on SIGNOFF FAIL

Also: `make logic-benches` (the SAR's two Icarus benches) and `make flow` (the SAR through the
stock OpenROAD flow, about 1.5 min). Outside CI (long): `make crossings` (the calibration command
over process x supply x temperature x passives and iref +-20 %, into docs/crossings.md), `make
model-bench` (the model bench at tt, about 6 minutes on one core), `make no-clock` (the whole
circuit with the SAR never clocked, three corners) and `make mismatch-transistor` (the calibration
command's calibration and .ac, and the model bench, on 20 seeds at tt, into
docs/mismatch-transistor.md; it was last run when the whole circuit's side calibrated without the
tone, about 2.2 hours on two cores for that side, and has not been run on the present command).

The project needs, on the machine: ngspice 45 (with d_cosim and its Icarus bridge), Icarus
Verilog, yosys with read_slang, Magic and Netgen, OpenROAD with the ORFS flow in `$FLOW_HOME`
(platform ihp-sg13g2) and KLayout, Python 3 with NumPy (pytest is installed by `.ci/run`;
matplotlib by `make demo`), the IHP SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the
project's sign-off tool, which runs every bench at the typical, slow-cold and fast-hot corners and
holds each figure to the specification's locked limits (signoff/laoris.limits.toml, an equal
copy of the locked file). Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed stands in signoff/pending, which CI prints.

CI (`.ci/run`, which calls `make test`) took 27 min 57 s (1677 s) on 8 cores on a clean clone
with an empty HOME (2026-12-25, commit 2047113) and printed 201.2 core-minutes (its children's user
and system time): SIGNOFF PASS gm_cell, SIGNOFF PASS laoris; the table above is from that run,
and every figure in it is the same as in the earlier clean-clone run of commit 4b67719. A second
clean-clone run, of commit 42a6f55 (the tone deck's time-out and the open list's text changed), took
27 min 47 s (1667 s) and printed 200.5 core-minutes, with the same verdicts and figures. By line
of the budget, each run's wall time on the loaded machine, summed (a little above its CPU time):

| line | runs | minutes, summed | budget |
|---|---|---|---|
| whole-circuit calibration and tone (calibration, tone deck) | 3 | 41.3 (13.5-14.2 a corner) | 30 |
| filter decks at the code (calibration: ac, ac32, thd, noise) | 12 | 34.4 (0.4-5.1 a deck) | 15 |
| model bench | 23 | 110.3 of ngspice (corner runs and samples) | 80 |
| startup | 3 | 15.0 | 10 |
| the rest (block benches, flow, logic, planted faults) | | about 21 | 15 |
| measured total (`times`) | | 201.2 | 150 |

The calibration bench's chain (its tone deck, then its four decks side by side) took 15.4-19.1
min a corner. CI's budget of 150 core-minutes is missed (open item ci_time): on a 2-core machine
this run needs at least about 100 min against CI's 120.

`make demo` on a clean clone with an empty HOME (builds the SAR and the layout, then the
calibration bench at tt): 15 min 50 s (950 s) on 8 cores, matplotlib's install included (commit
2047113); it prints the bench's figures and rows and writes build/demo/calibration.png.

## Layout of the project

circuits/ (one block a file), layout/ (the gm_cell's Magic script and its make rules), benches/
(ngspice decks, the calibration command and its measurement code, the model bench, the SAR's
Icarus benches, the flow bench, plot scripts), rtl/ (the SAR), model/ (the real-number model and
its rules), flow/ (the SAR's OpenROAD flow script, configuration and constraints), signoff/
(configurations, locked limits, open items), tests/ (tests of the measurement code, their cases,
planted faults), docs/ (datasheet, notes of design failures, review table, records, plots),
.ci/run (CI).
