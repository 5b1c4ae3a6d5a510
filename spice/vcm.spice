* OPHEL common-mode buffer
.subckt vcm VCM RATE SND SNDB PBIAS VDD VSS

* divider, 12 MOhm of rhigh
* rhigh has five times the sheet resistance of rppd, so 0.1 uA costs a fifth of the area.
* Both halves are the same device, so its temperature coefficient drops out of VDD/2.
* No filter capacitor: DIV must settle within a few microseconds of power-up, and the
* shifter gates load it with a few femtofarads only.
XRT1 VDD DT VSS rhigh w=0.5u l=100u b=9
XRT2 DT DIV VSS rhigh w=0.5u l=100u b=9
XRB1 DIV DB VSS rhigh w=0.5u l=100u b=9
XRB2 DB VSS VSS rhigh w=0.5u l=100u b=9

* shifter bias, two mirror units in series (125 nA / 12.5 nA)
XU1 UMID PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XU2 GN PBIAS UMID VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifters
* M1 returns its current through the NMOS diode, which mirrors it into M2, so both
* shifters run on the same 125 nA.
XM1 NREF DIV GN GN sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR NREF NREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS GP NREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 VDD DIV GP VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* class-AB output legs
* M1, M2 and every leg close a translinear loop, so the legs stay class A around VCM
* with no dead zone. Channel lengths set the offset: the PMOS at 0.3 um and the NMOS at
* 0.2 um have thresholds that cancel the body effect of the NMOS legs, and VCM stays
* within 20 mV of DIV at every corner and rate.

* idle leg, about 0.1 uA, holds VCM between samples
XN0 VDD GN VCM VSS sg13_lv_nmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XP0 VSS GP VCM VCM sg13_lv_pmos w=1.6u l=0.3u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* rate inverter
XIRP RATEB RATE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIRN RATEB RATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sampling legs, switched in their drains while Send is closed
* Only the tail of the array charge sets the sampling error, and it decays through the
* 10 kOhm source, the switches and the output resistance in series. At 8 uA (RATE=1)
* the output is 2.1 kOhm, about 21 ns of the 165 ns time constant on the 10 pF array.
* Send is closed for 3.5 of 16 clock periods, so a conversion averages about 2.1 uA.
* At RATE=0 the shifters carry a tenth and only the first quarter of the legs is
* switched in: 0.35 uA and about 110 kOhm, 1.2 us against the 10.9 us window.
XNA DA GN VCM VSS sg13_lv_nmos w=12u l=0.2u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XPA EA GP VCM VCM sg13_lv_pmos w=30u l=0.3u ng=5 as=6.12p ad=6.12p ps=38.04u pd=38.04u
XSA DA SNDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTA EA SND VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sampling legs at RATE=1 only
XNF DF GN VCM VSS sg13_lv_nmos w=36u l=0.2u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u
XPF EF GP VCM VCM sg13_lv_pmos w=90u l=0.3u ng=15 as=16.32p ad=16.32p ps=101.4u pd=101.4u
XSF DF SNDB SF VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSFR SF RATEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTF EF SND TF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTFR TF RATE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output reservoir, 1 pF
* Takes the gate charge of Send and Sinn at the sampling edge, so VCM moves by only
* tens of millivolts there.
XCO VCM VSS cap_cmim w=25.8u l=25.8u

* estimated wire loads
Cw_DT DT VSS 1f ; estimated wire load
Cw_DB DB VSS 1f ; estimated wire load
Cw_DIV DIV VSS 2f ; estimated wire load
Cw_UMID UMID VSS 0.5f ; estimated wire load
Cw_NREF NREF VSS 0.5f ; estimated wire load
Cw_GN GN VSS 3f ; estimated wire load, gates of all legs
Cw_GP GP VSS 3f ; estimated wire load, gates of all legs
Cw_RATEB RATEB VSS 1f ; estimated wire load
Cw_DA DA VSS 1f ; estimated wire load
Cw_EA EA VSS 1f ; estimated wire load
Cw_DF DF VSS 1f ; estimated wire load
Cw_EF EF VSS 1f ; estimated wire load
Cw_SF SF VSS 0.5f ; estimated wire load
Cw_TF TF VSS 0.5f ; estimated wire load
Cw_VCM VCM VSS 10f ; estimated wire load, 100 um to the sampler
.ends vcm
