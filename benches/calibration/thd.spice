Laoris calibration, step 3: THD for 100 mVpp differential at 20 Hz, at the calibrated code
* calibration.py prepends the corner's header, the cells and .param c5..c0. Two periods (100 ms;
* the filter settles in a few ms from its DC point), max step 50 us (1000 points a period, 110 a
* period of the 9th harmonic); ngspice's fourier over the last period; calibration.py takes
* harmonics 2-9. Three periods at 20 us gave 0.2037 % at tt, this deck 0.2049 %.
.include benches/calibration/top_dut.inc
Vd d 0 dc 0 sin(0 50m 20)                ; 100 mVpp differential
.control
set num_threads=1
* where gmin and source stepping fail (seen at ss, 1.32 V, 0 C) the operating point comes from a
* 2 ms transient with the sources at their values from the start (every node settles within
* 0.5 ms). Not with ramped sources: at tt a ramp of 0.5 ms ended on a second point (nbias 72 mV
* against 151 mV, the cutoff 46 Hz), where it still sat after 10 ms.
optran 1 1 1 1u 2m 0
tran 50u 100m 0 50u
let vo = v(outp) - v(outn)
let vi = v(inp_s) - v(inn_s)
fourier 20 vo vi
.endc
.end
