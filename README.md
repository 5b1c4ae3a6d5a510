# OPHEL

OPHEL is a 10-bit microwatt successive-approximation ADC, hard IP on IHP SG13G2 in sg13_lv devices, for the housekeeping channel of a power-management chip. It converts a single-ended input over 0 to 1.0 V against a 1.0 V reference at 200 kS/s or 20 kS/s, chosen by the RATE pin, from a 1.08 to 1.32 V supply over -40 to 105 C. Its capacitor DAC is a junction-splitting array (J.-S. Lee and I.-C. Park, "Capacitor Array Structure and Switch Control for Energy-Efficient SAR Analog-to-Digital Converters", Section III): binary sections of cap_cmim units whose top plates are joined in series, one section per decision, so a bottom plate moves only once and the reference charge is set by the final code alone. Every section top has its own switch to VCM, and the tops are let go before the input gate, so the sample is taken on the top plates and nothing that reaches the floating bottoms afterwards changes it. The comparator's second input is the top of a replica array that never switches its bottom plates, so the switch charge and leakage of the floating tops reach both inputs.

```
 VIN --TG--+ BUSH ---------------------------- (+1 unit)                  VDD/2 divider -- follower -- VCM
 VREF -Sref+  |                                                                        |         |
 VSS --Sgnd-- BUSL   drivers: 10 split-gate pairs B0..B9                     Send (END)|   Sinn  | (ENDR)
              +----- B0 .. B9 -- J-S array: sections 0..9, Sp1..Sp9 -- END --------+         |
                                              | TOP                                          |
                     replica J-S array, bottoms on VSS, same SP lines -- ENDR ---------------+
                                              | TOPR
                                              +------------+        +---------+
 IBIAS -- bias (PMOS diode, RATE: x1 / x0.1 per unit) ---->| preamp  +------> StrongARM -- CMP
 CLK, RST_N -- ophel_sar (SystemVerilog, d_cosim) -- ctrlbuf -- every switch gate +---------+   latch
                                       +-- DOUT[9:0], DRDY
```

## Results

