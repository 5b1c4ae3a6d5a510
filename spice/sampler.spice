* OPHEL sampler
.subckt sampler VIN VREF VCM BUSH BUSL END INN SMP SMPB REF REFB SND SNDB VDD VSS

* input gate, VIN to BUSH
* l=0.25u gives the most conductance per gate area at mid-rail: 0.65 kOhm worst at ss_cold
XVN VIN SMP BUSH VSS sg13_lv_nmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XVP VIN SMPB BUSH VDD sg13_lv_pmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* bus link, BUSH to BUSL
* Half the input gate: it carries only the NMOS halves of the drivers.
XBN BUSH SMP BUSL VSS sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XBP BUSH SMPB BUSL VDD sg13_lv_pmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* reference switches
XREF BUSH REFB VREF VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 0.25 kOhm at ss_cold, 2.5 ns on 10 pF
XGND BUSL REF VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.18 kOhm at ss_cold

* Send, VCM to END, series pair
* When SMP closes, the VIN pin charge lifts the joined tops about 0.9 V above VCM, and
* Send must return that charge with only VDD/2 of gate drive. At ss_cold the NMOS passes
* 6.9 uA/um and the PMOS 1.6 uA/um there, so these widths carry about 100 uA.
* The PMOS sits on the VCM side in its own n-well tied to VCM: no body effect (seven
* times the current of a well at VDD), and when open the well diode holds the middle
* node near VCM. END sees only the NMOS, whose off current grows with its width.
XENP SEM SNDB VCM VCM sg13_lv_pmos w=60u l=0.2u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XENN END SND SEM VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* Sinn, VCM to INN, a tenth of Send onto a tenth of the array
XINP SIM SNDB VCM VCM sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XINN INN SND SIM VSS sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* Cinn, 1.0 pF
XCI0 INN VSS cap_cmim w=12.9u l=12.9u
XCI1 INN VSS cap_cmim w=12.9u l=12.9u
XCI2 INN VSS cap_cmim w=12.9u l=12.9u
XCI3 INN VSS cap_cmim w=12.9u l=12.9u

* estimated wire loads
Cw_BUSH BUSH VSS 5f ; estimated wire load, 50 um to the array
Cw_BUSL BUSL VSS 5f ; estimated wire load, 50 um to the array
Cw_END END VSS 3f ; estimated wire load, 30 um to the array
Cw_INN INN VSS 5f ; estimated wire load, 50 um to the preamp
Cw_SEM SEM VSS 1f ; estimated wire load
Cw_SIM SIM VSS 0.5f ; estimated wire load
.ends sampler
