Design review
=============

The plan of OPHEL was read against the specification by reviewers who had no
part in it. Each finding below was shown with a worked failing case. The table
gives the case, its severity (S serious, M minor), the fix taken into the
design and the bench or run that covers it. Rows whose bench is not built yet
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 4 30 24

   * - ID
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - R1
     - VCM from a 1.25 MOhm divider of VREF drifts by tens of mV after an input
       step, so the first code after a step is 15 to 20 LSB low and 98% after
       2% at 20 kS/s is off by about 260 LSB.
     - S
     - VCM is a VDD/2 divider with a RATE-scaled follower, INN is sampled onto
       its own Cinn by a copy of the sampling switch on the same edge, and VREF
       feeds only the array.
     - ``convert`` scores every conversion after its own input step. The
       input-history bench (98% after 2% against 98% after 98%) is pending.
   * - R2
     - The sampling switch on TOP drains the whole array through Sp1, the
       narrowest switch: 116 LSB of a 0.17 V step stays in the sample at
       ss_cold.
     - S
     - Send sits on END, so each Sp(m) carries only sections 0..m-1.
     - ``vcm`` (settle_fast_lsb, settle_slow_lsb) and ``convert``.
   * - R3
     - At ss_cold a 0.13 um transmission gate conducts only subthreshold from
       0.46 to 0.63 V, leaving tens of mV on the bottom plates.
     - S
     - Mid-rail switches use longer channels, whose thresholds are lower in
       this PDK (0.55 V at 0.13 um against 0.41 V at 0.3 um, NMOS, ss_cold).
     - ``dac_switches`` and ``sampler_switches`` at every corner.
   * - R4
     - The open Sp(k+1) leaves half its channel charge on the group at
       decisions 0..8 but no switch is open at decision 9, so code widths
       become 1 +/- e LSB.
     - S
     - Each Sp carries a half-width dummy on its group side, clocked in
       opposite phase, and ctrlbuf opens each NMOS about 2 ns before its
       PMOS.
     - ``code_widths`` (lsb_step_error_lsb), with the planted fault
       ``jsdac_dummy_phase``.
   * - R5
     - Offset counted only the input pair, so sigma reached 3.7 to 4.2 mV
       against the 4 mV rows.
     - S
     - Offset budgeted as the root sum of pair, loads and latch over the gain.
     - ``comparator_offset`` (30 samples at each rate).
   * - R6
     - A 30 fF preamplifier node gives 0.39 mV of noise at 105 C against
       0.4 mV.
     - M
     - The preamplifier output node is about 65 fF, and noise is budgeted at
       105 C.
     - ``comparator_noise`` at every corner.
   * - R7
     - A bench that pushes current into IBIAS leaves the PMOS mirror without
       current, and every decision falls to the latch.
     - S
     - The bench sinks 250 nA from IBIAS, and a PMOS diode at the pin mirrors
       to the tail and the follower.
     - ``bias`` (tail current at both RATE levels, every corner).
   * - R8
     - Sp opening on the edge that releases the bottom plates shares driver
       charge among sections: about 1 LSB near 1/4 and 1/2 of full scale.
     - M
     - Sp opens at cycle 3 rising, before the drivers release at cycle 3
       falling.
     - Major-transitions bench, pending.
   * - R9
     - The leakage budget used the fast half-cycle and the wrong switch.
     - M
     - Send, Sinn and Sp are series NMOS-PMOS pairs, sized from ss_cold
       conductance and ff_hot leakage together.
     - ``dac_switches`` (sp2_off_pa, sp9_off_pa) and ``sampler_switches``
       (send_off_pa); the ff_hot 20 kS/s run is recorded in
       ``doc/design_notes.md``.
   * - R10
     - 25 to 60 flip-flops at 3.2 MHz cost 2.8 to 6.7 uW, not 2 uW.
     - M
     - Logic budgeted at 4 uW with clock gating.
     - ``convert`` prints logic_power_fast_uw beside the analog term.
   * - C1
     - Stray capacitance from the tops of sections 0 and 1 to plates that move
       at decision 0 shifts the quarter-scale thresholds: 0.3 fF gives 2 LSB.
     - S
     - The layout must shield the tops and wiring of sections 0 and 1 and keep
       their stray coupling under 0.08 fF.
     - Extracted-array runs either side of 0.25 V and 0.75 V, pending with the
       layout.
   * - C2
     - With Send open and Sp still closed for T/2, a moving input shifts charge
       through TOP's parasitic into section 0: about 22 mV at decision 0 for a
       near-Nyquist sine.
     - M
     - To be decided with the model: open Sp a fixed short delay after Send,
       and carry this charge term in the model.
     - Model SNDR near Nyquist, pending with the model.
   * - C3
     - The array sits between the input's 10 kOhm and the VCM follower, so the
       sampling time constant is about 10 pF times their sum, not 120 ns.
     - S
     - Seen on the first converter run: the follower slewed and codes were up
       to 7 LSB low. The follower now boosts its current while sampling;
       a full-scale step is still not settled to 0.25 LSB (pending).
     - ``vcm`` (settle_fast_lsb) and ``convert``.
