* OPHEL common-mode buffer
.subckt vcm VCM RATE PBIAS VDD VSS

* divider, 12 MOhm of rhigh
* rhigh has five times the sheet resistance of rppd, so 0.1 uA costs a fifth of the area.
* Both halves are the same device, so its temperature coefficient drops out of VDD/2.
XRT1 VDD DT VSS rhigh w=0.5u l=100u b=9
XRT2 DT DIV VSS rhigh w=0.5u l=100u b=9
XRB1 DIV DB VSS rhigh w=0.5u l=100u b=9
XRB2 DB VSS VSS rhigh w=0.5u l=100u b=9
XCF DIV VSS cap_cmim w=25.8u l=25.8u ; 1 pF holds DIV against kickback through the followers

* bias from the mirror units
XU1 GN PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XU2 NREF PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR NREF NREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS GP NREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* level shifters
* The NMOS channels are short (higher threshold) so that the PMOS and NMOS gate-source
* voltages cancel and VCM sits within 20 mV of VDD/2 at every corner.
XM1 VSS DIV GN GN sg13_lv_pmos w=16u l=0.5u ng=3 as=3.84p ad=3.84p ps=22.77u pd=22.77u
XM2 VDD DIV GP VSS sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* class-AB output, 4 times the shifters
XM3 VDD GN VCM VSS sg13_lv_nmos w=16u l=0.2u ng=3 as=3.84p ad=3.84p ps=22.77u pd=22.77u
XM4 VSS GP VCM VCM sg13_lv_pmos w=64u l=0.5u ng=13 as=12.9p ad=12.9p ps=74.16u pd=74.16u

* RATE inverter
XRP RATEB RATE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN RATEB RATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fast-rate output legs, 20 times the shifters
* At 200 kS/s the array charge must leave VCM within 3.5 clock periods. In weak inversion
* the output resistance is about 36 mV over the quiescent current, so RATE=1 adds these
* legs and raises the quiescent current from about 0.7 uA to 4 uA.
XM3B DN3 GN VCM VSS sg13_lv_nmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XS3 DN3 RATEB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4B DN4 GP VCM VCM sg13_lv_pmos w=320u l=0.5u ng=64 as=62.3p ad=60.8p ps=354.9u pd=344.3u
XS4 DN4 RATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire loads
Cw_DT DT VSS 1f ; estimated wire load
Cw_DB DB VSS 1f ; estimated wire load
Cw_DIV DIV VSS 2f ; estimated wire load
Cw_NREF NREF VSS 0.5f ; estimated wire load
Cw_GN GN VSS 2f ; estimated wire load
Cw_GP GP VSS 2f ; estimated wire load
Cw_RATEB RATEB VSS 1f ; estimated wire load
Cw_DN3 DN3 VSS 1f ; estimated wire load
Cw_DN4 DN4 VSS 1f ; estimated wire load
Cw_VCM VCM VSS 10f ; estimated wire load, 100 um to the sampler
.ends vcm