Every bench that holds the array simulates the drawn array (layout/jsdac.tcl) through its extraction; the other blocks are schematics. A figure marked "extracted" comes from such a run, one marked "schematic" from a run made before the array was drawn into the benches, with estimated wire loads, and is repeated on the extracted array by the CI run. No figure comes from the model yet. Each names the run that made it: `convert` is `signoff sim signoff/ophel.toml convert --corner tt` (or the corner named), and the others are the benches of the same name in `signoff/ophel.toml` or `signoff/jsdac.toml`, each run at the corner named with `signoff sim` or `signoff run`.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Code error, eight DC conversions, tt | 1 LSB (met); 0 LSB for the DC inputs just above 1/4 and 1/2 of full scale of the windows bench | 2 LSB | convert, tt; windows, tt | extracted |
| Codes at 200 kS/s, tt (0.1021, 0.2534, 0.4107, 0.5518, 0.7505, 0.9219 V) | 104, 259, 420, 564, 767, 943 (ideal 104, 259, 420, 565, 768, 944) | | convert, tt | extracted |
| Codes at 20 kS/s, tt (0.02, 0.98 V) | 20, 1003 (ideal 20, 1003) | | convert, tt | extracted |
| Code error, ss_cold | 1 LSB (met): 105, 259, 420, 564, 767, 943, and 20 and 1003 at 20 kS/s; 1 LSB for the windows inputs | 2 LSB | convert, ss_cold; windows, ss_cold | extracted |
| Code error, ff_hot | 1 LSB (met): 105, 259, 420, 565, 767, 943, and 21 and 1003 at 20 kS/s; 0 LSB for the windows inputs | 2 LSB | convert, ff_hot; windows, ff_hot | extracted |
| DC inputs of 258.3 and 514.5 LSB at 200 kS/s, each after the other and after itself | 0 LSB at tt and ff_hot, 1 LSB at ss_cold (514.5 LSB after 258.3 LSB read 513) | 2 LSB | windows | extracted |
| Power at 200 kS/s | 14.8 uW (6.20 analog, 8.55 logic) | 20 uW | convert, tt | extracted, logic from OpenSTA |
| Power at 20 kS/s | 1.89 uW (1.00 analog, 0.89 logic) | 4 uW | convert, tt | extracted, logic from OpenSTA |
| Reference charge over Ctot*VREF | 0.226 | 0.45 | convert, tt | extracted |
| Ctot | 10.0 pF, 1024 units (the replica's 1024 and the 132 dummy units of each array are not counted) | | convert post script | extracted netlist's units |
| Comparator noise, 20 kS/s / 200 kS/s | 0.20 / 0.28 mV at tt, 0.29 / 0.34 mV at ff_hot | 0.4 mV | comparator_noise | schematic, .noise estimate |
| Comparator offset sigma, 30 samples, 20 kS/s / 200 kS/s | 2.85 / 2.54 mV | 4 mV | comparator_offset, tt | schematic |
| VCM against VDD/2 | 17.2 mV at tt, 13.5 at ss_cold, 16.8 at ff_hot | 20 mV | vcm, both arrays as load | extracted |
| Sampling settle, full-scale step, 200 kS/s | 1.16 LSB at tt, 1.39 at ss_cold, 0.91 at ff_hot (not met) | 0.25 LSB | vcm, both arrays as load | extracted |
| Sampling settle, full-scale step, 20 kS/s | 0.013 LSB at tt, 0.0035 at ss_cold, 0.21 at ff_hot | 0.25 LSB | vcm, both arrays as load | extracted |
| Input history, 98% after 2% (20 kS/s), 0.59 V after 0.41 V (200 kS/s) | 1 LSB at tt and ss_cold, 0 at ff_hot (0.59 V read 603 after 0.41 V and 604 after itself) | 1 LSB | history (CI run of c51d76e) | extracted |
| Full-scale step 50 ns after the sampling instant | 1 LSB at tt, ss_cold and ff_hot | 2 LSB | history (CI run of c51d76e) | extracted |
| Hold drift, TOP - TOPR at every decision, six forced codes, 20 kS/s | 0.254 LSB at tt and 2.57 at ff_hot (not met), 0.210 at ss_cold | 0.25 LSB | hold_drift (CI run of c51d76e) | extracted |
| Array decision error, forced codes, both arrays / LSB decision against the others | 0.72 / 0.20 LSB at tt, 0.80 / 0.34 at ss_cold, 1.02 / 0.16 at ff_hot | 2 / 0.5 LSB | code_widths (CI run of c51d76e) | extracted |
| Decision thresholds from the extracted array's capacitance, every code path | within 0.107 LSB | 0.25 LSB | thresholds (signoff/jsdac.toml) | extracted |
| Step across 1/4, 1/2, 3/4 of full scale, less one | 1 LSB at tt, ss_cold and ff_hot (not met): 767.5 and 768.5 LSB both read 767 at every corner, 511.5 and 512.5 LSB both read 511 at ss_cold, and 511.5 LSB read 510 at ff_hot; the pair at 1/4 reads one code apart at every corner | 0 | transitions (CI run of c51d76e) | extracted |
| Ramp at a near-Nyquist slope, against the source | 41 LSB at tt, 47 at ss_cold (not met); within 1 LSB of the source a common delay (146 and 163 ns) earlier | 1 LSB | ramp (CI run of c51d76e) | extracted |
| Section switches' R*C spread, sections 0 to 8 | 0.82 ns at tt, 1.92 at ss_cold, 0.80 at ff_hot | 2 ns | dac_sections (signoff/jsdac.toml) | extracted |
| Send / Sinn resistance at VCM | 0.58 / 0.58 kOhm at tt, 1.33 / 1.33 at ss_cold | 2 kOhm | sampler_switches | schematic |
| jsdac DRC and LVS | no DRC error in the kit's deck, LVS match | | signoff run signoff/jsdac.toml | drawn array |
| jsdac area | 9.05e4 um^2 | | signoff run signoff/jsdac.toml | drawn array |
| Core area, estimate | about 1.95e5 um^2: the two drawn arrays (1.81e5), the logic's 3.6e3 um^2 of cells, and 1e4 um^2 allowed for the other analog blocks (262 um^2 of gate) and ctrlbuf's 70 kit cells, not drawn | | Yosys stat at typical Liberty, hand estimate | drawn arrays, estimate for the rest |

The drawn array, with its dummy ring, the switch row below it and the channel between them (`make plot`):

![jsdac layout](doc/jsdac_layout.png)

The first conversion after reset is not valid (it read 522 for 0.5 V at tt), so DRDY first rises after the second. Rows not met, and every part not built yet, are listed in `signoff/pending` with their reasons.

## Using it

You need the chip machine's tools on PATH: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), Magic and KLayout, Tcl 8.6 with tcllib, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of `signoff/ophel.toml` against the specification's limits, and its last line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the eight conversions at the typical corner (builds the logic and prints the codes):

    make tt

Run the product tests:

    make test

`bash .ci/run` does both builds, the tests and `signoff run` on every configuration in `signoff/`. `make all` also draws the array with Magic into build/layout/jsdac.gds (`make layout`) and writes the netlist that every bench simulates for it, Magic's extraction with each transistor's parallel fingers merged (`make pex`, which runs `signoff extract`). `make rules GDS=build/layout/jsdac.gds` runs the project's own LU.b and wide-line spacing deck on the drawn array.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | input | 1.0 V reference, feeds only the array |
| VIN | input | 0 to 1.0 V from a 10 kOhm source with 2 pF at the pin, the source of every bench and every figure here |
| IBIAS | input | 250 nA sunk from the pin by the chip's bias generator |
| CLK | input | 3.2 MHz at 200 kS/s, 320 kHz at 20 kS/s, 16 cycles a conversion |
| RATE | input | 1 for 200 kS/s, 0 for 20 kS/s |
| RST_N | input | asynchronous reset, low opens every switch; the first conversion after it is not flagged by DRDY |
| DOUT[9:0] | output | code, updated at the start of each sampling phase |
| DRDY | output | high for 8 cycles after each new code |

## Conversion

A conversion takes 16 clock cycles. The logic counts cycles on the rising edge and takes every decision on the falling edge, so each switch event has an edge of its own.

| Cycle and edge | Event |
|---|---|
| 14, falling | LSB taken, Sref and Sgnd open |
| 15, rising | sampling starts: VIN to BUSH and BUSL, every driver both on, Sp1..Sp9, the section switches of both arrays, Send and Sinn closed; DOUT and DRDY update |
| 2, falling | the sampling instant, 3.5 cycles after the start: Send, Sinn, every section switch and Sp1..Sp9 of both arrays open, so every top floats; the input gate opens about 2 ns later |
| 4, rising | drivers and bus link release the bottom plates |
| 4, falling | Sref ties BUSH to VREF, Sgnd ties BUSL to VSS, B0 goes low |
| 5 to 14 | decision k = 0..9: the latch evaluates while CLK is high; at the falling edge bit = not CMP, node B(9-k) goes to BUSH or BUSL and Sp(k+1) closes in both arrays (k <= 8) |

Node Bi carries 2^i units: section 0 holds one unit on B0 and one on BUSH, and section i (1..9) holds 2^i units spread over B9 down to B(10-i). Ctot is 1024 units of 2.5 um cap_cmim, about 10 pF.

## Source tree

| Path | Contents |
|---|---|
| spice/ | one block a file: jsdac (typed out by jsdac.tcl), sampler, vcm, bias, preamp, latch, ctrlbuf, and ophel_core, which wires them with jsdac twice (the DAC and the replica) |
| rtl/ | ophel_sar, its dual-edge register and clock gate, and the d_cosim wrapper |
| benches/ | ngspice decks, and the logic testbenches in benches/logic |
| tools/ | Tcl product code: wrdata reader, energy meter, code reader, logic power, the post scripts of the whole-converter benches, merge_fingers.tcl (merges the extracted array's parallel fingers, `make pex`), thresholds.tcl (the array's decision thresholds from its capacitance), and kit_rules.drc, a KLayout deck of the project's own for LU.b and the wide-line spacing rules |
| flow/ | Yosys script for the logic's power netlist |
| signoff/ | ophel.toml (the converter), jsdac.toml (the drawn array alone: DRC, LVS, its section switches, its decision thresholds and the planted layout fault), the copied limits and the pending list |
| tests/ | tcltest suites, cases/ (decks the tests run) and faults/ (planted patches) |
| layout/ | jsdac.tcl, the Magic script that draws the array (`make layout`) |
| doc/ | design review table, design notes, revision 3 of the sampling scheme and the layout plot |

## Testbenches

| Bench | Purpose |
|---|---|
| convert | whole converter with the logic through d_cosim: six DC inputs at 200 kS/s, then 2% and 98% of full scale at 20 kS/s, each scored after its own input step; power of VDD, VREF and IBIAS plus the logic's OpenSTA power; reference charge over Ctot*VREF |
| transitions | whole converter: DC inputs 0.5 LSB either side of 1/4, 1/2 and 3/4 of full scale differ by one code |
| windows | whole converter at 200 kS/s: DC inputs of 258.3 and 514.5 LSB, just above 1/4 and 1/2 of full scale, each after the other and after itself, scored against the ideal code |
| history | whole converter: 98% after 2% against 98% after 98% at 20 kS/s, 0.59 V after 0.41 V against 0.59 V after 0.59 V at 200 kS/s, and a full-scale step 50 ns after the sampling instant against the same level held |
| ramp | whole converter at 200 kS/s: ramps at the slope of a -1 dBFS sine at 97.7 kHz through 1/2 and 1/4 of full scale, codes against the input at the sampling instant |
| hold_drift | six forced codes at 20 kS/s, against a run whose half periods after the sampling instant are ten times shorter: drift of TOP against the replica's TOP at every decision |
| code_widths | forced-code run of both arrays: every decision's input-referred error, and the LSB decision against the others |
| comparator_noise | .noise of bias, preamplifier and latch input stage at each rate, an estimate because ngspice has no periodic noise |
| comparator_offset | clocked comparator with a slow differential ramp, flip point at each rate, 30 mismatch samples |
| metastable | comparator with both inputs at VCM, clocked with the convert deck's solver options: every period completes |
| bias | tail current at both RATE levels |
| preamp_sweep | up and down sweep of the preamplifier: gain and hysteresis of its cross-coupled load |
| dac_switches | series-switch and driver resistance, off current of the open Sp2 and Sp9 and of the drivers |
| dac_sections | R*C of each section top to VCM through its closed section switch, and their spread (signoff/jsdac.toml, on the drawn array alone) |
| thresholds | every decision threshold of every code path computed from the extracted array's capacitance, with each later section top and undecided bottom node floating (signoff/jsdac.toml) |
| sampler_switches | input gate, Send and Sinn resistance, off current of Send |
| vcm | VCM level, follower current and sampling settle after a full-scale step, with both drawn arrays and the preamplifier as load |

`make crossings` runs the block benches once at the crossing corners of benches/crossings.toml, outside CI, and `make mismatch` runs five mismatch samples of the whole converter at tt. Both are recorded in doc/design_notes.md when run.

The product tests (`make test`) check the energy meter against three-bit conventional and junction-split switching sequences whose energies were worked out by hand from charge conservation (codes 000 and 101: 45/8, 33/8, 7/8 and 15/8 C*Vref^2), the code reader on records with known codes, truncated and garbled records, the post scripts of the whole-converter benches on records with known answers, the project's own LU.b and wide-line spacing deck on small layouts drawn for each case, the finger merge on small netlists, the threshold calculator on the schematic array with known strays added, and the SAR logic's reset in Icarus.
