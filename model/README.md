# The Laoris model (calibration part drafted, not in sign-off yet)

`model/laoris_model.sv` is the real-number SystemVerilog model of the replica ramp, the comparator
and the biquad that the specification asks for ("A real-number SystemVerilog model ..."), driven by
the RTL SAR (rtl/laoris_cal.sv) in Icarus. Its command bench `model` (benches/model.py) takes its
parameters from ngspice sessions on the top netlist at one corner or mismatch sample (the decks
a1, a2, b and e described in its header), runs the model and prints `model.fc_hz` and
`model.match_pct`.

State: the bench is declared in benches/model.toml (`make model-bench`), not in the sign-off
configuration. At tt on the extracted gm_cell (development runs, one core a deck): deck b runs in
170 s and deck e in 157 s, every part of e read. Decks a1 and a2 do not finish: each code's
operating point falls through gmin and source stepping to the 2 ms transient op (code 0 took 4 min
42 s in deck a; the transient op alone 265 s at code 21), so 32 codes a deck would take about 2.5 h,
past the deck's 1200 s and the bench's 20 minutes. Deck a alone at code 21 and at code 32 reads
(holds, passband, cutoff; C1 and C2 at 32), about 300 s each. No figure comes out yet, and the rows
mismatch_cutoff and model_agreement stand in signoff/pending. The signal path, large-signal G, noise
and the long records are not in the model yet.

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
