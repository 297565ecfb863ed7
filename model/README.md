# The Laoris model (calibration part drafted, not in sign-off yet)

`model/laoris_model.sv` is the real-number SystemVerilog model of the replica ramp, the comparator
and the biquad that the specification asks for ("A real-number SystemVerilog model ..."), driven by
the RTL SAR (rtl/laoris_cal.sv) in Icarus. Its command bench `model` (benches/model.py) takes its
parameters from ngspice sessions on the top netlist at one corner or mismatch sample (the decks
b, s, e and a described in its header), runs the model and prints `model.fc_hz` and
`model.match_pct`.

State: the bench is declared in benches/model.toml (`make model-bench`), not in the sign-off
configuration. At tt on the extracted gm_cell it runs in 10 min 54 s (two cores, one a deck):
b and deck a at code 32 (C1, C2) start together; deck s (the current into nbias at every code,
nbias held at three voltages) and e follow b; the model runs once for its code; deck a runs at
that code and its neighbours; the model runs again with their G1..G4 and prints `model.fc_hz`
and `model.match_pct`. Only those four codes get an .ac, each after its own cold operating point
(the 2 ms transient op): a .ac at all 64 codes took about 2.5 h a deck. The rows mismatch_cutoff
and model_agreement stand in signoff/pending until the bench is in the configuration. That run:
the model ends at code 21 (as the transistor calibration), model.fc_hz = 148.52 Hz against the
transistor .ac's 148.73 Hz there, model.match_pct = -0.142 %. The signal
path, large-signal G, noise and the long records are not in the model yet.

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
