* OPHEL control buffers
.subckt ctrlbuf CLK RATE RSTN CLKI RATEI RSTNI L_SMP L_LNK L_REF L_SND L_SP1 L_SP2 L_SP3 L_SP4
+ L_SP5 L_SP6 L_SP7 L_SP8 L_SP9 L_UP0 L_UP1 L_UP2 L_UP3 L_UP4 L_UP5 L_UP6 L_UP7 L_UP8 L_UP9 L_DN0
+ L_DN1 L_DN2 L_DN3 L_DN4 L_DN5 L_DN6 L_DN7 L_DN8 L_DN9 L_LCEN SMP SMPB LNK LNKB REF REFB SND SNDB
+ SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SPB1 SPB2 SPB3 SPB4 SPB5 SPB6 SPB7 SPB8 SPB9 DP0 DP1 DP2 DP3
+ DP4 DP5 DP6 DP7 DP8 DP9 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 LCLK VDD VSS

* input pins
XCLK CLKI CLK VDD VSS sg13g2_buf_2
XRATE RATEI RATE VDD VSS sg13g2_buf_1
XRSTN RSTNI RSTN VDD VSS sg13g2_buf_1

* latch clock, gated while the clock is low
XLCLK LCLK CLKI L_LCEN VDD VSS sg13g2_and2_1

* bus link and reference gates
* Each true line is a buffer and its complement an inverter of the same strength, so the
* pair differs by one internal stage (0.1 ns at tt, 0.2 ns at ss_cold).
XLNK LNK L_LNK VDD VSS sg13g2_buf_2
XLNKB LNKB L_LNK VDD VSS sg13g2_inv_2
XREF REF L_REF VDD VSS sg13g2_buf_2
XREFB REFB L_REF VDD VSS sg13g2_inv_2

* Send and section switches
* SND and SNDB drive Send, Sinn and the section switches of both arrays. The NMOS
* opens first, as in the series switches: SNDB is the NOR of L_SND and SND through five
* delay cells, so it rises about 2 ns after SND falls and falls with L_SND rising.
XSND SND L_SND VDD VSS sg13g2_buf_8
XSNDD1 SND_DELAY1 SND VDD VSS sg13g2_dlygate4sd3_1
XSNDD2 SND_DELAY2 SND_DELAY1 VDD VSS sg13g2_dlygate4sd3_1
XSNDD3 SND_DELAY3 SND_DELAY2 VDD VSS sg13g2_dlygate4sd3_1
XSNDD4 SND_DELAY4 SND_DELAY3 VDD VSS sg13g2_dlygate4sd3_1
XSNDD5 SND_DELAY5 SND_DELAY4 VDD VSS sg13g2_dlygate4sd3_1
XSNDH SND_HOLD L_SND SND_DELAY5 VDD VSS sg13g2_or2_2
XSNDB SNDB SND_HOLD VDD VSS sg13g2_inv_8

* input gate
* L_SMP falls on the same edge as L_SND. The gate is held closed by SND through five
* more delay cells, so it opens only after every top floats and its channel charge
* reaches the bottoms alone. It closes with L_SMP rising.
XSMPD1 SMP_DELAY1 SND_DELAY5 VDD VSS sg13g2_dlygate4sd3_1
XSMPD2 SMP_DELAY2 SMP_DELAY1 VDD VSS sg13g2_dlygate4sd3_1
XSMPD3 SMP_DELAY3 SMP_DELAY2 VDD VSS sg13g2_dlygate4sd3_1
XSMPD4 SMP_DELAY4 SMP_DELAY3 VDD VSS sg13g2_dlygate4sd3_1
XSMPD5 SMP_DELAY5 SMP_DELAY4 VDD VSS sg13g2_dlygate4sd3_1
XSMPH SMP_HOLD L_SMP SMP_DELAY5 VDD VSS sg13g2_or2_2
XSMP SMP SMP_HOLD VDD VSS sg13g2_buf_4
XSMPB SMPB SMP_HOLD VDD VSS sg13g2_inv_4

