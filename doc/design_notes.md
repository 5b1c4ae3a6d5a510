# Design notes

Each note gives a failure met while building OPHEL, its cause and its fix.

## Whole converter and logic

**No operating point for the whole converter.** With every switch open in reset, the array tops, the bottom plates and the middle nodes of the series pairs float, and ngspice's gmin and source stepping both failed after more than three minutes. The convert deck now starts from `uic` (a power-up from zero) with `rshunt=1e14`, and the reset is held for 0.9 us before the clock starts.

**The SAR logic never reset under d_cosim.** Verilator starts every register at zero, and an asynchronous reset only acts on an edge, so with RST_N low from time zero the count started at cycle 0 instead of 14 and every conversion began two cycles early. The bench now lets RST_N fall 0.2 us after power-up, as a power-on reset does.

**d_cosim drops bits above 32.** The ngspice shim builds its masks with `1 << i` on an int, so one 44-bit output vector would lose its top bits. The wrapper has two 22-bit output vectors of the same width class, which Verilator lists in declaration order. The Makefile checks that order in the generated `outputs.h` before the library is used.

**vlnggen names its library after a `.v` file only.** With SystemVerilog sources it writes `.so`, which the Makefile renames to `build/cosim/ophel_sar.so`. A comment that began with the word "Verilator" was also read as a Verilator pragma and stopped the build.

**Logic power.** The first control used a dual-edge register for every switch line: 92 flip-flops and 8.4 uW at 3.2 MHz in the kit's typical Liberty. The present control keeps only the three phase lines on both edges, forms each switch line as an OR of registers that change on opposite edges, and clock-gates the output register: 44 flip-flops. Its power is printed by the convert bench as logic_power_fast_uw.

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
