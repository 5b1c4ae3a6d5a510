Design review
=============

The plan of OPHEL was read against the specification by reviewers who had no
part in it, first as planned (R, C), again after its second revision, which
put a replica array on the comparator's second input (N), and once more before
its third revision (doc/revision3.md), which put a VCM switch on every section
top (V). Each finding below was
shown with a worked failing case. The table gives the case, its severity (S
serious, M minor), the fix taken into the design and the bench or run that
covers it. Row W1 is a fault that the converter's runs found after the array
was drawn, entered here with its fix. Rows whose bench is not built yet, or
whose figure is not met yet, stand in ``signoff/pending``.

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
     - VCM is a VDD/2 divider with a RATE-scaled follower, and VREF feeds only
       the array. The comparator's second input is the replica array's TOP,
       sampled by Sinn, a copy of Send, on the same edge (it replaced Cinn).
     - ``convert`` scores every conversion after its own input step;
       ``history`` (input_history: 98% after 2% against 98% after 98% at
       20 kS/s, 0.59 V after 0.41 V at 200 kS/s, every corner).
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
     - First cut: half-width dummies on each Sp. They did not track corners
       (2.8 LSB at ff_hot), so revision 2 drops them: the replica array carries
       the same hold charge on the comparator's other input at every decision.
     - ``code_widths`` (lsb_step_error_lsb, decision_error_lsb), run on both
       arrays in ophel_core.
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
     - Sp opens with Send at cycle 3 falling, the drivers and the bus link
       release at cycle 4 rising, and the references connect at cycle 4
       falling, each on its own edge.
     - ``transitions`` (major_transitions, every corner).
   * - R9
     - The leakage budget used the fast half-cycle and the wrong switch.
     - M
     - Send, Sinn and Sp are series NMOS-PMOS pairs, sized from ss_cold
       conductance and ff_hot leakage together.
     - ``dac_switches`` (sp2_off_pa, sp9_off_pa). The first cut's
       send_off_current row was replaced by ``hold_drift``, which measures the
       same charge as the difference it makes between TOP and the replica's
       TOP, since Sinn now matches Send.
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
       their stray coupling under 0.08 fF. In the drawn array TOP and T1
       together couple 0.044 fF to every later top, and every unit has the
       same stray to its own bottom. TOP couples 0.19 fF to T1, whose bottoms
       move only after decision 0, at the edge where T1 joins.
     - ``thresholds`` in signoff/jsdac.toml (threshold_error: every threshold
       from the extracted capacitance, later tops floating); ``transitions``
       and ``windows`` on the extracted array at every corner.
   * - W1
     - Inputs just above 1/2 and 1/4 of full scale read 3 LSB low: uneven
       strays, group coupling to later tops, a 0.11 V edge lift of DAC
       bottoms.
     - S
     - Even unit surroundings; Sp5..Sp9 sized by time.
     - ``windows``; ``thresholds``.
   * - C2
     - With Send open and Sp still closed for T/2, a moving input shifts charge
       through TOP's parasitic into section 0: about 22 mV at decision 0 for a
       near-Nyquist sine.
     - M
     - Revision 3 (N2, V1): every section top has its own VCM switch, and
       they open with Send and every Sp before the input gate, so a moving
       input reaches no section's charge after the instant. The model
       carries what is left.
     - ``ramp`` at tt and ss_cold; model SNDR near Nyquist, pending with the
       model.
   * - C3
     - The array sits between the input's 10 kOhm and the VCM follower, so the
       sampling time constant is about 10 pF times their sum, not 120 ns.
     - S
     - Seen on the first converter run: the follower slewed and codes were up
       to 7 LSB low. The follower boosts its current while Send is closed. A
       full-scale step still leaves 0.48 LSB at 200 kS/s, tt, because the 10
       kOhm source and the 10 pF array alone give a 120 ns time constant
       against a 1.09 us window (pending).
     - ``vcm`` (settle_fast_lsb, settle_slow_lsb) and ``convert``.
   * - N1
     - With each Sp PMOS well on VCM, an input just above mid-scale lifts the
       unjoined tops 0.46 V above VCM at ff_hot and 20 kS/s. The well diodes
       conduct, about 6 LSB of charge leaves the DAC's tops but not the
       replica's.
     - S
     - Each PMOS well is tied to the section top its outer diffusion touches
       (section m for Sp(m), END for Send, the replica's END for Sinn), PMOS
       towards the later section.
     - ``hold_drift`` at every corner with 0.49 V and 0.51 V;
       ``transitions``.
   * - N2
     - With Sp opening on Send's edge and switches sized by time, each section
       samples at its own lag: a -1 dBFS sine near Nyquist reads 511 instead
       of 520 through mid-scale at 200 kS/s.
     - S
     - Revision 2 let the input gate open first, with the bottoms floating
       for one cycle, which at ff_hot let 35 nA of gate current and leakage
       into the sample. Revision 3 gives every section top its own switch to
       VCM, sized for one common R*C, so Send, Sinn, the section switches and
       Sp open together at the sampling instant and the input gate opens 2 ns
       later.
     - ``ramp`` at tt and ss_cold; ``dac_sections`` (section_rc_spread_ns).
   * - N3
     - A closed Sp's gate current depends on its node's voltage, so groups that
       sit above VCM leak unlike the replica's: about 0.4 LSB at decision 3
       just above 1/16 of full scale.
     - M
     - Sp channel area kept small; budgeted under step consistency.
     - ``hold_drift`` with forced codes 64 and 544.
   * - N4
     - The kit's mismatch models do not vary leakage, so the mismatch run
       cannot show how well the two arrays' leakage matches.
     - M
     - A run with one array's Sp 5% wider stands in.
     - ``hold_drift`` at ff_hot with that change, once, outside CI (pending).
   * - N5
     - The replica doubles the array's nodes, so the whole-converter benches
       grow 1.5 to 2 times and CI reaches its 30-minute aim.
     - M
     - Decks save only what they measure, and ``.ci/run`` prints its wall time
       after each stage.
     - ``.ci/run``.
   * - V1
     - With the input gate opening one cycle after the tops float, a
       full-scale input step in that cycle drives the tops to 1.63 V and
       -0.4 V at ff_hot and leaves 4 to 12 LSB.
     - S
     - ctrlbuf holds the input gate closed for about 2 ns after SNDB rises,
       on the same edge.
     - ``history`` (aperture_step: a full-scale step 50 ns after the sampling
       instant against the same level held).
   * - V2
     - The PMOS of each section switch passes gate current into its top
       (1.1 to 1.6 pA per unit 0.5 V below VCM at ff_hot), which the
       replica sees only at VCM: 0.2 to 0.45 LSB on top of the tops' own
       drift.
     - M
     - Stated as the expected miss of the hold-drift row until Sp and the
       section switches are narrowed against it.
     - ``hold_drift`` at every corner.
   * - V3
     - Scaling Send's pair by width spreads the sections' R*C from 5.8 to
       8.6 ns at ss_cold, about 0.4 LSB at a section's decision for a
       near-Nyquist input.
     - M
     - Each pair sized by a DC sweep, minimum-width pairs lengthened.
     - ``dac_sections`` in signoff/jsdac.toml, on the extracted array
       (section_rc_spread_ns at most 2 ns); ``ramp``.
   * - V4
     - SND and SNDB differ by one buffer stage, so which device of a section
       pair opens first is not controlled.
     - M
     - SNDB rises from the NOR of L_SND and SND through five delay cells,
       about 2 ns after SND falls.
     - ``convert``, ``code_widths``.
   * - V5
     - SND, SNDB and VCM carry twice the gate area.
     - M
     - SND on buf_8 and SNDB on inv_8.
     - The whole-converter benches, and ``vcm``, which drives both drawn
       arrays with the preamplifier on their tops.
   * - V6
     - A replica whose VCM, SND or SNDB port is tied off samples its small
       sections only through Sinn and the ladder.
     - M
     - A wiring slip, not a design fault.
     - No own bench; ``hold_drift`` reads TOP - TOPR at every decision.
