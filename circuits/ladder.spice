* ladder: rhigh reference string for vcm, the comparator's threshold vrefp/vrefn and the replica's
* input vip/vin; always on. vcm = vdd/2; vrefp - vrefn = Vref = vdd/12 (100 mV at 1.2 V);
* vip - vin = Vref/4.
* The calibration uses only the ratio (vip - vin) / (vrefp - vrefn) = 2/8 of the eight central
* units, so those are wide and large: rhigh w=3u l=320u (149 kOhm, 960 um2): the kit's 10 nm width
* sigma is 0.33 % a unit and the sheet sigma 5 %um / sqrt(960 um2) = 0.16 %, so the ratio's sigma is
* ~0.23 % (its share of the cutoff's mismatch budget). The 11 outer units a side (w=0.5u l=184u,
* 596 kOhm at tt, 4.64 central units, the same at every corner) set only the absolute Vref and
* vcm: 14.3 MOhm in all, 84 nA at 1.2 V.
* Each tap carries a 1.25 pF cap_cmim to vss: the taps see up to ~3.5 MOhm, and the replica's input
* chop and the comparator's inputs draw charge from them.
.subckt ladder vdd vss vcm vrefp vrefn vip vin
* -- upper 11 outer units: vdd to vrefp ----------------------------------------------------------
XRu1  vdd  nu1  vss rhigh w=0.5u l=184u
XRu2  nu1  nu2  vss rhigh w=0.5u l=184u
XRu3  nu2  nu3  vss rhigh w=0.5u l=184u
XRu4  nu3  nu4  vss rhigh w=0.5u l=184u
XRu5  nu4  nu5  vss rhigh w=0.5u l=184u
XRu6  nu5  nu6  vss rhigh w=0.5u l=184u
XRu7  nu6  nu7  vss rhigh w=0.5u l=184u
XRu8  nu7  nu8  vss rhigh w=0.5u l=184u
XRu9  nu8  nu9  vss rhigh w=0.5u l=184u
XRu10 nu9  nu10 vss rhigh w=0.5u l=184u
XRu11 nu10 vrefp vss rhigh w=0.5u l=184u
* -- the central units: Vref = 8 units, Vref/4 = 2 units about vcm ---------------------------------
XRc1  vrefp nc1 vss rhigh w=3u l=320u
XRc2  nc1  nc2  vss rhigh w=3u l=320u
XRc3  nc2  vip  vss rhigh w=3u l=320u
XRc4  vip  vcm  vss rhigh w=3u l=320u
XRc5  vcm  vin  vss rhigh w=3u l=320u
XRc6  vin  nc6  vss rhigh w=3u l=320u
XRc7  nc6  nc7  vss rhigh w=3u l=320u
XRc8  nc7  vrefn vss rhigh w=3u l=320u
* -- lower 11 outer units: vrefn to vss ----------------------------------------------------------
XRl11 vrefn nl10 vss rhigh w=0.5u l=184u
XRl10 nl10 nl9  vss rhigh w=0.5u l=184u
XRl9  nl9  nl8  vss rhigh w=0.5u l=184u
XRl8  nl8  nl7  vss rhigh w=0.5u l=184u
XRl7  nl7  nl6  vss rhigh w=0.5u l=184u
XRl6  nl6  nl5  vss rhigh w=0.5u l=184u
XRl5  nl5  nl4  vss rhigh w=0.5u l=184u
XRl4  nl4  nl3  vss rhigh w=0.5u l=184u
XRl3  nl3  nl2  vss rhigh w=0.5u l=184u
XRl2  nl2  nl1  vss rhigh w=0.5u l=184u
XRl1  nl1  vss  vss rhigh w=0.5u l=184u
* -- tap decoupling, one 1.25 pF unit each -------------------------------------------------------
XCcm  vcm   vss cap_cmim w=28.87u l=28.87u
XCp   vrefp vss cap_cmim w=28.87u l=28.87u
XCn   vrefn vss cap_cmim w=28.87u l=28.87u
XCip  vip   vss cap_cmim w=28.87u l=28.87u
XCin  vin   vss cap_cmim w=28.87u l=28.87u
.ends ladder
