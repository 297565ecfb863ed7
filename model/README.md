# The Laoris model

`model/laoris_model.sv` is the real-number SystemVerilog model of the replica ramp, the comparator
and the biquad that the specification asks for ("A real-number SystemVerilog model ..."), driven by
the RTL SAR (rtl/laoris_cal.sv) in Icarus. Its command bench `model` (benches/model.py) takes its
parameters from ngspice sessions on the top netlist at one corner or mismatch sample (the decks
b, s, e, w and a described in its header), runs the model and prints `model.fc_hz` and
`model.match_pct`.

State: the bench is declared in benches/model.toml (`make model-bench`), not in the sign-off
configuration: its two rows want three corners and 20 samples, hours of ngspice against CI's 30
minutes, so they stand in signoff/pending with their figures, met outside CI. Order of a run: b
and deck a at code 32 (C1, C2) start together; deck s (the current into nbias at every code,
nbias held at three voltages) and e (replica capacitances, comparator) follow b; the model runs
on DC G and .ac capacitances alone for a first code; deck w (the window's residual and its own
gain at that code) and deck a at that code and its neighbours follow; the model calibrates again
with the window's terms, and once more with the filter's G1..G4 for `model.fc_hz`. Only those
codes get an .ac, each after its own cold operating point (the 2 ms transient op): an .ac at all
64 codes took about 2.5 h a deck. Development runs at commit 58903dd (extracted gm_cell): the
model ends at code 21 / 21 / 19 at tt / ss_cold / ff_hot as the transistor calibration does,
model.match_pct -0.142 / -0.125 / -0.075 %; over 20 mismatch samples at tt, model.fc_hz 143.5-149.6
Hz (docs/mismatch-transistor.md).

The signal path. `laoris_filter` (same file) integrates the biquad's state equations in time with
each cell's large-signal current as a table, the nodes' offset currents, and noise currents into
X and OUT (white and 1/f, seeded) fitted to ngspice's .noise output density. The bench measures
them in deck a at the model's code (a slow transient with X and OUT held by sources, then .noise)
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
   taken on the 64th clock edge after int_rst falls, with the comparator's lag on the ramp
   (benches/cmp_lag.spice) and its offset.
4. **Rounding, not truncation** (R2): the filter gets dac6's half unit after done; the replica
   never does.
