Laoris calibration, step 2: -3 dB cutoff of the filter at a given code
* calibration.py prepends the corner's header, the cells and .param c5..c0 (the code), and runs it
* at the calibrated code and at code 32 (untrimmed). fc is 3.0103 dB below the 1 Hz gain, 200 points a decade; the 1 Hz gain
* and phase are printed for the sign check (design review R9).
.include benches/calibration/top_dut.inc
Vd d 0 dc 0 ac 1
.control
set num_threads=1
* where gmin and source stepping fail (seen at ss, 1.32 V, 0 C) the operating point comes from a
* 2 ms transient with the sources at their values from the start (every node settles within
* 0.5 ms). Not with ramped sources: at tt a ramp of 0.5 ms ended on a second point (nbias 72 mV
* against 151 mV, the cutoff 46 Hz), where it still sat after 10 ms.
optran 1 1 1 1u 2m 0
ac dec 200 0.1 10k
let gdb = db(v(outp) - v(outn))
let gph = 180/pi*cph(v(outp) - v(outn))
meas ac g1 find gdb at=1
meas ac p1 find gph at=1
let gt = g1 - 3.0103
set gtv = "$&gt"
meas ac fc when gdb=$gtv fall=1
echo "g1hz_db = $&g1"
echo "p1hz_deg = $&p1"
echo "fc_hz = $&fc"
.endc
.end