* series switches
* Each line drives the pair of both arrays. Gate area doubles with m up to Sp4 and grows
* more slowly after, so SP9 and SPB9 each carry about 0.15 pF with their wiring.
XSP1 SP1 L_SP1 VDD VSS sg13g2_buf_1
XSP2 SP2 L_SP2 VDD VSS sg13g2_buf_1
XSP3 SP3 L_SP3 VDD VSS sg13g2_buf_1
XSP4 SP4 L_SP4 VDD VSS sg13g2_buf_1
XSP5 SP5 L_SP5 VDD VSS sg13g2_buf_1
XSP6 SP6 L_SP6 VDD VSS sg13g2_buf_1
XSP7 SP7 L_SP7 VDD VSS sg13g2_buf_2
XSP8 SP8 L_SP8 VDD VSS sg13g2_buf_2
XSP9 SP9 L_SP9 VDD VSS sg13g2_buf_4

* series-switch complements
* Each pair opens NMOS first, so that the PMOS channel charge cannot reach the group
* through a closed NMOS. SPB is the NOR of L_SP and a copy of SP9 through five delay cells,
* so it rises about 2 ns after SP falls and falls with SP rising. One copy serves all
* nine lines because they all open on the same edge and SP9 closes last: while SP9 is
* high, every pair is closed.
XSPD1 SP_DELAY1 SP9 VDD VSS sg13g2_dlygate4sd3_1
XSPD2 SP_DELAY2 SP_DELAY1 VDD VSS sg13g2_dlygate4sd3_1
XSPD3 SP_DELAY3 SP_DELAY2 VDD VSS sg13g2_dlygate4sd3_1
XSPD4 SP_DELAY4 SP_DELAY3 VDD VSS sg13g2_dlygate4sd3_1
XSPD5 SP_DELAY5 SP_DELAY4 VDD VSS sg13g2_dlygate4sd3_1
XSPB1 SPB1 L_SP1 SP_DELAY5 VDD VSS sg13g2_nor2_1
XSPB2 SPB2 L_SP2 SP_DELAY5 VDD VSS sg13g2_nor2_1
XSPB3 SPB3 L_SP3 SP_DELAY5 VDD VSS sg13g2_nor2_1
XSPB4 SPB4 L_SP4 SP_DELAY5 VDD VSS sg13g2_nor2_1
XSPB5 SPB5 L_SP5 SP_DELAY5 VDD VSS sg13g2_nor2_1
XSPB6 SPB6 L_SP6 SP_DELAY5 VDD VSS sg13g2_nor2_1
XSPH7 SP_HOLD7 L_SP7 SP_DELAY5 VDD VSS sg13g2_or2_2
XSPH8 SP_HOLD8 L_SP8 SP_DELAY5 VDD VSS sg13g2_or2_2
XSPH9 SP_HOLD9 L_SP9 SP_DELAY5 VDD VSS sg13g2_or2_2
XSPB7 SPB7 SP_HOLD7 VDD VSS sg13g2_inv_2
XSPB8 SPB8 SP_HOLD8 VDD VSS sg13g2_inv_2
XSPB9 SPB9 SP_HOLD9 VDD VSS sg13g2_inv_4

* bottom-plate drivers, PMOS gates
XDP0 DP0 L_UP0 VDD VSS sg13g2_inv_1
XDP1 DP1 L_UP1 VDD VSS sg13g2_inv_1
XDP2 DP2 L_UP2 VDD VSS sg13g2_inv_1
XDP3 DP3 L_UP3 VDD VSS sg13g2_inv_1
XDP4 DP4 L_UP4 VDD VSS sg13g2_inv_1
XDP5 DP5 L_UP5 VDD VSS sg13g2_inv_1
XDP6 DP6 L_UP6 VDD VSS sg13g2_inv_1
XDP7 DP7 L_UP7 VDD VSS sg13g2_inv_1
XDP8 DP8 L_UP8 VDD VSS sg13g2_inv_2
XDP9 DP9 L_UP9 VDD VSS sg13g2_inv_4

* bottom-plate drivers, NMOS gates
XDN0 DN0 L_DN0 VDD VSS sg13g2_buf_1
XDN1 DN1 L_DN1 VDD VSS sg13g2_buf_1
XDN2 DN2 L_DN2 VDD VSS sg13g2_buf_1
XDN3 DN3 L_DN3 VDD VSS sg13g2_buf_1
XDN4 DN4 L_DN4 VDD VSS sg13g2_buf_1
XDN5 DN5 L_DN5 VDD VSS sg13g2_buf_1
XDN6 DN6 L_DN6 VDD VSS sg13g2_buf_1
XDN7 DN7 L_DN7 VDD VSS sg13g2_buf_1
XDN8 DN8 L_DN8 VDD VSS sg13g2_buf_2
XDN9 DN9 L_DN9 VDD VSS sg13g2_buf_4

