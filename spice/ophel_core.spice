* OPHEL core
.subckt ophel_core VDD VSS VREF VIN IBIAS RATE CLK RSTN CLKI RSTNI CMP
+ L_SMP L_LNK L_REF L_SND L_LCEN L_SP1 L_SP2 L_SP3 L_SP4 L_SP5 L_SP6 L_SP7 L_SP8 L_SP9
+ L_UP0 L_UP1 L_UP2 L_UP3 L_UP4 L_UP5 L_UP6 L_UP7 L_UP8 L_UP9
+ L_DN0 L_DN1 L_DN2 L_DN3 L_DN4 L_DN5 L_DN6 L_DN7 L_DN8 L_DN9

* pin buffers and switch drivers
xctrl CLK RATE RSTN CLKI RATEI RSTNI L_SMP L_LNK L_REF L_SND L_SP1 L_SP2 L_SP3 L_SP4 L_SP5
+ L_SP6 L_SP7 L_SP8 L_SP9 L_UP0 L_UP1 L_UP2 L_UP3 L_UP4 L_UP5 L_UP6 L_UP7 L_UP8 L_UP9 L_DN0
+ L_DN1 L_DN2 L_DN3 L_DN4 L_DN5 L_DN6 L_DN7 L_DN8 L_DN9 L_LCEN SMP SMPB LNK LNKB REF REFB SND
+ SNDB SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SPB1 SPB2 SPB3 SPB4 SPB5 SPB6 SPB7 SPB8 SPB9 DP0
+ DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 LCLK VDD VSS
+ ctrlbuf

* bias and common mode
xbias IBIAS RATEI PBIAS VDD VSS bias
xvcm VCM RATEI SND SNDB PBIAS VDD VSS vcm

* sampling switches and junction-split array
xsampler VIN VREF VCM BUSH BUSL END ENDR SMP SMPB LNK LNKB REF REFB SND SNDB VDD VSS sampler
xdac TOP END BUSH BUSL DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DN0 DN1 DN2 DN3 DN4 DN5 DN6
+ DN7 DN8 DN9 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SPB1 SPB2 SPB3 SPB4 SPB5 SPB6 SPB7 SPB8
+ SPB9 VCM SND SNDB VDD VSS jsdac

* Replica array for the comparator's second input. Its bottom plates stay on VSS through
* the NMOS drivers, and its series and section switches share the DAC's lines, so TOPR
* carries the same switch charge and leakage as TOP with no residue.
xreplica TOPR ENDR VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SPB1 SPB2 SPB3 SPB4 SPB5 SPB6 SPB7
+ SPB8 SPB9 VCM SND SNDB VDD VSS jsdac

* comparator
xpreamp TOP TOPR OUTP OUTN RATEI PBIAS VDD VSS preamp
xlatch OUTP OUTN LCLK CMP CMPB VDD VSS latch
.ends ophel_core
