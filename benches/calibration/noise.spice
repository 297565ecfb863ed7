Laoris calibration, step 4: input-referred noise, 0.5 Hz to 1 kHz, at the calibrated code
* calibration.py prepends the corner's header, the cells and .param c5..c0. .noise of v(outp,outn)
* against the differential source Vd, 0.5 Hz to 1 kHz. The row's figure is ngspice's inoise_total:
* the input-referred noise as .noise defines it (output noise referred through |H(f)| at each
* frequency; architecture, "Revision after the first cut"; design review R15). The output noise
* referred through the passband gain |H(10 Hz)| (an .ac point) is printed beside it for the
* datasheet and gates nothing. Noise of the clocked logic is not simulated (ngspice has no periodic
* noise analysis; the SAR is idle after done).
.include benches/calibration/top_dut.inc
Vd d 0 dc 0 ac 1
.control
set num_threads=1
* where gmin and source stepping fail (seen at ss, 1.32 V, 0 C) the operating point comes from a
* 2 ms transient with the sources at their values from the start (every node settles within
* 0.5 ms). Not with ramped sources: at tt a ramp of 0.5 ms ended on a second point (nbias 72 mV
* against 151 mV, the cutoff 46 Hz), where it still sat after 10 ms.
optran 1 1 1 1u 2m 0
ac lin 1 10 10
let h10 = mag(v(outp) - v(outn))
echo "h10 = $&h10"
noise v(outp,outn) vd dec 50 0.5 1k 1
setplot noise2
echo "onoise_total_v = $&onoise_total"
echo "inoise_total_v = $&inoise_total"
.endc
.end
