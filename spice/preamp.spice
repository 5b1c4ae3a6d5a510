* OPHEL comparator preamplifier

.subckt preamp INP INN OUTP OUTN RATE PBIAS VDD VSS

* tail, four mirror units (1.0 uA at RATE=1)
XPtail1 TAIL PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail2 TAIL PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail3 TAIL PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail4 TAIL PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Four more units at RATE=0 (0.2 uA in all). With the switched caps below, 0.1 uA left a
* full-scale step unsettled by 2 to 6 mV after the half period; 0.2 uA settles it to 0.1 mV.
XPtail5 TAILSLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail6 TAILSLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail7 TAILSLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail8 TAILSLOW PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtailrate TAILSLOW RATE TAIL VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Input pair with its well on the tail, in weak inversion (W/L = 4) so the tail keeps
* about 0.1 V at ss_cold with the inputs at VDD/2. 4 um^2 each sets the pair offset
* near 1.6 mV and the input near 17 fF.
XPinp OUTN INP TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPinn OUTP INN TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Loads are repeated long narrow units (0.3/6): two as a diode and one cross-coupled on
* each side, so the feedback ratio is 1/2 by construction at every corner and the gain is
* 3.3 to 5.3. The small W/L keeps the diode drop above 3 kT/q at ff_hot and RATE=0.
XNdiodep1 OUTP OUTP VSS VSS sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdiodep2 OUTP OUTP VSS VSS sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdioden1 OUTN OUTN VSS VSS sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdioden2 OUTN OUTN VSS VSS sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNcrossp OUTP OUTN VSS VSS sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNcrossn OUTN OUTP VSS VSS sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rate inverter
XPrate RATEB RATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNrate RATEB RATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* At RATE=0 join a 150 fF PMOS gate cap to each output. The gain falls to about 3.3 at
* ff_hot and RATE=0, and the cap keeps the integrated noise in budget there without slowing
* RATE=1. Gate caps to VDD stay inverted at the output level; a cap_cmim here stalled the
* transient (its internal 55 mOhm node).
XNslowp OUTP RATEB SLOWP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNslown OUTN RATEB SLOWN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcapp VDD SLOWP VDD VDD sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPcapn VDD SLOWN VDD VDD sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* hold both plates at VSS while RATE=1, so no node floats
XNclearp SLOWP RATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNclearn SLOWN RATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
Cw_TAIL TAIL VSS 1f
Cw_TAILSLOW TAILSLOW VSS 0.5f
Cw_OUTP OUTP VSS 2f
Cw_OUTN OUTN VSS 2f
Cw_RATEB RATEB VSS 0.5f
Cw_SLOWP SLOWP VSS 1f
Cw_SLOWN SLOWN VSS 1f

.ends preamp
