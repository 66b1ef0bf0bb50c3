Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had the specification and the plan
and worked concrete cases by hand. Their findings R1 to R13 and the later cases S1 to S3 are listed below with
the failing case, the fix that the design carries and the run or test that covers it. Figures come from
the schematic netlists; the run that made each is named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The previous sample's late DAC bit sat on N while the steps arrived, then the pair swapped and the
       leaving plate took its share of the step: a 125 MHz sine read code 39 for 41.
     - fails conversion_nyquist
     - Both selects of the late pair stay off until the bit is final (LA, LB after the deadline latch);
       earlier selects change only while the stage resets.
     - bench ``latebit``, row ``late_bit_weight``; bench ``bitlogic``, row ``logic_errors``
   * - R2
     - The Nyquist check compared codes with the input at the CLK edge, although the sampling instant
       follows it by 0.1 to 0.2 ns: 3 to 6 LSB of error on a perfect converter.
     - fails conversion_nyquist
     - The measurement fits one aperture delay per record, bounded to 0 .. 0.5 ns, and prints it.
     - pytest ``measure/tests/test_conversion.py``; bench ``dynamic``, rows ``conversion_nyquist`` and
       ``aperture``
   * - R3
     - Ramp chunks started with READY undefined, and a clean power-down start per chunk was thought to
       cost 46 cycles.
     - fails every ramp row
     - DOUT runs freely. The whole converter has no operating point with PD low, so every conversion run
       ramps the supplies with PD high and releases PD; the converter settles within 20 cycles (37 ns at tt
       in the wake bench), which is the ramp's pre-roll.
     - bench ``ramp``, row ``ramp_first_code``
   * - R4
     - A PMOS preamplifier with resistive loads moved its output common mode from 0.3 V at -40 C to 0.6 V
       at 105 C, putting its pair in triode at ff 105 C.
     - fails decision at one temperature end
     - PMOS-input StrongARM; preamplifier gain near 5 with NMOS sinks holding the output near 0.25 V.
     - bench ``comparator_op``, rows ``comparator_output_level``, ``comparator_pair_margin``,
       ``comparator_tail_margin``, ``comparator_latch_overdrive``
   * - R5
     - A comparator resolving a tie for 1.4 ns gave DAC 2 the old bit and DOUT the new one, an error of up
       to 16 LSB.
     - fails conversion, first_code_error
     - A deadline latch after each comparator feeds both the next DAC and the bit pipeline and forces 0
       if the comparator has not decided; ramp samples at half steps, DC inputs at code centres.
     - bench ``tie``, row ``tie_codes``; bench ``bitlogic``, row ``logic_errors``
   * - R6
     - Synchroniser flops on a running clock drew several uA, gating CLK by PD alone stopped the
       sequencer, and short PD pulses were missed.
     - fails sleep_current; READY can flag invalid codes
     - One NOR gate on CLK driven by raw PD, a two-flop reset synchroniser cleared by PD and a latch-based
       clock gate; PD high while the supplies ramp.
     - bench ``sleep``, row ``sleep_current``; bench ``wake``; the Icarus reset test waits for the
       sequencer
   * - R7
     - Discharging a bootstrap capacitor put about 2.0 V across its discharge device at ff 1.32 V.
     - fails the process voltage limit
     - The bootstrap capacitors are never discharged; in power-down every bootstrapped switch is off and
       each capacitor sits across VDDA.
     - bench ``sampler``, row ``bootstrap_stress``
   * - R8
     - At ss 1.08 V -40 C the follower's rest level left its current source no headroom, and gap, slewing,
       settling and preamplifier lag overran the phase.
     - degrades margin
     - VCMH near 0.15 V, the compare edge leading the phase end, a phase budget of gap, slew, settling
       and preamplifier lag.
     - bench ``holdstage``, rows ``follower_headroom``, ``stage_settling``; bench ``clockgen``, rows
       ``clock_compare_to_reset``, ``clock_delta``
   * - R9
     - About 1,150 whole-converter periods at 10 to 20 s each would not fit CI, and a fault caught by the
       ramp would rerun it at every corner.
     - blocks landing
     - Circuit faults aim at block benches; the chunks of a record run side by side as single-thread
       processes; ``minutes`` from measured cost; CI time recorded.
     - processor seconds per cycle and per sample printed by ``ramp`` and ``dynamic``; CI time in the
       README
   * - R10
     - With gain 8 the preamplifier's 0.26 ns time constant left no guard for the late step.
     - fails conversion and INL at ss
     - Preamplifier gain near 5 (0.15 ns), compare edge leading the phase end, a separate budget line for
       the late step.
     - bench ``latestep``, rows ``late_step_residual``, ``late_step_preamp``
   * - R11
     - Parasitics on G and DIBL gave 0.85 per stage; the pair's Miller capacitance cut CS over N total.
     - degrades margin
     - Follower L 0.2 um and 100 fF hold capacitors after the settling runs (see the settling note); the
       stage gain floor of 0.78 keeps the stage-6 comparator noise under 1.5 mV at the input.
     - bench ``holdstage``, row ``stage_gain``; bench ``comparator_noise``, row ``comparator_noise``
   * - R12
     - Replica followers drove 80 to 380 fF while signal followers drove 240 fF, so thresholds settled 1.2
       to 2.3 % short by stages 5 and 6.
     - fails dnl and inl
     - Dummy capacitors on the lighter line of each stage, onto a node that is reset with the stage and
       floats while it holds, as N does.
     - bench ``chains``, row ``replica_gain_ratio``. A planted fault with the dummies left out was
       tried and is not caught: at tt the ratio moved by less than 0.01 %, because the dummies are a
       small part of each line's load at the compare edge. The planted circuit faults are
       ``follower_bulk_on_vdda`` (row ``stage_gain``) and ``bias_no_startup`` (row ``bias_startup``).
   * - R13
     - Voltage-distributed gate lines of 5 to 14 pF took 134 to 370 ns to charge at ss.
     - fails bias_startup
     - Currents are distributed to a local mirror in each stage, no line above 1 pF.
     - bench ``bias``, row ``bias_startup``; planted fault ``bias_no_startup``; bench ``wake``
   * - S1
     - A decision arriving as the deadline latch closes let the select of that bit turn on before the
       latch forced 0, so both plates of the pair joined N: code 15 for 31 or 32 at ss, 1.08 V.
     - fails conversion at ss
     - The late-bit selects are enabled only after the deadline latch has closed and settled (LA and LB
       rise after WA and WB fall).
     - bench ``clockgen``, row ``clock_late_after_deadline``; bench ``latestep``, row
       ``late_select_order``; bench ``bitlogic`` (one late decision in its pattern)
   * - S2
     - The comparator offset is held to 2 mV sigma at its node N, where the signal is attenuated. One LSB
       is about 1.2 mV at N of stage 6, so the 1.58 mV sigma of the offset bench (signoff run, tt, schematic) is 1.3 LSB at the input, and
       a typical die has missing codes while every ramp (run without mismatch) passes.
     - fails dnl, inl and missing_codes on silicon
     - Not built yet. Each stage's offset is to be budgeted referred to the input, and every comparator
       is to get a trim input covering three sigma of that offset, tied to a neutral level until the
       trim exists and drawn with the comparator.
     - listed in signoff/pending as ``comparator_trim``
   * - S3
     - No run puts the drawn slice back into the chain. A 1 fF imbalance of the reset clock's coupling
       to the two hold gates of stage 3 is about 5.5 mV, 1 LSB at that stage, and passes DRC, LVS, the
       decision row and the schematic ramp.
     - fails dnl and missing_codes after layout
     - Not built yet. The ramp is to run at every corner with the extracted slice in place of a stage,
       in both chains so that their gains still match.
     - listed in signoff/pending as ``slice_extracted_ramp``
