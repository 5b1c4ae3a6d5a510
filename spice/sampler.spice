* OPHEL sampler
.subckt sampler VIN VREF VCM BUSH BUSL END ENDR SMP SMPB LNK LNKB REF REFB SND SNDB VDD VSS

* input gate, VIN to BUSH
* l=0.25u gives the most conductance per gate area at mid-rail: 0.65 kOhm worst at ss_cold.
* It opens a few ns after the tops float, so its channel charge lands on the bottoms only
* and needs no dummies.
XVN VIN SMP BUSH VSS sg13_lv_nmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XVP VIN SMPB BUSH VDD sg13_lv_pmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* bus link, BUSH to BUSL
* Half the input gate: it carries only the NMOS halves of the drivers.
XBN BUSH LNK BUSL VSS sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XBP BUSH LNKB BUSL VDD sg13_lv_pmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* reference switches
XREF BUSH REFB VREF VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 0.25 kOhm at ss_cold, 2.5 ns on 10 pF
XGND BUSL REF VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.18 kOhm at ss_cold

* Send, VCM to END, series pair
* When the input gate closes, the VIN pin charge lifts the tops about 0.9 V above VCM,
* and each top's switch must return its share with only VDD/2 of gate drive. Send gives
* END 6 to 7 ns of R*C at ss_cold, and jsdac's section switches are scaled from it. The
* PMOS faces END in its own n-well tied to END, so no junction on END sees a bias and
* the PMOS has no body effect while it returns that charge.
XENN VCM SND SEM VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XENP SEM SNDB END END sg13_lv_pmos w=60u l=0.2u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* Sinn, VCM to the replica's END, a copy of Send
XINN VCM SND SIM VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XINP SIM SNDB ENDR ENDR sg13_lv_pmos w=60u l=0.2u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* Well-to-substrate junctions of the two PMOS wells, 60 um^2 each, as capacitors at the
* density of the kit's n+ to substrate diode. The PDK has no n-well diode model, and
* their leakage is not simulated.
Cw_ENW END VSS 57f
Cw_INW ENDR VSS 57f

* estimated wire loads
Cw_BUSH BUSH VSS 5f ; estimated wire load, 50 um to the array
Cw_BUSL BUSL VSS 5f ; estimated wire load, 50 um to the array
Cw_END END VSS 3f ; estimated wire load, 30 um to the array
Cw_ENDR ENDR VSS 3f ; estimated wire load, 30 um to the replica
Cw_SEM SEM VSS 1f ; estimated wire load
Cw_SIM SIM VSS 1f ; estimated wire load
.ends sampler
