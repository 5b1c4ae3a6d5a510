# OPHEL

OPHEL is a 10-bit microwatt successive-approximation ADC, hard IP on IHP SG13G2 in sg13_lv devices, for the housekeeping channel of a power-management chip. It converts a single-ended input over 0 to 1.0 V against a 1.0 V reference at 200 kS/s or 20 kS/s, chosen by the RATE pin, from a 1.08 to 1.32 V supply over -40 to 105 C. Its capacitor DAC is a junction-splitting array (J.-S. Lee and I.-C. Park, "Capacitor Array Structure and Switch Control for Energy-Efficient SAR Analog-to-Digital Converters", Section III): binary sections of cap_cmim units whose top plates are joined in series, one section per decision, so a bottom plate moves only once and the reference charge is set by the final code alone.

```
 VIN --TG--+ BUSH ------------------------------ (+1 unit)              VDD/2 divider -- follower -- VCM
 VREF -Sref+  |                                                                        |        |
 VSS --Sgnd-- BUSL   drivers: 10 split-gate pairs B0..B9                     Send (END)|   Sinn |
              +----- B0 .. B9 -- J-S array: sections 0..9, Sp1..Sp9 -- END -----------+   INN -+-- Cinn
                                              | TOP (section 0)           +---------+    |
                                              +---------------------------+ preamp  +----+
 IBIAS -- bias (PMOS diode, RATE: x1 / x0.1 per unit) --------------------> weak inv +--> StrongARM -- CMP
 CLK, RST_N -- ophel_sar (SystemVerilog, d_cosim) -- ctrlbuf -- every switch gate +---------+     latch
                                       +-- DOUT[9:0], DRDY
```

## Results

Figures are from the schematic with estimated wire loads unless marked otherwise. No figure comes from the model or from an extracted layout yet. Each names the run that made it: `convert` is `signoff sim signoff/ophel.toml convert --corner tt`, the others are the benches of the same name in `signoff/ophel.toml`.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Code error, eight DC conversions, tt | 2 LSB (met) | 2 LSB | convert, tt | schematic |
| Codes at 200 kS/s (0.1021, 0.2534, 0.4107, 0.5518, 0.7505, 0.9219 V) | 103, 258, 419, 564, 767, 943 (ideal 104, 259, 420, 565, 768, 944) | | convert, tt | schematic |
| Codes at 20 kS/s (0.02, 0.98 V) | 19, 1001 (ideal 20, 1003) | | convert, tt | schematic |
| Power at 200 kS/s | 14.9 uW (6.49 analog, 8.42 logic) | 20 uW | convert, tt | schematic, logic from OpenSTA |
| Power at 20 kS/s | 1.87 uW (0.99 analog, 0.88 logic) | 4 uW | convert, tt | schematic, logic from OpenSTA |
| Reference charge over Ctot*VREF | 0.197 | 0.45 | convert, tt | schematic |
| Ctot | 10.0 pF, 1024 units | | convert post script | schematic |
| Comparator noise, 20 kS/s / 200 kS/s | met at every corner | 0.4 mV | comparator_noise | schematic, .noise estimate |
| Comparator offset sigma, 30 samples | met at both rates | 4 mV | comparator_offset, tt | schematic |
| Array decision error, forced code | 0.61 LSB at tt, 7.8 LSB at ff_hot | | code_widths | schematic |

Rows not met, and every part not built yet, are listed in `signoff/pending` with their reasons.

## Using it

You need the chip machine's tools on PATH: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), Tcl 8.6 with tcllib, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of `signoff/ophel.toml` against the specification's limits, and its last line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the eight conversions at the typical corner (builds the logic and prints the codes):

    make tt

Run the product tests:

    make test

`bash .ci/run` does both builds, the tests and `signoff run` on every configuration in `signoff/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | input | 1.0 V reference, feeds only the array |
| VIN | input | 0 to 1.0 V |
| IBIAS | input | 250 nA sunk from the pin by the chip's bias generator |
| CLK | input | 3.2 MHz at 200 kS/s, 320 kHz at 20 kS/s, 16 cycles a conversion |
| RATE | input | 1 for 200 kS/s, 0 for 20 kS/s |
| RST_N | input | asynchronous reset, low opens every switch |
| DOUT[9:0] | output | code, updated at the start of each sampling phase |
| DRDY | output | high for 8 cycles after each new code |

## Conversion

A conversion takes 16 clock cycles. The logic counts cycles on the rising edge and takes every decision on the falling edge, so each switch event has an edge of its own.

| Cycle and edge | Event |
|---|---|
| 14, falling | LSB taken, Sref and Sgnd open |
| 15, rising | sampling starts: VIN to BUSH and BUSL, every driver both on, Sp1..Sp9 closed, Send and Sinn closed; DOUT and DRDY update |
| 2, falling | Send and Sinn open: the sampling instant, 3.5 cycles after the start |
| 3, rising | Sp1..Sp9 open |
| 3, falling | drivers and sampling gates release the bottom plates |
| 4, rising | Sref ties BUSH to VREF, Sgnd ties BUSL to VSS, B0 goes low |
| 5 to 14 | decision k = 0..9: the latch evaluates while CLK is high; at the falling edge bit = not CMP, node B(9-k) goes to BUSH or BUSL and Sp(k+1) closes (k <= 8) |

Node Bi carries 2^i units: section 0 holds one unit on B0 and one on BUSH, and section i (1..9) holds 2^i units spread over B9 down to B(10-i). Ctot is 1024 units of 2.5 um cap_cmim, about 10 pF.

## Source tree

| Path | Contents |
|---|---|
| spice/ | one block a file: jsdac (typed out by jsdac.tcl), sampler, vcm, bias, preamp, latch, ctrlbuf, and ophel_core, which wires them |
| rtl/ | ophel_sar, its dual-edge register and clock gate, and the d_cosim wrapper |
| benches/ | ngspice decks, and the logic testbenches in benches/logic |
| tools/ | Tcl product code: wrdata reader, energy meter, code reader, logic power, convert post script |
| flow/ | Yosys script for the logic's power netlist |
| signoff/ | ophel.toml, the copied limits and the pending list |
| tests/ | tcltest suites, cases/ (decks the tests run) and faults/ (planted patches) |
| doc/ | design review table and design notes |

## Testbenches

| Bench | Purpose |
|---|---|
| convert | whole converter with the logic through d_cosim: six DC inputs at 200 kS/s, then 2% and 98% of full scale at 20 kS/s, each scored after its own input step; power of VDD, VREF and IBIAS plus the logic's OpenSTA power; reference charge over Ctot*VREF |
| comparator_noise | .noise of bias, preamplifier and latch input stage at each rate, an estimate because ngspice has no periodic noise |
| comparator_offset | clocked comparator with a slow differential ramp, flip point at each rate, 30 mismatch samples |
| bias | tail current at both RATE levels |
| preamp_sweep | up and down sweep of the preamplifier: gain and hysteresis of its cross-coupled load |
| code_widths | forced-code run of the array alone: every decision's input-referred error, and the LSB decision against the others |
| dac_switches | series-switch and driver resistance, off current of the open Sp2 and Sp9 |
| sampler_switches | input gate and Send resistance, off current of Send |
| vcm | VCM level, follower current and sampling settle after a full-scale step |

The product tests (`make test`) check the energy meter against three-bit conventional and junction-split switching sequences whose energies were worked out by hand from charge conservation (codes 000 and 101: 45/8, 33/8, 7/8 and 15/8 C*Vref^2), the code reader on records with known codes, truncated and garbled records, and the SAR logic's reset in Icarus.
