# Design notes

Each note gives a failure met while building OPHEL, its cause and its fix.

## Whole converter and logic

**No operating point for the whole converter.** With every switch open in reset, the array tops, the bottom plates and the middle nodes of the series pairs float, and ngspice's gmin and source stepping both failed after more than three minutes. The convert deck now starts from `uic` (a power-up from zero) with `rshunt=1e14`, and the reset is held for 0.9 us before the clock starts.

**The SAR logic never reset under d_cosim.** Verilator starts every register at zero, and an asynchronous reset only acts on an edge, so with RST_N low from time zero the count started at cycle 0 instead of 14 and every conversion began two cycles early. The bench now lets RST_N fall 0.2 us after power-up, as a power-on reset does.

**d_cosim drops bits above 32.** The ngspice shim builds its masks with `1 << i` on an int, so one 44-bit output vector would lose its top bits. The wrapper has two 22-bit output vectors of the same width class, which Verilator lists in declaration order. The Makefile checks that order in the generated `outputs.h` before the library is used.

**vlnggen names its library after a `.v` file only.** With SystemVerilog sources it writes `.so`, which the Makefile renames to `build/cosim/ophel_sar.so`. A comment that began with the word "Verilator" was also read as a Verilator pragma and stopped the build.

**Logic power.** The first control used a dual-edge register for every switch line: 92 flip-flops. The present control keeps only the three phase lines on both edges, forms each switch line as an OR of registers that change on opposite edges, and clock-gates the output register: 44 flip-flops. No power run of the 92-flip-flop control is on record, so no figure is stated for it. For the 44-flip-flop control the convert bench at tt printed logic_power_fast_uw = 8.42 (CI run of the first landing), 86% of it flip-flop internal power in the kit's typical Liberty, so clock gating alone did not bring the logic near its budget.

**Energy meter cases.** With 10 Ohm ideal switches the 3-bit cases read 7.33/8 instead of 7/8 C*Vref^2, because the current spikes were narrower than ngspice's time steps. The cases use 1 kOhm switches and a 0.5 ns step limit, and then agree with the hand figures within 0.01%.

## Array (jsdac)

**TOP reached only about half its ideal step.** The gate capacitance of the closed series switches was about one unit capacitor per Sp1-sized unit, so a(k) was near 0.5. Sp1 was shrunk to 0.45/0.9 um (NMOS/PMOS), which gives a(0) = 0.58 and a(k) = 0.72 to 0.78 later.

**Dummy residual of 1.2 LSB when SP and SPB switch together.** Holes from the PMOS reached the group through the NMOS that was still on. The NMOS must open first: SPB must rise about 2 ns after SP falls. The trim in code_widths assumes this order, and ctrlbuf provides it.

**Dummy residual that depended on switch size.** In the PDK model the channel charge per finger depends on the finger count (2.99 fC at one finger against 2.22 fC per finger asymptotically). Each dummy is built from half of its switch's own fingers at the same finger width, trimmed for the model's edge charge.

**The dummies do not track corners.** Without dummies the hold offset is 16 to 22 LSB, and 1% of dummy ratio is worth about 0.35 LSB. After the trim at tt, code_widths reads 0.18 LSB at tt but 0.82 LSB at ss_cold and 2.79 LSB at ff_hot. This stays open for the corner work.

## Sampler and common mode

**Wide single-finger devices.** Devices wider than about 20 um in one finger gave a worse on-resistance than narrower ones. The switches use fingers of about 5 um.

**Send current-limited.** A first Send of 4/20 um left the tops 1.4 V high and 401 LSB of a step in the sample at ss_cold. The pair is sized for about 100 uA at ss_cold, with its PMOS in its own well tied to VCM.

**VCM offset.** The first follower sat 64 mV above VDD/2 because its PMOS and NMOS gate-source voltages did not cancel. Shorter NMOS channels and a wider PMOS level shifter fixed it.

**VCM slews in the whole converter.** In the first whole-converter run at tt every code was low, by 1 LSB at 0.1 V up to 7 LSB at 0.92 V and by 6 to 7 LSB at 20 kS/s. During sampling VCM sat near 0.50 V instead of 0.60 V and the follower slewed at a few uA, so the VIN pin was still 5 mV from its source 3.4 cycles into sampling, and TOP lagged END by 4.5 mV at the sampling instant because the series pairs conduct poorly 0.1 V below their design point. This is the series loop of design review case C3: the array's 10 pF sits between the input's 10 kOhm and the follower. Two fixes brought the tt codes within 2 LSB (power 14.9 uW). First, ctrlbuf now opens each series switch's NMOS about 2 ns before its PMOS, through one shared chain of kit delay cells and a NOR per line; this alone moved the codes from 937/763 to 942/767, and an ideal VCM source gave the same low codes as the old follower. Second, the follower is a class-AB stage whose extra legs are switched in by SMP only while sampling (7.9 uA then, 2.56 uA averaged at 200 kS/s), and a 1 pF filter on the divider, which drifted VCM by 5 to 20 mV/us after start-up, was removed. A full-scale step still leaves 0.41 to 1.69 LSB at the sampling instant over the corners (sampling_settle_fast, pending); with an ideal VCM it is 1.72 LSB at ss_cold, so the rest lies in the switches and the source.

## Hazard runs on the first cut

These runs were made once on the first cut, as the plan asks, and their figures are recorded whatever they show.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| Sp1 resistance within 30 mV of VCM (kOhm) | 51 | 463 | 25 |
| Driver 9 resistance over 0 to 1.0 V (kOhm) | 3.0 | 6.2 | 2.1 |
| Input gate resistance over 0 to 1.0 V (kOhm) | 0.20 | 0.65 | 0.12 |
| Send resistance at VCM (kOhm) | 0.57 | 1.29 | 0.44 |
| Current through open Sp2, 0.25 V across (pA) | 0.15 | 0.44 | 0.50 |
| Current through open Sp9, 0.25 V across (pA) | 1.5 | 1.2 | 8.5 |
| Array top leakage to the rails, Sp2 group / Sp9 group | 20 pA / 2.9 nA | 2 pA / 0.21 nA | 221 pA / 41 nA |
| Send off current, END at VCM +0.5 V / -0.5 V (pA) | 12 / 43 | 1.2 / 1.2 | 114 / 1102 |

