* OPHEL bias mirror

.subckt bias IBIAS RATE PBIAS VDD VSS

* diode at the pin, one mirror unit always on
XPdiode0 IBIAS PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Join the diode gate to its drain through a short poly resistor, because a subcircuit
* cannot short two ports. About 1.3 kOhm against the 0.5 pF or more on PBIAS is harmless.
XRjoin IBIAS PBIAS VSS rppd w=0.5u l=2u b=0

* nine more units at RATE=0, so one unit carries a tenth of IBIAS
XPdiode1 SLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPdiode2 SLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPdiode3 SLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPdiode4 SLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPdiode5 SLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPdiode6 SLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPdiode7 SLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPdiode8 SLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPdiode9 SLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rate switch, on while RATE is low; it sees the pin near VDD-0.4 V, so a PMOS with its gate at VSS is well on
XPrate SLOW RATE IBIAS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
Cw_IBIAS IBIAS VSS 2f
Cw_PBIAS PBIAS VSS 10f
Cw_SLOW SLOW VSS 2f

.ends bias
