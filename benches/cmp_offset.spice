Laoris comparator: input-referred offset and hysteresis, by a slow DC search of v(a,b) around the threshold
* What it proves: the static trip point of the comparator against the ladder's threshold.
* v(a,b) = Vref + od with Vref = vdd/12, the unloaded taps' difference; od is swept by .dc from
* -8 mV to +8 mV in 10 uV steps, then back. Each step starts from the previous solution, so a
* hysteresis would show as two trip points. Static: no lag enters.
*  offset_mv: the mean of the two trip points (cmp crossing vdd/2), od at the trip, in mV.
*  hyst_mv:   rising trip point minus falling trip point, in mV.
* Run with --samples N for the mismatch spread (the kit's sg13_lv mismatch; one draw a run).
.param vref={vdd/12} nleg=8
* -- supplies -----------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}                       ; supply of the bias copy (dac6's side)
Vddc  vddc 0 {vdd}                      ; the comparator's own supply
* -- bias: a bench copy of dac6's reference and its comparator leg -------------------------------
Iref  iref 0 100n                       ; the chip's 100 nA reference, sunk from dac6's diode
XPr   iref iref vdd vdd sg13_lv_pmos w=32u l=8u ng=32               ; dac6's reference diode, 32 units
XPc   ibias_cmp iref vdd vdd sg13_lv_pmos w={nleg*1u} l=8u ng={nleg} ; dac6's comparator leg, nleg units
Vcal  cal_en 0 {vdd}                    ; comparator on
* -- references: each ladder tap as its Thevenin source, 3.5 MOhm of rhigh and 1.25 pF of MIM ----
Vrp   vrpsrc 0 {vdd/2 + vdd/24}         ; vrefp, unloaded
Vrn   vrnsrc 0 {vdd/2 - vdd/24}         ; vrefn, unloaded
XRrp  vrpsrc vrefp 0 rhigh w=0.5u l=1183u
XRrn  vrnsrc vrefn 0 rhigh w=0.5u l=1183u
XCrp  vrefp 0 cap_cmim w=28.87u l=28.87u
XCrn  vrefn 0 cap_cmim w=28.87u l=28.87u
* -- plates: v(a,b) = Vref + od, symmetric about vcm = vdd/2, through 10 kOhm ----------------------
Vod   od 0 0                            ; the overdrive, swept
Bap   asrc 0 V = {vdd/2} + ({vref} + v(od))/2
Bbn   bsrc 0 V = {vdd/2} - ({vref} + v(od))/2
Ra    asrc a 10k
Rb    bsrc b 10k
Xcmp  vddc 0 a b vrefp vrefn ibias_cmp cal_en cmp comparator
Ccmp  cmp 0 2f                          ; the SAR's synchroniser input
.control
set num_threads=1
option reltol=1e-4
dc vod -8m 8m 10u
let vhalf = 0.5*v(vdd)[0]
let hs = v(cmp) - vhalf
meas dc tr_up when hs=0 rise=1
set trup = $&tr_up
dc vod 8m -8m -10u
let vhalf2 = 0.5*v(vdd)[0]
let hs2 = v(cmp) - vhalf2
meas dc tr_dn when hs2=0 fall=1
let offset_mv = ($trup + tr_dn)/2*1e3
let hyst_mv = ($trup - tr_dn)*1e3
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
