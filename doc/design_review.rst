Design review
=============

Before any circuit was drawn, the plan was worked through against the specification alone, case by case, for faults that could be shown. A second pass over the plan added four cases (R2.1 to R2.4). Each finding below changed the plan or the design, and each names the bench or test that covers it. The figures of those benches are in the README results table, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With nine preamplifiers the outermost crossings sit at +-36 LSB and the ring crossing meant for +-39 LSB lands near +-42 LSB, so codes 0, 1, 79 and 80 never appear.
     - breaks sine64
     - One over-range preamplifier beyond each end (crossings at +-555.6 mV on current-fed ladder extensions) and a static balancing pair in the two folders that get four pairs.
     - sine64 (its peaks reach codes 0 and 80), stage0_offset (all eleven crossings)
   * - 2
     - With the over-range preamplifiers the folder pattern repeats every six coarse ranges, so +620 mV decodes near midscale.
     - breaks out-of-range input
     - Coarse comparators lo and hi at -+333 mV beside m0. The decoder clamps to 0 or 80 and raises the over-range flag.
     - overrange bench (+-120 % of full scale), decoder tests over every 15-bit word
   * - 3
     - A folding pair gives A = (gm/Id) U/4, so at a 0.4 V swing stages 1 to 3 reach at most 2.1 to 2.5 against a window minimum of 3.5, and stage 0 cannot reach its window without gain ahead of its folding pairs.
     - breaks the circuit
     - Preamplifiers with a gain of about 2.5 ahead of separate folding pairs. Every stage swings about 0.7 V p-p with pfet bleed sources holding the folder common mode near 1.4 V. The window then reads 2.1, 6.3, 18.9 and 56.7.
     - stage_gains (each stage's gain product beside its window)
   * - 4
     - Replica followers that carry the ladder current run at I +- I_L while the T/H followers do not, so the ladder span is about 50 mV short.
     - breaks sine64_error_typical
     - The ladder current is fed into the top replica node and taken from the bottom one by copies from a dummy res_high_po ladder.
     - refladder bench (full-scale points against the T/H output), stage0_offset
   * - 5
     - A follower whose gate is the ring node grounds the ring in hold, so nine of the comparators decide on their own offset and the loads draw VDD/R_L for half of every period.
     - breaks the circuit and power
     - A pfet pass switch between each ring node and its follower gate. Only the gate side is pulled low in hold.
     - strobe_kick (comparator inputs through each hold edge), sine64 power
   * - 6
     - A sine64 reference taken at the switch's gate crossing meets a floor of 0.4 to 0.5 LSB from charge injection and tracking delay.
     - risk to sine64_error_typical
     - The reference samples the input at the clock edge plus one fitted aperture delay, printed beside the error. The switch is sized for about 150 ps with a half-size dummy.
     - sine64 prints aperture_delay_ps, and the measurement tests recover a known delay of either sign
   * - 7
     - A staircase trim search costs 5 to 20 CPU-minutes a run, and 15 runs would overrun CI.
     - risk of a CI time-out
     - The trim search holds every switch in track (TRACK pin) and finds the transition and the trim step on slow input ramps, then confirms with one clocked staircase of 24 cycles, all in one ngspice process. Ramps replace DC sweeps because the full chain needs gmin stepping at nearly every DC point.
     - midscale_trim, with each bench's time in the signoff report
   * - 8
     - A fixed bias current moves gm R_L by about 1.9 times between slow and fast, wider than the 1.5-times gain window.
     - breaks sine64_error at a corner
     - Every tail comes from a constant-gm reference on res_high_po with a start-up circuit. There is no IBIAS pin.
     - startup (bias_startup at every corner), stage_gains
   * - R2.1
     - The window scales with the swing U, which moves with the bias current times res_high_po. A bench that prints the window at 0.7 V shows every gain as good even when U has grown by a quarter.
     - breaks the code at a corner
     - stage_gains computes each window from the swing measured in the same run, and prints the planned window beside it, because a stage below its minimum never reaches full swing. Stage 0 is aimed at a gain of about 3.0.
     - stage_gains at each corner it is run
   * - R2.2
     - The model has no settling error, so the near-Nyquist SNDR row could pass on a converter whose stage 0 settles in two time constants.
     - model passes a bad converter
     - The model, in a later release, takes each stage's residue of the previous sample from a clocked block simulation at the same corner.
     - not built yet (listed in signoff/pending)
   * - R2.3
     - Offsets of stages 1 to 3 are missing from the model, so INL and SNDR rows could pass with 0.8 LSB edge shifts from stage 1.
     - model passes a bad converter
     - The model, in a later release, takes the offset of every pair of stages 1 to 3 with its followers from the mismatch runs.
     - not built yet (listed in signoff/pending)
   * - R2.4
     - An 81-level converter has no transition at 0 V. A trim that moves a transition to 0 V leaves half an LSB of error that its own bench would not see.
     - breaks midscale_after_trim
     - The midscale transition is the 40 to 41 transition, and its ideal place is +LSB/2 (+6.17 mV). midscale_trim aims there and reports its error against it.
     - midscale_trim, trim tests
