* ladder v2 (draft): rhigh reference string for vcm, the comparator threshold vrefp/vrefn and the
* replica's input vip/vin. vrefp - vrefn = vdd/12 (Vref); vip - vin = vdd/48 = Vref/4.
.subckt ladder vdd vss vcm vrefp vrefn vip vin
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
XRc1  vrefp nc1 vss rhigh w=3u l=276u
XRc2  nc1  nc2  vss rhigh w=3u l=276u
XRc3  nc2  vip  vss rhigh w=3u l=276u
XRc4  vip  vcm  vss rhigh w=3u l=276u
XRc5  vcm  vin  vss rhigh w=3u l=276u
XRc6  vin  nc6  vss rhigh w=3u l=276u
XRc7  nc6  nc7  vss rhigh w=3u l=276u
XRc8  nc7  vrefn vss rhigh w=3u l=276u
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
XCcm  vcm   vss cap_cmim w=28.87u l=28.87u
XCp   vrefp vss cap_cmim w=28.87u l=28.87u
XCn   vrefn vss cap_cmim w=28.87u l=28.87u
XCip  vip   vss cap_cmim w=28.87u l=28.87u
XCin  vin   vss cap_cmim w=28.87u l=28.87u
.ends ladder