* estimated wire loads
Cw_CLKI CLKI VSS 5f ; estimated wire load, 50 um
Cw_RATEI RATEI VSS 5f ; estimated wire load, 50 um
Cw_RSTNI RSTNI VSS 5f ; estimated wire load, 50 um
Cw_LCLK LCLK VSS 5f ; estimated wire load, 50 um
Cw_SMP SMP VSS 10f ; estimated wire load, 100 um to the sampler
Cw_SMPB SMPB VSS 10f ; estimated wire load, 100 um to the sampler
Cw_LNK LNK VSS 10f ; estimated wire load, 100 um to the sampler
Cw_LNKB LNKB VSS 10f ; estimated wire load, 100 um to the sampler
Cw_REF REF VSS 8f ; estimated wire load, 80 um to the sampler
Cw_REFB REFB VSS 8f ; estimated wire load, 80 um to the sampler
Cw_SND SND VSS 42f ; estimated wire load, 80 um to the sampler, 40 um to the follower and 300 um to both arrays
Cw_SNDB SNDB VSS 42f ; estimated wire load, 80 um to the sampler, 40 um to the follower and 300 um to both arrays
Cw_SP1 SP1 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SP2 SP2 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SP3 SP3 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SP4 SP4 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SP5 SP5 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SP6 SP6 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SP7 SP7 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SP8 SP8 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SP9 SP9 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SPB1 SPB1 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SPB2 SPB2 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SPB3 SPB3 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SPB4 SPB4 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SPB5 SPB5 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SPB6 SPB6 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SPB7 SPB7 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SPB8 SPB8 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_SPB9 SPB9 VSS 30f ; estimated wire load, 300 um to both arrays
Cw_DP0 DP0 VSS 15f ; estimated wire load, 150 um to the array
Cw_DP1 DP1 VSS 15f ; estimated wire load, 150 um to the array
Cw_DP2 DP2 VSS 15f ; estimated wire load, 150 um to the array
Cw_DP3 DP3 VSS 15f ; estimated wire load, 150 um to the array
Cw_DP4 DP4 VSS 15f ; estimated wire load, 150 um to the array
Cw_DP5 DP5 VSS 15f ; estimated wire load, 150 um to the array
Cw_DP6 DP6 VSS 15f ; estimated wire load, 150 um to the array
Cw_DP7 DP7 VSS 15f ; estimated wire load, 150 um to the array
Cw_DP8 DP8 VSS 15f ; estimated wire load, 150 um to the array
Cw_DP9 DP9 VSS 15f ; estimated wire load, 150 um to the array
Cw_DN0 DN0 VSS 15f ; estimated wire load, 150 um to the array
Cw_DN1 DN1 VSS 15f ; estimated wire load, 150 um to the array
Cw_DN2 DN2 VSS 15f ; estimated wire load, 150 um to the array
Cw_DN3 DN3 VSS 15f ; estimated wire load, 150 um to the array
Cw_DN4 DN4 VSS 15f ; estimated wire load, 150 um to the array
Cw_DN5 DN5 VSS 15f ; estimated wire load, 150 um to the array
Cw_DN6 DN6 VSS 15f ; estimated wire load, 150 um to the array
Cw_DN7 DN7 VSS 15f ; estimated wire load, 150 um to the array
Cw_DN8 DN8 VSS 15f ; estimated wire load, 150 um to the array
Cw_DN9 DN9 VSS 15f ; estimated wire load, 150 um to the array
Cw_SP_DELAY1 SP_DELAY1 VSS 0.5f ; estimated wire load
Cw_SP_DELAY2 SP_DELAY2 VSS 0.5f ; estimated wire load
Cw_SP_DELAY3 SP_DELAY3 VSS 0.5f ; estimated wire load
Cw_SP_DELAY4 SP_DELAY4 VSS 0.5f ; estimated wire load
Cw_SP_DELAY5 SP_DELAY5 VSS 10f ; estimated wire load, 100 um to nine gates
Cw_SP_HOLD7 SP_HOLD7 VSS 1f ; estimated wire load
Cw_SP_HOLD8 SP_HOLD8 VSS 1f ; estimated wire load
Cw_SP_HOLD9 SP_HOLD9 VSS 1f ; estimated wire load
.ends ctrlbuf
