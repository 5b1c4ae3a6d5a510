# Design notes

Each note gives a failure met while building OPHEL, its cause and its fix.

## Whole converter and logic

**No operating point for the whole converter.** With every switch open in reset, the array tops, the bottom plates and the middle nodes of the series pairs float, and ngspice's gmin and source stepping both failed after more than three minutes. The convert deck now starts from `uic` (a power-up from zero) with `rshunt=1e14`, and the reset is held for 0.9 us before the clock starts.

**The SAR logic never reset under d_cosim.** Verilator starts every register at zero, and an asynchronous reset only acts on an edge, so with RST_N low from time zero the count started at cycle 0 instead of 14 and every conversion began two cycles early. The bench now lets RST_N fall 0.2 us after power-up, as a power-on reset does.

**d_cosim drops bits above 32.** The ngspice shim builds its masks with `1 << i` on an int, so one 44-bit output vector would lose its top bits. The wrapper has two 22-bit output vectors of the same width class, which Verilator lists in declaration order. The Makefile checks that order in the generated `outputs.h` before the library is used.

**vlnggen names its library after a `.v` file only.** With SystemVerilog sources it writes `.so`, which the Makefile renames to `build/cosim/ophel_sar.so`. A comment that began with the word "Verilator" was also read as a Verilator pragma and stopped the build.

**Logic power.** The first control used a dual-edge register for every switch line: 92 flip-flops and 8.4 uW at 3.2 MHz in the kit's typical Liberty. The present control keeps only the three phase lines on both edges, forms each switch line as an OR of registers that change on opposite edges, and clock-gates the output register: 44 flip-flops. Its power is printed by the convert bench as logic_power_fast_uw.

**Energy meter cases.** With 10 Ohm ideal switches the 3-bit cases read 7.33/8 instead of 7/8 C*Vref^2, because the current spikes were narrower than ngspice's time steps. The cases use 1 kOhm switches and a 0.5 ns step limit, and then agree with the hand figures within 0.01%.
