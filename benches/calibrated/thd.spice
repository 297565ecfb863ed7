Laoris calibrated: THD for 100 mVpp differential at 20 Hz, at the calibrated code
* calibrated.py prepends the corner's header, the cells and .param c5..c0. Three periods (150 ms),
* max step 20 us; ngspice's fourier over the last period; calibrated.py takes harmonics 2-9.
.include benches/calibrated/top_dut.inc
Vd d 0 dc 0 sin(0 50m 20)                ; 100 mVpp differential
.control
set num_threads=1
tran 20u 150m 0 20u
let vo = v(outp) - v(outn)
let vi = v(inp_s) - v(inn_s)
fourier 20 vo vi
.endc
.end
