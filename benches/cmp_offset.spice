Laoris comparator: input-referred offset, the trip point held by a DC servo
* What it proves: the static trip point of the comparator against the ladder's threshold.
* v(a,b) = Vref + od with Vref = vdd/12, the unloaded taps' difference. A bench servo sets
* od = vdd/2 - v(cmp), so one operating point lands on the trip: cmp sits |od| (the offset, tenths
* of a mV) from vdd/2, which the comparator's gain near the trip (about 1e6) refers to the input
* as about 1 nV; the point is solved to ngspice's voltage tolerance, about 1 uV. Static: no lag.
*  offset_mv: od at the trip, in mV.
* A .dc sweep of od through the trip (10 uV steps, both ways) failed to converge at the step where
* cmp flips in 9 of 23 runs (the three corners and the 20 samples at tt), and ngspice's transient
* fallback put a 10 uV false trip there; the servo point converges by gmin or source stepping in
* all 23.
* The comparator has no positive feedback; the sweeps read no hysteresis beyond their 10 uV step.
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
Vmid  mid 0 {vdd/2}
Eod   od 0 mid cmp 1                    ; the servo: od = vdd/2 - v(cmp)
Bap   asrc 0 V = {vdd/2} + ({vref} + v(od))/2
Bbn   bsrc 0 V = {vdd/2} - ({vref} + v(od))/2
Ra    asrc a 10k
Rb    bsrc b 10k
Xcmp  vddc 0 a b vrefp vrefn ibias_cmp cal_en cmp comparator
Ccmp  cmp 0 2f                          ; the SAR's synchroniser input
.control
set num_threads=1
option reltol=1e-4
op
let offset_mv = v(od)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
