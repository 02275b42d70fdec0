Design review
=============

Before any circuit was drawn, the plan was worked through against the specification alone, case by case, for faults that could be shown. A second pass over the plan added four cases (R2.1 to R2.4), and a review of the first transistor release added nine (R3.1 to R3.9). Each finding below changed the plan or the design, and each names the bench or test that covers it. The figures of those benches are in the README results table, with the run that made them.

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
     - The model takes each stage's residue of the previous sample from a clocked block simulation at the same corner and mismatch sample (a near full-scale step in the model bench's clocked run).
     - model bench (stage residues printed beside sndr_db)
   * - R2.3
     - Offsets of stages 1 to 3 are missing from the model, so INL and SNDR rows could pass with 0.8 LSB edge shifts from stage 1.
     - model passes a bad converter
     - The model takes the crossing positions of all fifteen comparator inputs from a track-mode ramp of the whole chain in the same mismatch sample, so the offset of every pair of stages 1 to 3 with its followers and loads is in them.
     - model bench (inl_model and sndr_model_slow over 5 mismatch samples)
   * - R2.4
     - An 81-level converter has no transition at 0 V. A trim that moves a transition to 0 V leaves half an LSB of error that its own bench would not see.
     - breaks midscale_after_trim
     - The midscale transition is the 40 to 41 transition, and its ideal place is +LSB/2 (+6.17 mV). midscale_trim aims there and reports its error against it.
     - midscale_trim, trim tests
   * - R3.1
     - The kit scales mismatch by 1/sqrt(w l mult), and every arrayed device had m without mult, so the 32-unit T/H followers, the replica followers, bleeds and tails drew the mismatch of one unit. stage0_offset gave 8.8 mV sigma against 3 mV.
     - breaks stage0_offset_sigma
     - mult equal to m on every arrayed device. The same bench then gave 3.93 mV with nothing else changed.
     - mismatch_arrays (m=32 mult=32 against 32 instances and against m=32 alone, in doc/matching.rst), stage0_offset
   * - R3.2
     - Drawn correctly, the stage 0 offset was still about 4 mV, led by the ladder's contact heads (221 of each 555 ohm half segment), the preamplifier input devices and the folding tails.
     - breaks stage0_offset_sigma
     - A matching budget in doc/matching.rst, each term from its own mismatch run. Ladder half segments on res_high_po_5p73 of 8.5 um, larger preamplifier pairs, tails and loads, folding tails of 12/3 um units on their own diode, 64-unit T/H followers.
     - mismatch_ladder (ladder_divider_sigma), mismatch_stage0 (the terms), stage0_offset
   * - R3.3
     - At slow the stage 0 held outputs sat at 0.53 V, the stage 1 tails went into triode, stages 2 and 3 did not fold and sine64 erred by 5 LSB.
     - breaks sine64_error at slow
     - Body-tied lvt followers (12/0.15 um) and fold pairs (40/0.25 um on two fingers, body on the tail) in isolated p-wells, and stage 0 bleeds at 135 of 150 uA. The held common mode at slow is 0.77 V.
     - fold_tail_headroom at every corner (stage_gains), sine64 at slow
   * - R3.4
     - The constant-gm bias holds gm R but the swing follows the bias current times res_high_po, which moves about 19 % either way, so the gain window moves while the gains stay.
     - risk to sine64 at a corner
     - The fold stages now hold their gain within about 11 % over the corners. Stage 0's gain is a resistor ratio while its swing is not, and the gain rows stay open until stage 0's gain follows its swing (listed in signoff/pending).
     - stage_gains at every corner
   * - R3.5
     - A stage that does not settle carries part of the previous sample into the next, which no sine bench separates from other errors.
     - breaks the near-Nyquist rows
     - The residue bench steps the input by about full scale between consecutive samples and refers each stage's memory to the input through the local slope. A pfet across every stage 0 preamplifier and folder output pair resets them for about 2.4 ns after the stage 0 comparators have decided (EQB from clockgen), so each sample starts from zero, and stage 0 then tracks the T/H for the rest of the phase.
     - residue (settling_residue, every corner), strobe_kick (comparator_inputs_quiet)
   * - R3.6
     - The ladder current loops closed inside refladder, so once it is drawn no bench can cut them for the locked phase margin row.
     - stability row cannot be measured
     - Each loop leaves refladder between an A pin (follower drain and MIM) and a B pin (mirror gates), joined in docfin_core and every bench. ladder_loop breaks each pair by double injection.
     - ladder_loop (ladder_loop_stability) on the schematic, and on the extracted refladder in signoff/refladder.toml
   * - R3.7
     - The trim search spent 162 CPU-minutes in clocked staircases of 30 levels, and CI took 57 minutes.
     - CI over its 30-minute aim
     - Staircases of 12 and then 10 levels 0.1 LSB apart behind three warm-up samples, at most three a run, a 100 ps step limit, and the crossed-fold fault aimed at stage_gains instead of sine64.
     - each bench's CPU time in the README
   * - R3.8
     - The stage 0 crossings plot showed a mismatch sample as if it were the design's crossings.
     - misleads the reader
     - The plot reads the nominal stage0_crossings run, which also holds the in-range crossings to the 0.2 LSB of the budget at every corner.
     - stage0_crossings (stage0_crossing_shift)
   * - R3.9
     - The decks named the kit by an absolute path, so a deck run by hand on another machine did not find it.
     - breaks a hand run
     - Every deck loads the kit through $PDK_ROOT.
     - every bench run by hand
   * - L1
     - The wire-estimate capacitors inside refladder and stage0 are ideal elements, which LVS of a drawn cell refuses, and drawn wiring can cost the ladder loops their margin.
     - breaks LVS and the loop row after drawing
     - The ladder tap estimates sit in docfin_core beside xladder, and stage 0 is compared against a netlist written without its estimates. Each drawn cell has its own analog configuration that simulates a row on its extraction.
     - signoff/refladder.toml (DRC, LVS, ladder_loop on the extracted cell), signoff/stage0.toml (DRC, LVS, stage 0 offset and crossings on the extracted cell)
   * - L2
     - The drawn stage 0 loads its preamplifier outputs and source nodes with 96 to 305 fF of wire and its folder outputs with 270 to 399 fF, against 20 fF estimated, its extracted residue is about 3 LSB against 0.29 LSB for stage 0 on the schematic, and TRK couples 32 fF into one net of a ring pair and none into the other.
     - breaks sine64 and settling_residue on the drawn cell
     - The equalizers of R3.5 removed the memory, and the clock lines were shielded so that TRK and TRKB couple alike into both nets of every pair. The folder outputs then moved to metal5 buses (179 to 281 fF), and the extracted stage 0 converts at tt within 2 LSB. At slow the follower gates pull the folder common mode down at the start of each track phase, and it recovers too slowly through the loads, which starves the stage 1 tails, so the converter keeps the stage 0 schematic (listed in signoff/pending, layout_in_converter).
     - sine64 on a scratch configuration with the extracted stage 0; scripts/coupling_table.py on the reduced extraction
   * - S1
     - At slow the kick nfet clamped pcore to ncore, so the core started near the ramp's end and VBP (27 pF) read 97.5 % off.
     - breaks bias_startup
     - The kick nfet pulls pcore to VSS.
     - startup on the whole core