The series pairs do their job: the current through the open switches is small at every corner. What the budget missed is each floating node's own leakage to the rails. An off PMOS with its gate at VDD and a diffusion at VCM leaks about 40 pA/um at ff_hot in the PDK model (0.4 pA/um at tt), and the Sp9 group leaks 41 nA there, which moves decision 9 by 4 to 7 LSB at 200 kS/s and about ten times as much at 20 kS/s. Send's END-side NMOS leaks 1.1 nA at ff_hot against a budget of about 50 fA. Both stay open for the corner work: INN needs a matched leak, or the large Sp9 and Send devices a different arrangement.

## Revision 2: replica array

These notes cover the second revision, in which the comparator's second input became the TOP of a replica array and the input gate took over the sampling instant.

**The whole-converter transient ran a hundred times slower.** Each n-well tied to a section top was first modelled with the kit's n+ to substrate antenna diode (dantenna) of the well's size. With those diodes, 0.3 us of the convert deck took over 12 minutes, and without them 6 s. The wells are now capacitors at the diode's junction density, which overstates them, and their leakage is not simulated because the PDK has no n-well diode model.

**"Timestep too small" at ss_cold.** From a 50 ns supply ramp, with a 20 ns maximum step, the convert deck stopped at 34.9 us, on the falling edge of decision 6 in the 0.92 V conversion (method gear), or at 29.0 us, decision 3 of the 0.75 V conversion (method trap). A 2 ns maximum step carried that netlist through the whole run (24 minutes of CPU), and abstol 1e-14, vntol 1e-7 and chgtol 1e-16 carried the first 40 us through in 1840 s against 832 s for the 2 ns step. After the input gate's dummies were resized, the 2 ns step stopped at 24.3 us (decision 4 of the 0.55 V conversion) and a 1 ns step at 24.6 us, so a smaller step only moves the failure. The failing time points could not converge in the default 10 Newton iterations. With itl4=100 and the 20 ns step, the first 37 us finished in 363 s, and the decks of the whole converter use those options. They are not enough: in CI the convert deck still stops at 128.2 us at ss_cold (decision 7 of the 2% conversion at 20 kS/s) and the history deck at 97.6 us at tt and 41.3 us at ss_cold, each on a decision's falling edge. The stop was later traced to the clock pin (revision 3, below). The comparator alone at a perfectly balanced input (benches/metastable.sp) completes every period at every corner with them, so a slow latch alone does not explain the failure.

**Gain error from the input gate's channel charge.** With the input gate now opening first, its channel charge lands on the floating bottoms and stays in the sample, where before it only moved plates whose charge no longer counted. The first revision-2 run at tt read low inputs high and high inputs low (+2 LSB at 0.10 V, -3 LSB at 0.92 V, +5 LSB at 0.02 V at 20 kS/s). Probing BUSH across the gate's opening showed +1.8 mV at 0.10 V falling to -0.2 mV at 0.55 V with full-size dummies, and -2.0 mV to +1.3 mV without. Runs of the second conversion after power-up with no dummy, with the NMOS dummy only and with the PMOS dummy only gave each dummy's share, and a fit put the dummies at 0.45 (NMOS) and 0.35 (PMOS) of the gate. They leave -0.5 to +0.3 mV from 0.05 V to 0.95 V at tt, and within 0.6 mV at the ss and ff models.

**Sp sizes set by the ladder's relaxation, not by the joins.** Sizing each Sp only for its own join within half a period at ss_cold would allow 3 to 5 times less width from Sp5 up. After the input gate opens, though, every section top must settle to VCM through the ladder within one period, and an RC model of the ladder puts its slowest mode at 135 ns with those widths against 41 ns with the constant R*C of the first cut. The first cut's widths were kept.

**Send facing END.** With Send's PMOS on END and its well tied to END, an open Send passes 64 pA at END = VCM + 0.5 V, 183 pA at VCM and 768 pA at VCM - 0.5 V at ff_hot (the last mostly gate current of the PMOS in accumulation, from SNDB into the well). The replica's Sinn sees the part at VCM, so what counts is about 0.8 nA per volt of END's excursion. The same gate current flows from SPB9 into the Sp9 well (0.5 to 1.6 nA over END = 1.16 to 0.16 V), because that PMOS has 69 um^2 of gate.

**Codes far from mid-scale at ff_hot and 20 kS/s.** With the replica and the resized dummies, the 200 kS/s codes come within 2 LSB at ff_hot, but at 20 kS/s 2% of full scale reads 34 for 20 and 98% reads 998 for 1003. Both errors pull the code towards mid-scale. At 2% of full scale the wrong decision corresponds to TOP moving about 8 mV towards the replica's TOP by decision 4, against the residue that holds it above. The preamplifier's input current differs by only 8 pA between its inputs when TOP is 0.2 V high (kit models, ff_hot), which is too little. The voltage-dependent gate current of the closed series switches (design review N3) and Sgnd's off current on the floating bottoms (crossing runs) are the next suspects, and the forced-code hold-drift bench, which splits the drift by decision, is the tool to tell them apart. The hold-drift bench later found the cause (below), and revision 3 removed it.

## Crossing runs

`make crossings` ran each block bench once, outside CI, with `--samples 0`, at the three crossings that the specification's ranges allow and at ss_cold: ff_low_hot (ff, 1.08 V, 105 C, res and cap bcs), ss_passive_best (ss, 1.08 V, -40 C, res and cap bcs) and ff_passive_worst (ff, 1.32 V, 105 C, res and cap wcs). The configuration is benches/crossings.toml. The sampler was the one with the fitted dummies. code_widths was still the first-cut deck that drives the array through bench switches and expects dummies, so its figures judge that deck, and hold_drift did not finish its 20 kS/s transient within 30 minutes. The comparator offset rows need the mismatch run and were not judged at nominal.

