Design review
=============

Findings R1 to R13 and the later cases S1 to S3 come from the design review of the plan, written from
the specification and the plan with concrete cases before any circuit was drawn. R14 to R23 come from the
design review of the first circuit on transistors, S4 from the work on the corners, S5 from a ramp with
an uneven clock, and L1 to L4 from the drawn slice and a sign-off run with its hold and comparator
extracted in every stage. Each is listed with the failing case, the fix that the design carries and the
run or test that covers it. Figures of R and S come from the schematic netlists and those of L from the
extracted cells; the run that made each is named in the datasheet or the design note named.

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
     - DOUT runs freely. Every conversion run starts awake: VDDA at full supply, PD low, the bias,
       VCM, bootstrap and floating nodes set by .ic from the bias and vcm cells' own operating point found
       in the same run, and VDDD ramped from 0 V. Three samples of pre-roll then precede the first
       measured one.
     - bench ``ramp``, row ``ramp_first_code``; bench ``tie`` (its settle samples must read their ideal
       codes)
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
       ``clock_gap``, ``clock_transfer``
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
   * - R14
     - The comparator needed N until its deadline, so its stage could reset only after a gap of delay
       cells (0.39 to 0.92 ns over the corners); at ss -40 C the transfer had 1.1 ns, and the ramp read INL
       7.88 LSB with 45 missing codes.
     - fails inl, missing_codes and conversion at ss
     - Hold switches inside the comparator between N and the preamplifier gates, open from the compare
       edge until the comparator's clock falls after its deadline; the reset gap is made by a
       cross-coupled pair of nand gates, and every transfer gets 1.78 ns or more at ss.
     - bench ``comparator_hold``, row ``hold_errors``; bench ``latestep``, row
       ``hold_before_stage_reset``; bench ``clockgen``, rows ``clock_gap``, ``clock_hold_before_reset``,
       ``clock_transfer``; bench ``ramp``, rows ``inl``, ``missing_codes``, ``conversion`` at every corner
   * - R15
     - While a stage reset, its clamp carried the current of the stage ahead settling on the next sample,
       so a sample lost a fraction of the next one: 2.95 % behind the replica at stage 6 with an
       alternating input, and a 123 MHz sine 5.2 % small.
     - fails conversion_nyquist
     - The longer transfer of R14, switches that join the two hold gates while the stage resets (a third
       of the clamp resistance for the differential current), and shared drains in each follower and its
       current source, which take about 60 fF off every follower output.
     - bench ``chains_alternating``, row ``replica_gain_alternating``; bench ``dynamic``, row
       ``conversion_nyquist``
   * - R16
     - The constant-gm reference holds gm, not current, so the lines carried 2.68 uA at ss -40 C against
       5.09 uA at tt, and the followers slewed.
     - fails replica_gain_ratio and the ramp at ss
     - The reference resistor is silicided poly, whose rise with temperature offsets the mobility's fall;
       the lines carry 0.87 of the tt current at ss -40 C. The weakest corner moves to ss 105 C
       (0.69 of tt), which is outside the corners of CI and is recorded with the crossing runs.
     - bench ``bias``, row ``bias_line_current``; bench ``holdstage``, row ``stage_settling``; bench
       ``dynamic``, row ``power``
   * - R17
     - The comparator's 1.6 mV offset sigma is more than an LSB at the input of stage 6, so the converter
       meets DNL only without mismatch.
     - degrades the product
     - None in this release; the comparator trim is later work. The stage's own thresholds are held apart
       from the comparator's offset by a mismatch bench of stage 6.
     - bench ``offset``, row ``offset_sigma``; bench ``stage_mismatch``, rows ``stage_threshold_mismatch``
       and ``stage_threshold_offset``; the model's mismatch spread is not built
   * - R18
     - A whole CI run took 83 minutes on 8 cores, about 10.7 processor hours.
     - blocks landing
     - Every conversion chunk starts awake (R3) with three samples of pre-roll, the tie cases run through
       the same runner, the sine record has 64 samples, and every bench's ``minutes`` follows its measured
       cost.
     - the cost table in the datasheet; CI time in the README
   * - R19
     - The bias started in 132 ns at ss and the VCM dividers took 221 to 278 ns to settle.
     - fails bias_startup and the wake budget
     - A self-timed boost of the line current after PD falls; VCM dividers of 20 uA with helper dividers
       of the same ratio for a self-timed interval; VCM settling judged on the level averaged over a clock
       period, since the reset edges dip it for a fraction of a nanosecond.
     - bench ``bias``, rows ``bias_startup``, ``vcm_settle``, ``bias_power``; planted fault
       ``bias_no_startup``; bench ``wake``
   * - R20
     - At ss -40 C the StrongARM took 0.75 ns and more for the 3 mV and smaller decisions of the chain,
       so the deadline latches forced bits 1 and 6 to 0 and odd codes went missing.
     - fails inl and missing_codes at ss
     - A double-tail latch, whose regeneration stacks fewer devices, decides 0.5 mV in 0.46 ns at ss
       -40 C; bit 6 has its own deadline, 1.47 ns after C6 at ss -40 C.
     - bench ``comparator_overdrive``, rows ``late_decisions``, ``late_decisions_bit6``; bench ``tie``,
       row ``tie_codes`` at ss; bench ``ramp`` at ss
   * - R21
     - The late step settled through the next preamplifier to 1.2 to 1.4 LSB of residue at ss.
     - fails inl at ss
     - Each late select passes a nand and an x4 buffer, the deadline does not grow at ss 105 C, and the
       late step reaches N 0.30 ns after the deadline at ss -40 C. N of stage 2 settles to 0.11 LSB at
       every corner, but the preamplifier behind the new comparator's hold switches is left 0.60 to 0.69
       LSB short at ss; that row and the select-order row are listed in signoff/pending.
     - bench ``clockgen``, rows ``clock_late_step``, ``clock_deadline``; bench ``latestep``, rows
       ``late_step_residual``, ``late_step_preamp``, ``late_select_order``
   * - R22
     - With 1.75 ns the alternating input still needed 7.6 effective follower time constants, which more
       current alone would have bought for 2.2 mW.
     - fails replica_gain_alternating at ss
     - Less load on each follower and stiffer clamps (R15) and the flatter bias (R16), with no follower
       current added.
     - bench ``chains_alternating`` at tt, ss and ff; bench ``holdstage``; bench ``dynamic``, row
       ``power``
   * - R23
     - The held preamplifier gates freeze their kT/C noise (about 0.29 mV at N), beyond the cell's
       budget of 0.1 mV.
     - degrades the noise and the SNDR stretch
     - The noise row carries the held gates: the cell's noise and the gates' sampled noise, each from
       .noise with the hold switches closed, in root-sum-square against 310 uV.
     - bench ``comparator_noise``, row ``comparator_noise``
   * - S1
     - A decision arriving as the deadline latch closes let the select of that bit turn on before the
       latch forced 0, so both plates of the pair joined N: code 15 for 31 or 32 at ss, 1.08 V.
     - fails conversion at ss
     - The late-bit selects are enabled only after the deadline latch has closed and settled (LA and LB
       rise after WA and WB fall).
     - bench ``clockgen``, row ``clock_late_after_deadline``; bench ``latestep``, row
       ``late_select_order``; bench ``bitlogic`` (one late decision in its pattern)
   * - S2
     - The comparator offset is held to 2 mV sigma at its node N, where the signal is attenuated.
       Referred to the converter input, the stage-6 offset is several LSB sigma, so a typical untrimmed
       die has missing codes while every ramp (run without mismatch) passes.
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
     - One whole sign-off run simulated the extracted hold (175 fF, not shipped) and comparator in every
       stage of both chains, the ramp at every corner and the sine at tt among them, and found the
       imbalance that the case foresaw (L2) and the comparator's (L4). The shipped layouts, extracted
       into the chain, miss DNL, INL and missing codes in ramps run outside CI, so the converter still
       runs on the schematics (L1, L3).
     - hold and comparator configurations (drc, lvs, pex); listed in signoff/pending as
       ``slice_extracted_ramp``
   * - S4
     - With the compare clocks of every stage held until the bit-6 deadline, a comparator that let go of
       its held gates reconnected them to N while its own followers were returning to rest, and the kick
       reached the next sample through CS: 1.5 % of the signal at stage 2 with an alternating input.
     - fails replica_gain_alternating
     - The compare clocks fall soon after their own deadline (CA and CB at about 0.93 ns), and stage 6
       has a clock of its own (C6) for its later deadline, with a switch that joins its two nodes N while
       it resets.
     - bench ``clockgen``, rows ``clock_compare_after_deadline``, ``clock_compare_before_hold``; bench
       ``chains_alternating``
   * - S5
     - The CLK edges set the odd and even phases, so at 45 % duty cycle the ss ramp (1.08 V, -40 C)
       misses a code.
     - fails missing_codes
     - None. CLK is specified at 50 % duty cycle.
     - no testbench runs another duty cycle
   * - L1
     - The schematic carried no wiring on the hold gates. Extracted, they carry about 14 fF more (6.8 fF
       between GP and GN, 5 fF to VSS), and the stage gain fell from 0.802 to 0.697 at tt and from 0.788
       to 0.678 at ff.
     - fails stage_gain
     - Open. GP and GN on opposite sides of the switch row took their coupling to 3.4 fF; 175 fF hold
       capacitors gave 0.806, 0.813 and 0.793 at tt, ss and ff but cost L3, so the drawn cell keeps
       100 fF (0.726 at tt, 0.706 at ff) and the converter its schematic (design note "Hold cell layout").
     - hold configuration, row ``stage_gain`` (listed in signoff/pending)
   * - L2
     - RST coupled 0.90 fF to GP and 1.07 fF to GN, and the difference left an offset at every stage:
       2.35 % of the signal at stages 3 and 4 of the alternating chain testbench at tt.
     - fails replica_gain_alternating, then dnl
     - A switch row that turns into itself under a half turn with GP and GN exchanged, and dummy
       stubs that match the couplings to RST, VCMH and the inputs within 0.03 fF on the extracted cell.
     - bench ``chains_alternating``; the coupling figures in the design note "Hold cell layout"
   * - L3
     - The 175 fF capacitors of L1 leave a memory of the previous sample: 0.67 % on the alternating
       chain testbench at tt on the schematic, against 0.12 % at 100 fF.
     - fails replica_gain_alternating
     - Open. A faster follower needs current that the power row does not leave; the figures of the
       run with the extracted slice are listed in signoff/pending (``slice_extracted_ramp``).
     - bench ``chains_alternating``, row ``replica_gain_alternating``
   * - L4
     - The comparator's latch clocks dropped beside the LP and LN risers, one on each side, and left a
       systematic offset of -0.66, -0.24 and -1.15 mV at tt, ss and ff (more than one LSB at N of stage
       6 at ff): the ramp lost 26 codes at ff.
     - fails missing_codes, dnl and inl
     - Both clock outputs 1.5 um further out and CK2 under both risers; 0.18, 0.16 and 0.37 mV
       (design note "Comparator layout").
     - bench ``ramp``; bench ``offset`` without mismatch
