# Release run

What `signoff run signoff/laoris.toml --release` printed, run once on 2026-12-25 from the project's
working tree at commit f9778ee (its circuits, benches and logic; only documentation differed), with
the locked limits beside it. The release bars allow nothing open: the two rows that stand in
signoff/pending because their bench (the model bench) is not in the configuration fail here, so
the verdict is SIGNOFF FAIL and no release is cut. Every other row of the specification and all
three planted faults of this configuration pass. Copied from the run's output, unedited.

```
signoff 1.6c: laoris (models, ihp-sg13g2); logs in build/signoff/laoris
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: analog IP: its rows judge ngspice benches of the transistor netlists and the SAR in d_cosim, not Liberty or Verilog views
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: analog IP: its rows judge ngspice benches of the transistor netlists and the SAR in d_cosim, not Liberty or Verilog views
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: analog IP: its rows judge ngspice benches of the transistor netlists and the SAR in d_cosim, not Liberty or Verilog views
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: analog IP: its rows judge ngspice benches of the transistor netlists and the SAR in d_cosim, not Liberty or Verilog views
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         31 of 33 items passed, 1086 s
        fail mismatch_cutoff: there is no [[bench]] named model yet [open: not in CI: met outside it. The model bench (benches/model.toml) over 20 fixed seeds at tt (docs/mismatch-transistor.md, extracted gm_cell, development run at commit 58903dd): model.fc_hz 143.5-149.6 Hz, 20 of 20 within 138-162, sigma 1.08 %. The row wants 20 samples of a bench that costs 17-29 min of ngspice a run at tt (23 runs with model_agreement's corners: 6-10 h of ngspice) against CI's 30 minutes. Attempts at its cost, each recorded in the design notes: deck a's .ac only at the model's code, its neighbours and code 32 (an .ac at all 64 codes took about 2.5 h a deck); nbias at every code from DC sweeps with nbias held (deck s) instead of a free sweep that fell to gmin stepping at every code (about 14 min a table); the replica's capacitances from one-point .ac runs (9 s each) instead of a swept .ac. A run is still dominated by the cold operating points at cal_en = 0, which only ngspice's 2 ms transient op finds]
        fail model_agreement: there is no [[bench]] named model yet [open: not in CI (the same bench; see mismatch_cutoff): met outside it: model.match_pct -0.142 / -0.125 / -0.075 % at tt / ss_cold / ff_hot (development runs of `signoff sim benches/model.toml model` at commit 58903dd, extracted gm_cell); over the 20 mismatch samples at tt -0.11 to -0.21 %]
        note: dac6, comparator, ladder, sg13g2_buf_1: simulated from the SPICE netlist, with no layout extracted
        note: function_typical: the main function at the typical corner alone
        note: power: the specification bounds power at typical
        note: dac6, comparator, ladder, sg13g2_buf_1, sg13g2_inv_1: simulated from the SPICE netlist, with no layout extracted
        note: stretch row thd_stretch, met on the schematic: 0.2533 % (at most 0.5) at ss_cold; 3 values from 0.1302 to 0.2533
        note: stretch row noise_stretch, missed on the schematic: 614.1 uVrms (at most 500) at ff_hot; 3 values from 439 to 614.1, 1 outside
        note: dac6, comparator, ladder: simulated from the SPICE netlist, with no layout extracted
        note: mismatch_cutoff: the specification asks for a mismatch run at typical
        note: sar_bench: a logic bench around the model, run once
        note: sar_reset: a logic test in Icarus, run once
        note: flow_routed: the stock OpenROAD flow, run once
        note: flow_setup: the flow's own slow and fast corners, run once
        note: flow_hold: the flow's own slow and fast corners, run once
        note: dac6: simulated from the SPICE netlist, with no layout extracted
        note: gm_match: the mismatch budget is held at typical, as the specification's mismatch row
        note: comparator: simulated from the SPICE netlist, with no layout extracted
        note: cmp_offset: the mismatch budget is held at typical, as the specification's mismatch row
        note: bench startup: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: bench gm_code: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: bench cmp_lag: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: bench cmp_offset: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: commands that simulate no corner: sar (logic in Icarus: the SAR (RTL) around the real-number model, whose parameters are the bench's own test inputs (tests/cases/sar/), not a corner's), reset (logic in Icarus: the SAR's RTL alone, which no process, supply or temperature reaches), flow (the flow times the logic at its own Liberty corners (slow 1.08 V 125 C and fast 1.32 V -40 C), one OpenSTA session each; the analog corners do not bear on it)
        note: the project's own commands, whose figures are taken as printed: calibrated, sar, reset, flow
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 148 s
SIGNOFF FAIL laoris (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