| Row | Limit | ss_cold | ff_low_hot | ss_passive_best | ff_passive_worst |
|---|---|---|---|---|---|
| bias_tail_fast | 0.8 to 1.2 uA | 0.977 met | 0.933 met | 0.977 met | 1.012 met |
| bias_tail_slow | 0.08 to 0.12 uA | 0.1004 met | 0.1020 met | 0.1004 met | 0.1045 met |
| preamp_hysteresis | at most 0.1 mV | 1.9e-7 met | 2.7e-7 met | 1.1e-7 met | 8.4e-8 met |
| comparator_noise_slow | at most 0.4 mV | 0.180 met | 0.283 met | 0.180 met | 0.288 met |
| comparator_noise_fast (stretch) | at most 0.4 mV | 0.231 met | 0.332 met | 0.231 met | 0.339 met |
| comparator_offset_fast, _slow | sigma of 30 samples, at most 4 mV | not judged (nominal) | not judged | not judged | not judged |
| metastable_fast, _slow | at least 20 periods | 20 / 20 met | 20 / 20 met | 20 / 20 met | 20 / 20 met |
| vin_gate_resistance | at most 1 kOhm | 0.649 met | 0.175 met | 0.649 met | 0.124 met |
| send_resistance | at most 2 kOhm | 1.329 met | 0.633 met | 1.329 met | 0.442 met |
| Send off current (no row since the replica's Sinn matches it) | | 7.74 missed | 1562 missed | 7.74 missed | 768 missed |
| vcm_level | at most 20 mV | 13.87 met | 13.40 met | 13.59 met | 16.93 met |
| sampling_settle_fast | at most 0.25 LSB | 1.457 missed | 0.491 missed | 0.385 missed | 1.080 missed |
| sampling_settle_slow | at most 0.25 LSB | 0.0040 met | 0.211 met | 0.0020 met | 0.203 met |
| sp1_conductance | at most 500 kOhm | 126.7 met | 26.5 met | 126.7 met | 17.9 met |
| driver_conductance | at most 8 kOhm | 6.167 met | 2.911 met | 6.148 met | 2.146 met |
| sp2_leakage | at most 6 pA | 1.254 met | 2.636 met | 1.254 met | 0.773 met |
| sp9_leakage | at most 780 pA | 0.264 met | 255.6 met | 0.264 met | 8.86 met |
| code_widths_step | at most 0.5 LSB | 11.85 missed (first-cut deck) | 20.78 missed (first-cut deck) | not measured | not measured |
| code_widths_error | at most 2 LSB | 13.95 missed (first-cut deck) | 31.70 missed (first-cut deck) | not measured | not measured |

bias, preamp_sweep, comparator_noise, comparator_offset, sampler_switches and metastable give the same figures at ss_passive_best as at ss_cold, and dac_switches differs only in driver_conductance (6.167 against 6.148 kOhm). Among the benches that finished, only vcm depends on the passive corner.

Apart from the rows marked missed, every row held at every crossing. Two cases are new. At 200 kS/s the sampling settle misses at every crossing and depends only on the capacitor corner (0.385 LSB with best-case caps, 1.46 LSB with worst-case caps at ss), which points to the time constant of the 10 kOhm source with the array. When hot, Sgnd (gate at VSS, Vgs = 0) takes about 21 nA off the floating bottoms between the sampling instant and Send's opening, which moves the 20 kS/s sample by about 5 mV at ff_low_hot. Removing XGND in a scratch copy restored the cold figure, so Sgnd's off current is now part of the sampling budget. No row covers it yet, and it stands in `signoff/pending`.

## CI time

The whole CI run of revision 2 took 50 min 22 s on 8 cores, against the 30-minute aim (build 7 s, product tests 41 s, `signoff run` the rest). The overrun comes from the whole-converter decks: the replica doubles the array's nodes, and the convert, transitions, history and ramp decks each take 10 to 25 minutes a corner, while code_widths runs both arrays for about 20 minutes a corner. Two scratch simulations of other work ran beside it, so the figure is somewhat high.

## Hold drift on the forced-code bench

benches/hold_drift.sp forces six codes (64, 544, 501, 522, 20 and 1003) on both arrays at 20 kS/s and compares each with a run identical up to Send's opening whose later half periods ending at a line edge are ten times shorter, so the preamp has settled as far at every strobe in both. A reference run at 200 kS/s was tried first and read 69 to 77 LSB at decision 0, none of it drift, because the preamp loads TOP about 7 fF more at RATE high. The drift misses 0.25 LSB at every corner: 2.18 LSB at tt, 0.35 at ss_cold and 15.1 at ff_hot. Most of it is charge on the floating bottoms between the input gate's opening and Send's opening. At low inputs the on-state NMOS with their gates at VDD (bus link XBN, dummy XVND, the NMOS drivers) pass gate current into the bottoms (XBN alone 19.4 nA at ff_hot, 1.7 nA at tt), and at high inputs XGND's off current takes charge out (16.8 nA at ff_hot with BUSL at 0.98 V). The tops' own drift is 0.1 to 0.4 LSB at tt and 1 to 2 LSB at ff_hot near mid-scale, where the joined group draws about 20 nA. These are the leads for the ff_hot codes at 20 kS/s. The same bench shows that when Send and Sp open, the DAC's floating bottoms jump about 0.3 V at ff_hot while the replica's tops move only 7 mV, so the two arrays do not open their switches under the same conditions, and that the input gate's dummies, fitted at tt, leave +2.2 mV near 0.25 V at ff_hot, which is what code_widths shows there.

## Revision 3: section switches

Revision 3 (doc/revision3.md) gives every section top of both arrays its own switch to VCM and makes the opening of Send, Sinn, these switches and Sp the sampling instant, with the input gate opening about 2 ns later on the same edge.

**Bottom plates charging before Send opened.** In revision 2 the bottoms floated as one node for a whole clock period between the input gate's opening and Send's, while the tops were still held at VCM. Any current into the bottoms then changed the charge of the whole array: gate current of the on-state NMOS at low inputs (bus link 19.4 nA, the input gate's NMOS dummy 17.4 nA at ff_hot) and Sgnd's gate-induced drain leakage at high inputs (16.8 nA). At 20 kS/s this was 11 mV of sample, and the replica could not match it because its bottoms never float. With the tops floating first, the same currents move bottoms and tops together and leave the tops' charge alone. The convert deck now reads every conversion within 1 LSB at tt (104 259 420 564 767 943, and 20 and 1003 at 20 kS/s) and at ff_hot (105 259 420 565 767 944, 21 and 1004), where revision 2 read 34 for 20 and 998 for 1003.

**An input step while the tops float.** The first draft of revision 3 opened the input gate one cycle after the tops. In a one-section transient at ff_hot a full-scale step in that cycle pushed the floating tops to 1.63 V and -0.4 V, and the leakage through the switches' junctions and wells left 4 to 12 LSB. The input gate now opens about 2 ns after the tops float, on the same edge, from a chain of kit delay cells in ctrlbuf.

**Section switches sized by R*C, not by width.** Scaling Send by each section's units alone gave closed-pair R*C from 5.8 to 8.6 ns at ss_cold, because the minimum-width pairs on sections 0 to 2 and the narrow ones near them conduct differently near threshold. A DC sweep of each closed pair 10 mV from VCM set the widths and lengths so that every top has 5.9 to 7.8 ns at ss_cold, against Send's 6.4 ns on END.

**"Timestep too small" on falling clock edges.** Every stop of the whole-converter decks fell 1.6 to 2.2 ns into the 5 ns fall of the clock pin, with the pin near 0.6 V at ss_cold, where the pin buffer starts to switch, and ngspice failed to converge even at its smallest step ("cause unrecorded", so no node failed the convergence test). Runs of the first 60 us of an old history deck at ss_cold, each with one change, gave no setting that held: gmin = 1e-15 carried the whole history deck through at tt but stopped at ss_cold at 69.4 us instead of 41.3 us; without rshunt, with 100 ps bridge delays, with hysteresis on the bridges or with the second-order gear method the stop only moved; a 2 ns largest step stopped the revision-3 convert deck at 8.3 us. With the logic removed and its lines held, the clock alone ran through. A pin is more than a buffer's gate: with 1 pF of pad and wiring on the clock pin (the 1 kOhm source then has a 1 ns time constant), the revision-3 convert deck finished at ss_cold with every code within 1 LSB, where the same deck without it stopped at 9.6 us. The whole-converter decks now carry that capacitance. With tighter abstol, vntol and chgtol instead, the same deck ran 30 minutes of CPU without stopping before it was ended to free the core; that setting was not taken because it costs time.

**Middle nodes of the open series pairs.** When a series pair opens NMOS first, the PMOS's rising gate and channel charge lift the floating middle node until the PMOS's junction into its well (the section top) conducts: at ss_cold the Sp6 to Sp9 middle nodes and Send's sit 0.4 to 0.5 V above their tops, above VDD. The charge that leaves through that junction lands on the section top, in the DAC and in the replica alike. No row shows an error from it yet; the mismatch and hold-drift runs are where it would show.

**Codes one low above mid-scale at 200 kS/s.** With revision 3 the convert deck reads 564, 767 and 943 for inputs whose ideal codes are 565, 768 and 944 at tt (the same at ss_cold), while the 20 kS/s codes are exact. The transitions bench therefore finds both inputs 0.5 LSB either side of 1/4, 1/2 and 3/4 of full scale on the lower code at every corner (step error 1 LSB, against 0 at tt and ss_cold in revision 2). Because the slow rate is exact, the shift is in something that has less time at 200 kS/s: the sampling settle (0.48 LSB at tt for a full-scale step) or the comparator's recovery between decisions. It is not found yet.

## Drawn array, first cut

layout/jsdac.tcl draws jsdac from the kit's cap_cmim, sg13_lv_nmos and sg13_lv_pmos generators: 1024 units of 5.0 x 6.2 um pitch in a 32 x 32 grid inside a ring of 132 dummy units on VSS, one section top a column on TopMetal1, the END, T8, T7 and T6 columns in mirrored pairs about the centre, and the same row pattern of bottom nodes in every column (B9, B8, B7 and B6 rows mirrored about the centre row), so each of the large sections has its centroid at the array's centre. The switches and drivers sit in one row below a Metal3 channel, each PMOS of a series or section switch in its own guard ring tied to its section top. The area was 466.8 x 288.3 um; the cell is now smaller (below, DC inputs just above 1/4 and 1/2 of full scale).

**TOP at 130 fF.** The first cut ran TOP and T1 down the mixed column on Metal2 between grounded shields: TOP extracted at 130 fF, which would have cut a(0) from 0.58 to about 0.12. Section 0's and section 1's units now sit at the corner next to their switches, with a few um of wire and spacing instead of shields: TOP extracts at 7.65 fF and T1 at 13.0 fF.

**DRC.** The generator's default guard ring put its implant within 0.3 um of the gate (pSD.i, pSD.j), which `diff_gate_space 0.3` clears, and narrow fingers crowded the gate contact into the source and drain pads, which `gate_to_polycont 0.4` clears. The kit's DRC decks then report no error, and `signoff extract` matches the schematic.

**Coupling of TOP and T1 (design review C1).** TOP couples 0.49 fF to BUSH and 0.44 fF to B0, and T1 0.79 fF to B9, against the 0.08 fF that the review set; TOP to B9 is 0.039 fF. Each of these is the fringe of a node's own units to their own bottom plates, about 0.5 fF a unit all over the array, which no wiring removes. A unit's own fringe is harmless as long as every unit has the same; where it differs, it moves the thresholds (below, DC inputs just above 1/4 and 1/2 of full scale).

**Hold drift after revision 3.** The hold-drift bench, moved to the new timeline, reads 3.98 LSB at ff_hot (code 1003, with 1.5 to 3.8 LSB at the other five inputs), against 15.1 LSB in revision 2: the bottom-plate charge is gone, and what is left is the tops' own drift and the PMOS gate current of the series and section switches into their tops, which the replica sees only at VCM (design review V2). At ss_cold the deck first failed to find its operating point, like the code-widths deck, and both now ramp their supplies from zero as the convert deck does; the hold-drift transient then stopped with "timestep too small" at 78.0 us, with trouble at the supply node of its first instance, on a forced line edge. A deck of this bench prints no figure when its transient stops short.

**Decision errors on the forced-code bench after revision 3.** Before its supplies ramped from zero, the code-widths deck read a worst decision error of 1.09 LSB at tt and 0.449 LSB for the LSB decision against the others (under 0.04 in revision 2). Decision 9 lies within 0.08 LSB of the input in 17 of 18 runs, so the sample itself is accurate, but decisions 0 to 8 read high by an amount that depends only on the decision: 0.65 LSB at decision 0, about 1.0 at decision 1, down to 0.13 to 0.20 at decision 8, alike on both halves of the range. That pattern fits switch charge at the sampling edge that is diluted as sections join and divides differently in the two arrays: when the switches open, the DAC's bottoms still hang on the input gate and the 10 kOhm source, while the replica's sit on VSS. It is not proven. The same deck version read a hold drift of 0.63 LSB at tt.

In the CI run of the revision-3 commit, with the supplies ramped, the code-widths deck met both rows at every corner: worst decision error 1.08, 0.81 and 1.22 LSB and LSB-decision step 0.448, 0.315 and 0.463 LSB at tt, ss_cold and ff_hot, against 2 and 0.5 LSB. The step row has little margin left. The hold-drift deck read 0.62 LSB at tt and again stopped at 78.0 us at ss_cold.

## Drawn array in the converter

The converter's benches now simulate the drawn array. `make pex` runs `signoff extract` on build/layout/jsdac.gds and tools/merge_fingers.tcl merges the parallel fingers of each transistor into one instance with ng set, as the schematic writes them; signoff/ophel.toml names that netlist as the array's extraction. The schematic spice/jsdac.spice carries no estimated wire or well capacitance any more.

**Section tops coupled through the drawing.** The first drawn cut put a column of a different section top beside almost every column (END, T8, END, T7 and so on, for the centroids), and ran T2 to T8 and END on neighbouring tracks of the Metal3 channel and T2, T3 and T4 on Metal2 lines 0.57 um apart in the mixed column. The extraction found END coupled 161 fF to T8, 81 fF to T7 and 40 fF to T6 through the TopMetal1 straps, and T2, T3 and T4 coupled 20 to 44 fF to their neighbours. A top that couples to another section's top passes charge across the split while the two move with their own bottom plates, so the joined group decides on the wrong charge. With that netlist the convert deck at tt read 128 for 0.1021 V (ideal 104), decision 2 being the first wrong one, while the schematic read 104. The same netlist with every top-to-top capacitance moved to VSS read the schematic's residues within a few mV, which isolated the cause. The columns now form mirrored blocks (END inside, then T8, T7, T6, and the mixed and T5 columns at the edges), a grounded TopMetal1 line runs between two blocks in a widened gap, every section top in the channel has a grounded track on each side, and the mixed column has grounded Metal2 lines between the TOP, T1, T2, T3 and T4 lines. Couplings between section tops are now 1.5 fF or less, and a top's capacitance to the grounded lines only scales its swing, as TOP's parasitic does. The array grew to 1.382e5 um^2.

**Extracted netlist twice as slow.** Magic writes every finger as a device of its own (352 transistors in one array against 56 instances in the schematic). The first 12 us of the convert deck took 12.5 minutes with that netlist against 5 minutes on the schematic, which would have doubled CI. With the fingers merged the same run took 6.3 minutes.

**Open Sp2 current on the raw extraction.** With one instance a finger, dac_switches read 13.2 pA through the open Sp2 at tt (at most 6 pA), against 0.93 pA on the schematic and 1.26 pA on the merged netlist. The merged netlist holds the same devices and diffusion areas, so the difference lies in how the kit's model treats one-finger instances. The converter's rows use the merged netlist, and the raw figure is recorded here.

**TOP and T1 against design review C1.** With grounded lines beside them, TOP coupled 0.24 fF to T1 and T1 0.24 fF to T2 (0.65 and 1.51 fF on the first cut), and TOP to B9 less than 0.01 fF. SP1 couples 0.20 fF to TOP, which the replica, drawn alike and on the same SP1 line, matches. The couplings that remained are covered below.

## Sampling settle at 200 kS/s

**The vcm bench now carries both arrays.** benches/vcm.sp drives two extracted jsdac instances, the DAC and the replica, wired as in ophel_core, with the preamp on TOP and TOPR. Every L_SP line falls with L_SND, and L_UP and L_DN follow L_LNK, so the section switches, Sp1..Sp9 and the drivers load VCM and the input as in a conversion (design review V5). The sampled charge is read on END against the bottoms weighted by their units, as L_SND starts to fall: on the SND edge itself the smaller SP buffers have already kicked the tops and the bottoms. At 200 kS/s the previous sampling instant lies 12.5 clock periods before the sampling phase, as in a conversion. The supplies ramp from zero, and the logic lines carry 100 fF of wire and the supply 100 pF of decoupling, because without them the deck stopped with "timestep too small" at ss_cold.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sampling_settle_fast, stand-in arrays | 0.25 LSB | 0.475 | 1.42 | 0.445 |
| sampling_settle_fast, both arrays | 0.25 LSB | 1.17 | 1.40 | 0.976 |
| sampling_settle_slow, both arrays | 0.25 LSB | 0.013 | 0.0035 | 0.206 |
| vcm_level, both arrays | 20 mV | 17.2 | 13.5 | 16.6 |

**Where the time goes.** At tt the residual is almost all in the input: 1.2 us into sampling the VIN pin is 1.13 mV short of its source, END follows ENDR within 0.02 mV, and the bottoms lag BUSH by about 0.1 mV more. The step decays with 173 ns, not the 120 ns of the 10 kOhm source on 10 pF. The source charges the 2 pF pin, the array and about 2.3 pF of extracted wiring on the bottom nets, which alone gives about 140 ns. While sampling, the follower moves VCM by about 1.8 mV per uA of array current (20 mV above its final level at 11 uA, 2 mV at 1.1 uA), which adds about 18 ns, and the drivers, the input gate and the switches add the rest. No change to the follower alone can bring the step within 0.25 LSB in 3.5 clock periods, because the source's own share needs about 8 time constants of 140 ns, 1.1 us at tt and more with worst-case capacitors.

**Attempt 1, wider sampling legs.** The RATE=1 legs XNF and XPF were doubled (72 um and 180 um) with their switches (4 um). The sampling current rose from 6.6 to 11.5 uA at ss_cold, and sampling_settle_fast fell from 1.40 to 1.10 LSB there. The follower's average over a conversion rises by about 1.5 uA at tt, about 1.8 uW. It was not taken alone, because it misses by a factor of four.

**Attempt 2, sampling on the falling edge of cycle 3.** The sampling instant (L_SMP, L_SND and every L_SP) moves from fall 2 to fall 3, so the sampling phase lasts 4.5 clock periods (1.41 us) within the 16-cycle conversion at 3.2 MHz. The drivers and bus link still release at rise 4, half a period after the instant, as Send did in revision 2. A 17-cycle conversion at 3.4 MHz would give 1.32 us instead and was not simulated, because the 1.41 us window already misses at ss_cold. With the present follower sampling_settle_fast read 0.317 LSB at ss_cold. The follower's average current rises by about 0.5 uA at tt (0.6 uW), because its legs are on for 4.5 periods instead of 3.5.

**Attempt 3, both.** Sampling at fall 3 with the doubled legs read 0.214 LSB at ss_cold and 0.141 at tt, but 0.269 at ff_hot. At ff_hot the step itself has settled to about 0.06 LSB. The rest is static: the 20 kS/s row, whose step has long settled, reads 0.206 LSB there with either follower and either window, and both residuals have the same sign. That fits about 20 nA drawn from the input through the 10 kOhm source at 105 C, most likely Sgnd's off current with BUSL near 1.0 V (16.8 nA in the hold-drift runs), which is not proven here. The follower averages 4.14 uA over a conversion at tt against 2.08 uA, so power_fast would rise by about 2.5 uW to about 17.7 uW (not yet confirmed by the convert bench). It was not taken: it meets at tt and ss_cold but misses at ff_hot by 0.02 LSB.

**A reservoir on VCM was not tried.** During sampling the follower carries the array's charge, about 8 pC for a full-scale step, and at the end of the window the array current changes with the 170 ns time constant of the source. A reservoir large enough to hold VCM still against that charge would be several times the array's 10 pF, and one small enough to fit would only move the follower's recovery into the window.

**VCM idle level with the real load.** With both arrays, VCM drops when the section switches open, because their NMOS gate charge reaches VCM. In the first run of the new load at ss_cold, 0.7 to 1.6 us after that edge, VCM was still 104 mV low at 200 kS/s and 246 mV low at 20 kS/s (11 and 3 mV with the stand-ins). After the 12.5 clock periods of a conversion at 200 kS/s it is back within 10 to 18 mV. At 20 kS/s the bench still starts sampling 2.7 us after the edge and now also after the supply ramp, so the RATE=0 idle level and vcm_current_slow_ua hold that recovery and are printed only.

## Hold drift on the drawn array

**Hold-drift stop at ss_cold.** The stop comes in the second, shortened run of the deck. It can be reproduced with the first instance alone and only that run, on the schematic and on the extracted array alike, at 78.0327 us. That is 1.5 ns into the rise of L_SP9 and L_DN1, while both lines are still at 0.32 V, below the switching point of their buffers. No node leaves the rails, and the supply current changes by only 3 uA. itl4 = 100, as in the convert deck, stops at the same point. The lines were bare buffer gates behind 1 kOhm. With 100 fF of routing load on every forced line (a 0.1 ns time constant, so the 5 ns edges are unchanged), the same instance runs to its end, and the deck now carries that load. On the extracted array the whole deck is much slower than on the schematic. At ss_cold its first, full-length run had not finished after 61 minutes of CPU time and was stopped, so a complete ss_cold figure still needs more time than the 75-minute budget or a split of the six codes over two decks.

**Where the hold drift comes from at ff_hot.** On the unchanged schematic the deck reads 4.97 LSB (code 1003), with 4.36 to 4.66 LSB at codes 501, 522 and 544, 2.35 at 64 and 1.43 at 20. Every figure is negative, so the DAC's tops lose charge against the replica's. The cause is the sampling edge. Within 30 ns the switch charge lifts the DAC's tops by 0.27 to 0.33 V, to 0.93 to 1.05 V, while the replica's tops rise by only 18 to 100 mV. The DAC's bottoms float with its tops once the input gate opens, so the whole array moves, and it stays there for the two periods up to fall 4. The charge on the tops is not changed by this, but their leakage is. A DC analysis of every extracted switch, at the node voltages of the transient (code 501, half a period after the sampling instant), gives these currents into all tops and series-switch middle nodes of one array:

| Devices | Mechanism | DAC | Replica |
|---|---|---|---|
| Sp NMOS, gate at VSS | gate tunnelling from drain and source | -1439 pA | -643 pA |
| Sp PMOS, gate at VDD | gate tunnelling into the well (the top) | +377 pA | +712 pA |
| Section-switch PMOS | middle node's charge through the source junction | +104 pA | +822 pA |
| Section-switch PMOS | gate tunnelling | +56 pA | +103 pA |
| Sp NMOS | junction leakage and GIDL into the substrate | -81 pA | -66 pA |
| Preamplifier input PMOS (TOP only) | gate tunnelling | -8 pA | -1 pA |

Junction leakage and GIDL are minor. At the later strobes of mid-scale codes the section-switch PMOS dominates the difference (150 to 250 pA less into the DAC's joined group at decisions 5 to 9). At decision 0, TOP holds only about 27 fF. The preamplifier's input gate current (7 pA more out of TOP than out of TOPR while TOP sits high) and the section-0 PMOS then account for the -4 to -5 LSB at codes 501 to 1003.

**Array changes tried against the hold drift.** Each change was made in a scratch copy of the schematic and run in a reduced deck with codes 522 and 1003, the two worst, with a(k) fixed at the full deck's ff_hot values. The unchanged schematic reads 4.66 and 4.97 LSB at ff_hot in the full deck, and 0.80 and 0.95 LSB at tt in the reduced one.

| Change | ff_hot (522, 1003) | tt (522, 1003) | Sp1 / Sp9 resistance at ss_cold | Section R*C spread | Kept |
|---|---|---|---|---|---|
| None | 4.66, 4.97 LSB | 0.80, 0.95 LSB | 120 kOhm / 0.34 kOhm | 1.87 ns | |
| Sp PMOS at the width of its NMOS | 1.66, 3.60 LSB | 0.51, 0.67 LSB | 151 kOhm / 0.59 kOhm | 1.87 ns | best, still misses |
| Sp PMOS wells on VDD | 3.69, 18.0 LSB | not run | 461 kOhm / 2.16 kOhm | 1.87 ns | no |
| Sp PMOS at 0.75 of its width | 3.19, 4.51 LSB | not run | 131 kOhm / 0.43 kOhm | 1.87 ns | no |

The half-width PMOS cuts the positive charge that the sampling edge puts on the tops and the PMOS gate current. Code 522 improves about three times, but code 1003 turns positive from decision 2 on (+1.4 to +3.0 LSB), and decision 0 keeps -3.6 LSB from the preamplifier and the section-0 switch. The wells on VDD take the PMOS gate current off the tops but leave code 1003 at +13 to +18 LSB and Sp1 near its 500 kOhm limit. None of the three meets 0.25 LSB. The row needs the sampling edge to leave the DAC's tops where the replica's are, which the array's sizing alone does not do.

**One array's Sp 5% wider (design review N4).** With every Sp NMOS and PMOS of the replica 5% wider, the deck reads 5.11 LSB at ff_hot against 4.97 LSB with equal arrays (2.32, 4.71, 4.48, 4.65, 1.41 and 5.11 LSB at codes 64, 544, 501, 522, 20 and 1003). The raw drift of TOP - TOPR moves by less than 7 uV at every code and decision, under 0.01 LSB. The 0.14 LSB comes from the attenuation fit (a(0) is 0.399 instead of 0.409), not from the drift. Within the kit's models a 5% mismatch of Sp between the arrays therefore does not show in the hold drift.

## Codes at the major transitions

These runs were made on the first drawn cut, before the section tops were shielded from each other, with probe copies of the transitions deck at tt.

**Codes one low at the major transitions are not a rate effect.** On the extracted array at tt, an input 0.5 LSB above mid-scale reads 511 at 20 kS/s as well as at 200 kS/s. TOP - TOPR is +3.4 and +2.9 mV at decision 0, where about -0.2 mV is due. The 20 kS/s codes of the convert deck only test decisions 7 and 9, where the offset is small. The comparator follows the sign of TOP - TOPR at every decision (the preamplifier's output over TOP - TOPR is a steady 5.2 at 200 kS/s and 4.1 at 20 kS/s), and the tops are within 0.01 mV of each other before the instant. With a 10 Ohm, 200 pF source at 20 kS/s the code stayed at 511, so the input's settle is not the cause either.

**Coupling of the drawn array (design review C1).** After the instant the DAC's floating bottoms sit about 148 mV above the input, kicked mainly by the SNDB edge, and its sections outside the group follow them and later the decided bits, while the replica's do not. Coupling from TOP and T1 to T1, M1 and END (0.42 to 0.65 fF on the first cut) gives +3 mV at decision 0 and a decision-1 error that changes by 8 mV with bit 9. With the coupling between different sections' tops moved to ground in the netlist, this part goes.

**Offset at the sampling edge.** With all coupling of the top network moved to ground, decisions 0 and 1 still read 0.4 to 0.8 mV high (1 to 2 LSB). When SND and SNDB switch, the DAC's bottoms reach ground only through the drivers, the input gate and the source, while the replica's sit on VSS. The switch charge and the VCM dip (about 70 mV) therefore leave different charges on the two arrays' tops.

**Attempts on the offset.** Both ran on the extracted first cut with the coupling of the top network moved to ground. In the first, the replica's bottom bus went to a node with 2 pF of cap_cmim and 10 kOhm of rppd to VSS, a copy of the input network: 512.5, 256.5 and 768.5 LSB read 512, 256 and 768 at tt, but the bus recovered too slowly after each Sp edge and decision 9 read 2.1 mV high where 0.3 mV was due. In the second, an NMOS on REF also holds that bus on VSS while the references are connected: every residue came within 0.3 mV of its ideal value at tt and the codes were right, and at ss_cold 768.5 LSB after a 0.5 V step read 767, which the 200 kS/s settle may explain. It costs about 1,200 um^2 of MIM per converter and no static current, but it copies the bench's source, so a different source impedance leaves part of the offset. It changes what the replica is, so it would need a review of the plan before it is built. Its later run on the repaired array is recorded below.

## DC inputs just above 1/4 and 1/2 of full scale

**Inputs that read 3 LSB low.** The windows bench converts 514.5 and 258.3 LSB at 200 kS/s, each after the other and after itself. Before the repair it read 511 for 514.5 LSB at tt, ss_cold and ff_hot, after either input, and at ff_hot 258.3 LSB after itself read 255. The convert bench had not shown it, because its six fast inputs lie outside the windows in which the first decisions err. Scratch copies of the windows deck that convert 0.5 V and then one input, reading TOP - TOPR 1 ns before each latch strobe, measured the decisions directly: a pair of inputs 2.5 LSB either side of a decision's threshold gives a(k) and the offset. Before the repair, at tt, decision 0 (pair 509.5 and 514.5 LSB) sat 3.0 LSB high, decision 1 (253.5 and 258.5) 2.2 LSB and decision 2 (381.5 and 386.5) 1.4 LSB, all input-referred. Three causes add up.

**Uneven strays of the drawn tops.** Every top couples 3 to 6 % of a unit to its own bottom nodes through its wiring and the TopMetal1 over the plates, and the share differed from section to section and node to node: TOP 0.492 fF to BUSH against 0.449 fF to B0, T1 0.372 fF a unit, T3 up to 0.61 fF, the B5 units in the outer row 0.30 fF. Such a stray acts as part of a unit. Decision 0 is made on section 0's two units alone, so 0.043 fF of imbalance moves its threshold about 1 LSB. The same netlist with every top-to-bottom stray moved to VSS read decision 0 at 1.68 LSB instead of 3.03.

**The sampling edge lifts the DAC's floating network.** When the section switches, Send, Sinn and Sp open, their PMOS put their channel charge on the tops. Once the input gate has opened, the DAC's bottoms float with their tops, and the whole network rose 0.112 V above the sample at tt, while the replica's bottoms stay on VSS. The charge of a top is not changed by this, but TOP's own switches split their charge differently on a floating network, and TOP sees the DAC's later tops and middle nodes, which sit higher than the replica's. In the same netlist with the strays to VSS, decision 0 moved with the lift: 1.68 LSB at 0.112 V, 0.83 at 0.053 V, 0.61 at 0.035 V and 0.47 at 0.023 V. What did not move it: 50 pF on VCM (1.68 LSB), and the replica's bottoms held at 0.5 V through both drivers (1.79). A 50 Ohm source took it to 1.06 LSB and the replica bus of the first drawn cut (a copy of the input gate, 2 pF and 10 kOhm, and an NMOS on REF) to 1.12, because the replica's bus returns to VSS at fall 4 while the DAC's undecided bottoms keep the lift until their decisions.

**Later tops that swing with the decided nodes.** B9 is decided at decision 0, B8 at decision 1 and so on, and every later section has units on those nodes. Its top floats, and the undecided bottoms float with it, so it follows each decided node by most of its step: T8 moved 0.23 V when B9 stepped 0.28 V in a transient. Any capacitance from the joined group to a later top then shifts the threshold, by about 2 LSB per fF at decision 1 and 1 LSB per fF at decision 2. This is the full form of design review C1. TOP to T1 is harmless, because T1's bottoms move only after decision 0 and T1 joins the group at the same edge.

**Attempt 1, the replica bus.** The replica bus of the first drawn cut, run on the unrepaired shielded array at tt, took decision 0 from 1.68 to 1.12 LSB (strays to VSS). On the repaired array it reads decision 0 at 0.34 LSB, decision 1 at -0.04 and decision 2 at -0.15 at tt, against 0.52, 0.19 and -0.22 without it. It changes what the replica is, and it copies the bench's 10 kOhm and 2 pF, so it was not built for 0.18 LSB.

**Attempt 2, Sp sized by the time each join has.** Sp1..Sp9 doubled from switch to switch up to 115 and 230 um for Sp9, about 30 times the conductance that Sp9's join needs at ss_cold. Sp5..Sp9 are now sized so that R times the join's series capacitance stays within a quarter of T/2 / ln(10 * 2^(10-m)) at ss_cold (3.6, 4.8, 7.2, 9.6 and 14.4 um, PMOS as wide as NMOS), and ctrlbuf's SP and SPB buffers shrank with their load. Sp9 reads 4.8 kOhm at ss_cold, 12 ns on its 2.5 pF join against 52 ns allowed. The lift fell from 0.112 to 0.035 V at tt, and decision 0 from 1.68 to 0.61 LSB with the strays to VSS (0.64 at ss_cold, 0.62 at ff_hot). Less gate area on the floating tops also cut the hold drift at ff_hot from 2.91 LSB (CI run of bbdf716) to 1.49 LSB on the first of the three drawings below, and the power at 200 kS/s from 15.4 to 14.8 uW at tt. On the final drawing the CI run of c51d76e reads the hold drift at 0.254 LSB at tt, 0.210 at ss_cold and 2.57 at ff_hot (0.57, 0.31 and 2.91 before); why ff_hot rose again with the last two drawings is not traced. Halving the section switches and Send as well brought the lift to 0.023 V and decision 0 to 0.47 LSB, but was not taken, because the sampling settle, already pending, would slow.

**Attempt 3, the drawing.** layout/jsdac.tcl now gives every unit the same surroundings. The mixed column holds sections 0 to 4 in pairs of rows (TOP on rows 0 and 1, T1 on 2 and 3, T2 on the two centre pairs, T3 on the four around them, T4 on the rest), each pair with one TopMetal1 patch, its drop in the pair's gap and its Metal2 line in a lane beside the column with grounded lines between the section lines. Grounded TopMetal1 bars lie between pairs of different sections, TOP's BUSH and B0 tracks sit mirror-symmetric about its pair's gap, and a grounded Metal5 strip fills the gap between rows 0 and 1. In the channel the section tops take the tracks nearest the array, so no top crosses a bottom-node track, and the switch row starts with the T3, T2 and T4 groups in the lane's order, with grounded risers between the groups. Every unit of the mixed column now couples 0.398 to 0.403 fF to its own bottom, and TOP and T1 together couple 0.044 fF to all later tops. tools/thresholds.tcl computes every decision threshold of every code path from the extracted capacitance, with each later top and undecided bottom floating, and signoff/jsdac.toml holds it under the row threshold_error (0.25 LSB). On the first drawn cut's extraction it reads 1.68 LSB (decision 2; 1.03 at decision 0), and now 0.107 LSB. The cell shrank from 1.382e5 to 9.05e4 um^2, because the narrower switches shortened the switch row that set its width.

**Tried and not kept.** Opening each section switch and Send PMOS first, so that the NMOS charge goes to VCM, read decision 0 at 3.66 LSB: with the middle node on VCM, the top takes a share of the PMOS charge that depends on how soft its bottoms are. Driving SND from buf_1 instead of buf_8 read decision 0 at 0.36, 0.31 and 0.66 LSB at tt, ss_cold and ff_hot, but decision 2 at -0.56 and -0.66 LSB at tt and ss_cold.

**After the repair.** The CI run of c51d76e reads the windows bench at 0 LSB at tt and ff_hot and 1 LSB at ss_cold (514.5 LSB after 258.3 LSB read 513), and the forced-code bench at 0.72, 0.80 and 1.02 LSB of worst decision error. The decision offsets on the repaired array are +0.52, +0.19 and -0.22 LSB at tt, +0.61, +0.28 and +0.03 at ss_cold, and +0.52, +0.29 and -0.94 at ff_hot (decisions 0, 1 and 2). Decision 0 keeps about half an LSB from the sampling edge at every corner.

**Decision 0 and unit mismatch.** Because decision 0 is made on two units, a unit sigma of 0.4 % gives its threshold a sigma of about 1.4 LSB, where a binary-weighted array would give a small fraction of that. The mismatch run of the whole converter (pending) is where this will show.

## CI time with the drawn array

The landing CI run of revision 3 (8f1942d) took 3844 s, 64 minutes, against the 30-minute aim; the whole-converter decks and code_widths, which hold two arrays each, take most of it. With the drawn array in every bench that holds it, each of those runs takes about a quarter longer than on the schematic, even with the fingers merged (6.3 against 5.0 minutes for the first 12 us of convert at tt), so code_widths and hold_drift now have 100 minutes a corner. `.ci/run` prints the wall time of each stage.

**First CI run on the drawn array.** `bash .ci/run` on a clean clone of bbdf716 took 60 min 51 s and failed on four rows that the drawn array misses and the pending list did not yet hold. The forced-code bench read a worst decision error of 2.96, 2.67 and 3.66 LSB and an LSB-decision step of 0.79, 0.75 and 0.94 LSB at tt, ss_cold and ff_hot (2 and 0.5 LSB allowed; 1.08 to 1.22 and 0.32 to 0.46 on the schematic), while convert, on the same netlist, read every code within 1 LSB at every corner. The cause is not traced yet; the tops' larger capacitance to the grounded shields changes the attenuation that the bench fits, and the sampling edge leaves the two arrays' tops at different levels (hold drift, above), which are the first suspects. The vcm deck with both arrays stopped with "timestep too small" at 3.0018 us at ss_cold (trouble at node vdd) on the merged extraction, where the unmerged extraction had run through. These rows now stand in signoff/pending with their figures. In the same run hold_drift read 0.57 LSB at tt and 0.31 at ss_cold, where it had stopped before.

**CI run after the repair of the windows fault.** `bash .ci/run` on a clean clone of c51d76e, with an empty HOME, took 49 min 57 s and passed: jsdac SIGNOFF PASS, ophel SIGNOFF OPEN with every failing row on the pending list, faults 2 of 2 caught.
