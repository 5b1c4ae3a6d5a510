# Revision 3: a VCM switch on every section top

Revision 3 changes how OPHEL samples. Every section top of both arrays gets its own switch to VCM, and these switches, Send, Sinn and Sp1..Sp9 all open on one edge, which becomes the sampling instant. The input gate opens a few nanoseconds later on the same edge. The array is therefore sampled on its top plates first, as in the usual bottom-plate sampling scheme, and the floating bottom plates can no longer change the charge that a section holds.

## Why

In revision 2 the input gate opens first (fall 2) and Send, Sinn and Sp open one cycle later (fall 3). During that cycle the tops are held at VCM while every bottom plate floats as one node, so any current into that node changes the charge of the whole array. At ff_hot several devices on it pass tens of nA:

| device on the floating bottoms | current at ff_hot | when |
|---|---|---|
| bus link NMOS, gate at VDD | 19.4 nA (gate current) | low inputs |
| input gate's NMOS dummy, gate at VDD | 17.4 nA (gate current) | low inputs |
| Sgnd, off, 1 V from drain to gate | 16.8 nA (gate-induced drain leakage) | high inputs |
| closed drivers' NMOS | a few nA | low inputs |

At 20 kS/s the cycle is 3.125 us, and 35 nA on the 10 pF array moves the sample by about 11 mV. The whole-converter run read 34 for an input of code 20 and 998 for 1003 at ff_hot, and the hold-drift bench gave 15.1 LSB against its 0.25 LSB limit. The replica cannot match this charge, because its bottom plates never float and the current depends on the input. No sizing in the budget of revision 2 brings it down by the factor of 60 that the hold-drift row needs.

Revision 2 already named the way out: a VCM switch on every section top of both arrays, opened with Send. Once each top has its own switch, no section top lags END through the ladder, so Send and Sp can open at the sampling instant without giving each decision its own instant (design review N2). After that edge the top charge of every section is fixed. Current into the bottom plates then moves the bottoms and the tops together and leaves the top charge alone, until the drivers set the bottoms to the references.

## Conversion

| Cycle and edge | Event |
|---|---|
| 15, rising | Sampling starts as before. Every section switch of both arrays closes with Send and Sinn |
| 2, falling | The sampling instant: Send, Sinn, the section switches and Sp1..Sp9 of both arrays open together, NMOS first. ctrlbuf holds the input gate closed for about 2 ns more, then it opens, and its channel charge lands on the floating bottoms only |
| 4, rising | Drivers and the bus link release the bottom plates |
| 4, falling | BUSH goes to VREF, BUSL to VSS, n-1 low |
| 5 to 14 | Decisions, unchanged |

The conversion keeps 16 cycles. ctrlbuf raises SNDB from the NOR of L_SND and SND through five delay cells, as it does for SPB, and keeps SMP high from the OR of L_SMP and SND through ten. A step of the input right after the sampling instant therefore reaches the bottoms only while they float, and the tops stay within the rails.

## Section switches

Section m (0..8) gets a series pair like Send: an NMOS towards VCM and a PMOS towards the section top in its own n-well tied to that top, gates on SND and SNDB. Section 9's top is END, which Send already serves. The pairs are Send scaled to the section's units (2 units for sections 0 and 1, 2^m after that), and where that would fall below the minimum width the devices are lengthened instead. A DC sweep of each closed pair at 10 mV from VCM gives R*C of 5.9 to 7.8 ns at ss_cold, 2.2 to 2.9 ns at tt and 1.5 to 2.2 ns at ff_hot, with END (Send) at 6.4, 2.9 and 2.2 ns. Every top therefore tracks a moving input with one common lag. The replica gets the same switches on its own tops. jsdac takes VCM, SND and SNDB as new ports, and ctrlbuf drives SND with buf_8 and SNDB with inv_8.

## What goes

- The input gate's dummies (XVND, XVPD). They were fitted at tt to cancel the gate's charge on the bottoms, which now cannot reach the tops' charge.
- The ladder's relaxation bound on Sp1..Sp9. Sp is then sized by the join alone, which allows narrower switches above Sp5 and less leakage and gate charge on the tops.

## What it costs

- Nine more switch pairs on the floating tops of each array. Each PMOS sits in a well tied to its top and passes gate current from SNDB into it, about 1.1 to 1.6 pA per unit at VCM - 0.5 V and 0.5 pA per unit the other way at ff_hot. The replica sees that current only at VCM, so the part that follows the residue stays. An estimate for 0.49 V at 20 kS/s gives 0.2 LSB at decision 2 rising to 0.45 LSB at decision 9, on top of the tops' own drift of 1 to 2 LSB that revision 2 already showed near mid-scale at ff_hot. The hold-drift row is therefore expected to miss at ff_hot until Sp and these pairs are narrowed against it.
- TOP carries the section 0 pair and its well, 2 to 3 fF more, so a(0) falls from about 0.58 to 0.54.
- More load on SND, SNDB and VCM, with a larger charge from VCM when the switches open, shared with the replica.
- Benches that drive the logic lines by hand (code widths, hold drift, the switch and VCM benches) change to the new timeline.

## Review

One reviewer read the proposal against the plan and its review and ran single-device and one-section transients at the three corners. The change was found fit to build with these findings handled:

| Finding | Handling |
|---|---|
| The first draft opened the input gate one cycle after the tops. An input step in that cycle pushed the floating tops to 1.63 V and -0.4 V at ff_hot and left 4 to 12 LSB | The input gate opens about 2 ns after SNDB on the same edge. A row steps the input full scale 50 ns after the sampling instant and compares the code with that of the sampled level |
| The hold-drift row will still miss (PMOS gate current on the tops, tops' own drift) | Expected figure stated above; the row joins the sign-off and stays pending while it misses |
| Scaling by width alone spreads R*C from 5.8 to 8.6 ns, and section 0 holds 2 units | Sized per section in a DC sweep, spread under 2 ns at ss_cold |
| Which device of the pair opens first was not controlled | SNDB rises about 2 ns after SND, NMOS first |
| SND, SNDB and VCM carry twice the gate area | buf_8 and inv_8; the VCM bench and the whole-converter runs cover the edge |
| Replica tied off from VCM, SND or SNDB would sample its small sections only through Sinn | Left for the mismatch and fault work |

## Checks

Every existing row stays, with limits unchanged. The hold-drift bench runs the new timeline at every corner and is added to the sign-off. The ramp bench decides whether the common lag leaves every code within 1 LSB.
