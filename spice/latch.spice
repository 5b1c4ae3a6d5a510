* OPHEL StrongARM latch

.subckt latch INP INN LCLK CMP CMPB VDD VSS

* clock inverter, drives the tail and every reset device
XPclk CLKB LCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNclk CLKB LCLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Tail, long and narrow for a few microamps, so the pair runs near weak inversion and
* integrates for several nanoseconds; both lower the latch noise
XPtail TAIL CLKB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, 1 um^2 each for matching; INP above INN slows X1, so Y2 wins
XPinp X1 INP TAIL VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPinn X2 INN TAIL VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Load X1 and X2 with about 20 fF each. A longer integration lowers the latch noise, and
* the time is cheap against the half clock period. PMOS gate caps to VDD stay inverted over
* the integration range; cap_cmim here stalled the transient at every reset edge (its
* internal 55 mOhm node).
XPcapx1 VDD X1 VDD VDD sg13_lv_pmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XPcapx2 VDD X2 VDD VDD sg13_lv_pmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* cross-coupled pairs
XPcross1 Y1 Y2 X1 VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPcross2 Y2 Y1 X2 VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNcross1 Y1 Y2 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNcross2 Y2 Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset to VSS while LCLK is low
XNresetx1 X1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNresetx2 X2 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNresety1 Y1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNresety2 Y2 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Output inverters with a high threshold (strong PMOS, weak long NMOS). Both Y nodes rise
* together before they part, and a runt on both would set and clear the SR stage at once.
XPinv1 S1 Y1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv1 S1 Y1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPinv2 S2 Y2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv2 S2 Y2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NAND set-reset stage: S2 low sets CMP, S1 low clears it, both high hold
XPnandp1 CMP S2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPnandp2 CMP CMPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNnandp1 CMP S2 NP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNnandp2 NP CMPB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPnandn1 CMPB S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPnandn2 CMPB CMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNnandn1 CMPB S1 NN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNnandn2 NN CMP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads
Cw_CLKB CLKB VSS 1.5f
Cw_TAIL TAIL VSS 0.5f
Cw_X1 X1 VSS 0.5f
Cw_X2 X2 VSS 0.5f
Cw_Y1 Y1 VSS 1f
Cw_Y2 Y2 VSS 1f
Cw_S1 S1 VSS 0.5f
Cw_S2 S2 VSS 0.5f
Cw_NP NP VSS 0.2f
Cw_NN NN VSS 0.2f
Cw_CMP CMP VSS 2f
Cw_CMPB CMPB VSS 1f

.ends latch
