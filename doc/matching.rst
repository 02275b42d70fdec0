Stage 0 matching
================

The converter's midscale transition sits where folder 1 of stage 0 crosses zero. Its input-referred offset is the sum of four terms:

* the ladder, where the replica followers and the res_high_po divider set the tap difference P4 - N4;
* the track-and-hold, where the two pfet followers and their current sources set THP - THN;
* preamplifier 4, with its four input devices, split tails and resistor loads;
* the folding level, where the folding pairs with their tails, the folder loads, the bleed sources and the ring decide where folder 1 crosses for a given preamplifier output.

The specification holds this offset to 3 mV sigma over a mismatch run (row stage0_offset_sigma, 30 samples at tt). The sigma of 30 samples carries about 13 % of sampling error, so we design for 2.4 mV.

Arrayed devices
---------------

The kit draws one threshold shift per instance and scales it by 1/sqrt(w·l·mult). The copies that ngspice makes for m share that draw, so a device written with m alone gets the mismatch of one unit. Every arrayed device therefore carries mult equal to m.

The bench mismatch_arrays shows this on the track-and-hold follower unit (pfet_01v8 12/0.18 µm, 10 µA a unit, 32 units at 320 µA). Each of three followers is paired with an identical copy of itself, and the bench prints the differential offset of each pair. The kit's coefficient (5.86 mV·µm) gives 1.00 mV for a pair of 32-unit followers and 5.64 mV for a pair of single units.

.. list-table:: Pair offset sigma at tt
   :header-rows: 1

   * - Follower written as
     - Figure
     - 30 samples
     - 300 samples
   * - m=32 mult=32
     - pair_mult_mv
     - 1.17 mV
     - 0.93 mV
   * - 32 separate instances
     - pair_instances_mv
     - 0.76 mV
     - 0.88 mV
   * - m=32 alone
     - pair_m_only_mv
     - 4.76 mV
     - 5.33 mV

The runs were ``signoff sim signoff/docfin.toml mismatch_arrays --corner tt -j 2 --samples 30`` and the same with ``--samples 300``. With mult the array matches as well as separate instances. The two differ by 1.5 times over 30 samples and by 6 % over 300, which is the sampling error of the shorter run. Written with m alone, the array mismatches like a single unit.

Splitting the offset
--------------------

The bench mismatch_stage0 is the stage0_offset deck (T/H, ladders, bias and stage 0, with stage 1 and the comparators as loads, in track mode) with its ramp cut to ±80 mV around midscale, up and back at the same 0.062 mV/ns. Its post script (``docfin.stage0_terms``) finds the rising crossings of preamplifier 4 (A4P - A4N) and of folder 1 (F1P - F1N) in each ramp direction, averages the two directions, and splits the offset of the folder crossing into four terms in volts of input:

* ladder: (P4 - N4)/g - x0, where g is the T/H gain fitted over the ramp and x0 the ideal crossing (1/6 LSB);
* T/H: minus the T/H output offset at the preamplifier crossing, over g;
* preamplifier: (THP - THN) - (P4 - N4) at the preamplifier crossing, over g;
* folding level: the folder crossing minus the preamplifier crossing.

The four terms add up to offset_mv exactly. Over the same 30 seeds the bench gives the same offset sigma as stage0_offset (3.93 mV and 2.85 mV, before and after the resizing below), and it runs in about 80 s at -j 2 against 10 minutes.

The terms are not independent. The ring mixes folder 1 with folders 0 and 2, whose crossings near midscale follow preamplifiers 3 and 5, so an offset of preamplifier 4 moves the folder crossing by less than it moves its own. The folding term then carries part of the preamplifier term with the opposite sign, and the total is smaller than the root sum of the squares of the terms.

Budget
------

Estimates use the kit's threshold coefficients (nfet_01v8 3.36 mV·µm, pfet_01v8 5.86 mV·µm) and, for res_high_po, 2.06 %·µm on the body and 6.3 %/sqrt(w) on the contact head, with gm/Id and currents from the tt operating point. Device offsets are referred to the input through the T/H gain (0.953), the preamplifier gain from the input (2.58) and the stage 0 gain at midscale (2.6). Figures are sigma over 30 samples at tt from ``signoff sim signoff/docfin.toml mismatch_stage0 --corner tt -j 2 --samples 30``, all in mV at the input.

.. list-table:: Stage 0 midscale offset
   :header-rows: 1

   * - Term
     - Estimate, release 0.1 sizes
     - Figure, release 0.1 sizes
     - Estimate, resized
     - Figure, resized
     - Estimate, 16-unit replicas
     - Figure, 16-unit replicas
   * - Ladder and replica followers
     - 2.4
     - 2.25
     - 1.5
     - 1.56
     - 1.1
     - 1.05
   * - T/H followers and sources
     - 1.09
     - 1.19
     - 0.77
     - 0.84
     - 0.77
     - 0.84
   * - Preamplifier pairs, tails and loads
     - 2.65
     - 2.64
     - 1.75
     - 1.71
     - 1.75
     - 1.71
   * - Folding pairs and tails, folder loads, bleeds (ring not estimated)
     - 2.6
     - 2.18
     - 1.8
     - 1.60
     - 1.8
     - 1.60
   * - Total (offset_mv)
     -
     - 3.93
     -
     - 2.72
     -
     - 2.38

The release 0.1 column was run on commit 47b7848 (release 0.1 sizes with mult equal to m, ladder half segments on 1.41 µm res_high_po). The resized column includes the ladder's 5.73 µm half segments and the bleed sources of the corner work as they stood in the working tree at the time of the run. The 16-unit column is commit 01061a5, which changes only the refladder (see Replica followers below), so the other three terms repeat the resized column draw for draw. The resized column was repeated on its parent commit 392345e and gave the same terms and 2.73 mV in total. The ladder's own bench gives a tap difference of 1.24 mV sigma with 8-unit replicas and 0.84 mV with 16 units (``signoff sim signoff/docfin.toml mismatch_ladder --corner tt -j 2 --samples 30``, figure ladder_mid_mv), of which the divider is 0.27 mV (ladder_divider_mv) and the rest the replica followers. stage0_offset over the same 30 seeds gives the same total as mismatch_stage0.

Group by group
--------------

To find which devices to resize, scratch copies of the netlists were run with mult=1e6 on one group of devices at a time. That leaves every draw in place and scales the group's draws to nothing, so the per-sample change of (offset - ladder term) is that group's share. The shares at release 0.1 sizes, 30 samples at tt, in mV at the input:

.. list-table::
   :header-rows: 1

   * - Group
     - Estimate
     - Share
   * - Preamplifier input devices, 20/0.5 µm
     - 2.23
     - 1.91
   * - Preamplifier tails, 6/1 µm at 14 µA
     - 0.85
     - 0.93
   * - Preamplifier loads, res_high_po 0.69 µm
     - 1.15
     - 0.79
   * - Folding pairs, 8/0.35 µm
     - 1.10
     - 0.92
   * - Folding tails, 12/1 µm at 30 µA
     - 1.76
     - 1.80
   * - Folder loads
     - 0.22
     - 0.32
   * - Bleed sources, seven and thirteen 16/1 µm units
     - 1.5
     - 1.19

On the resized stage 0 with the release 0.1 folding tails, the same method gave 1.33 mV for the bleed sources of the corner work (seven and a half or thirteen and a half units) and 1.37 mV for bleeds, folder loads and ring together.

The folding tails led because the two pairs of folder 1 that sit far from their crossings (preamplifiers 1 and 7) steer their whole tail current into opposite sides of the folder. The difference of those currents is an offset of ΔI·R/A0, with R the folder's differential load (5.3 kΩ) and A0 the stage 0 gain. Moving gain between the preamplifier and the folding pair leaves that quotient alone, so only the relative mismatch of the tail currents can shrink it. The bleed sources are a current error into the same node and behave the same way.

Sizes
-----

* T/H followers: 64 units of the 12/0.18 µm unit at 10 µA instead of 32, 640 µA a side. The unit stays that of the replica followers, so the ladder keeps tracking the T/H. This costs 1.15 mW.
* Preamplifier input devices: 28/0.7 µm (four fingers) instead of 20/0.5 µm, twice the area at the same W/L. The gate capacitance on each T/H output (11 gates, before the bootstrap of the degenerated sources) grows from 0.5 pF to about 1 pF. Devices of 40/1 µm, four times the area, gave 1.25 mV for the preamplifier term and 2.57 mV in total, but sine64 then had an rms code error of 0.53 LSB and an SFDR of 37.8 dB against 0.25 LSB and 45.8 dB with the release 0.1 stage 0, and a fitted aperture of -160 ps, the mark of a sample that has not settled.
* Preamplifier tails: 8.4/2 µm at the 14 µA of the 6/1 µm copy, 2.8 times its area. Vdsat rises by 22 mV. Against the 6/1 µm mirror they carry 2.6 % less at fast and 3.3 % more at slow, which moves the preamplifier output by about 14 mV.
* Preamplifier loads: res_high_po 1.41 µm wide and 63.4 µm long (14.9 kΩ, as before), which halves their mismatch and adds about 4 fF to each output.
* Preamplifier degeneration: 3.3 kΩ instead of 3.2 kΩ, to hold the preamplifier gain at 2.58 from the input.
* Folding pairs: 12/0.5 µm instead of 8/0.35 µm, twice the area at the same gm. The fold degeneration goes from 6.6 kΩ to 6.8 kΩ to hold the stage 0 gain.
* Folding tails: three 12/3 µm units a side, nine times the area of the 12/1 µm tail. They mirror a diode of six 12/3 µm units, which takes two copies of the old tail on VBN through a six-unit pfet mirror (60 µA, 0.22 mW). A 12/3 µm tail straight on VBN carried 4 % less than the 12/1 µm tail at fast and 6 % more at slow, and at fast the bleed sources then lifted folder 1 until the stage 0 gain fell from 2.33 to 1.72.

Results after the resizing, each from its own run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - stage0_offset_sigma, tt
     - 2.73 mV (30 samples)
     - ``signoff sim signoff/docfin.toml stage0_offset --corner tt -j 2``
   * - stage0_low_margin, stage0_high_margin, tt
     - 1.327, 0.902
     - ``signoff sim signoff/docfin.toml stage_gains --corner tt -j 2``
   * - sine64 max_error_lsb, power_mw, tt
     - 1 LSB (rms 0.40 LSB, SNDR 37.8 dB, SFDR 45.9 dB), 10.6 mW
     - ``signoff sim signoff/docfin.toml sine64 --corner tt -j 2``
   * - Stage 0 gain at midscale, tt, slow, fast
     - 2.61, 2.45, 2.39
     - mismatch_stage0 without samples, figure stage0_gain
   * - Least tail Vds over Vdsat, x at ±0.5 V
     - 45.6 mV at tt, 185 mV at slow
     - mismatch_stage0 without samples, figure tail_margin_mv

With these sizes the 2.4 mV target was not met. What remained was led by the preamplifier input devices (about 1.5 mV), the replica followers (1.56 mV) and the bleed sources (about 1.3 mV). The preamplifier input devices cannot grow further until the T/H outputs and the ladder taps settle the larger gate load, so the replica followers were enlarged next.

Replica followers
-----------------

Each ladder end has a replica follower of 16 units of the T/H follower unit (pfet_01v8 12/0.18 µm at 10 µA), fed by a source of 16 units of the T/H source unit (16/1 µm), a quarter of the 64-unit T/H follower. The first cut had 8 units. The replicas keep the current density of the T/H follower, so the ladder ends still track the held signal over corners and temperature.

The midscale tap difference P4 - N4 follows the mean of the two P replicas less the mean of the two N replicas. The kit's coefficient gives 1.00 mV for 16 units (5.86 mV·µm over sqrt(12·0.18·16) µm), 1.05 mV at the input, and with the divider about 1.1 mV.

The trim moves each ladder end by a current into its replica, so a step is the trim current over the replica gm. With twice the gm, every trim device is doubled in count (a trim unit is now two devices of the first cut's size), and the mid-code returns are doubled with them. The step and the range stay those of the architecture. Wider devices of the same length would not have done this, because the kit's models are binned by width (see Design failures, "Trim units doubled in width").

.. list-table:: Refladder figures at tt with 8 and 16 replica units
   :header-rows: 1

   * - Figure
     - 8 units
     - 16 units
     - Run
   * - Stage 0 offset sigma, 30 samples, schematic
     - 2.73 mV
     - 2.38 mV
     - ``signoff sim signoff/docfin.toml stage0_offset --corner tt -j 2``
   * - Ladder term of mismatch_stage0
     - 1.56 mV
     - 1.05 mV
     - ``signoff sim signoff/docfin.toml mismatch_stage0 --corner tt -j 2 --samples 30``
   * - ladder_mid_mv, ladder_divider_mv
     - 1.24 mV, 0.27 mV
     - 0.84 mV, 0.27 mV
     - ``signoff sim signoff/docfin.toml mismatch_ladder --corner tt -j 2 --samples 30``
   * - Trim step, range from code 16
     - 1.602 mV, -25.4 to +24.2 mV
     - 1.607 mV, -25.5 to +24.3 mV
     - benches/refladder.sp with ``ngspice -b`` from benches/
   * - Ladder full scale against the T/H, worst of four ends
     - 1.36 mV
     - 1.51 mV
     - benches/refladder.sp
   * - Refladder supply current
     - 514 µA
     - 888 µA
     - benches/refladder.sp
   * - Ladder loop phase margin, tt, slow, fast, schematic
     - 80.7, 78.7, 82.7 deg
     - 80.7, 78.6, 82.7 deg
     - ``signoff sim signoff/docfin.toml ladder_loop --corner tt,slow,fast -j 2``
   * - Ladder loop phase margin, tt, slow, fast, extracted
     - 74.9, 72.9, 77.2 deg
     - 74.0, 72.3, 76.4 deg
     - ``signoff run signoff/refladder.toml``
   * - sine64 power_mw, max_error_lsb
     - 10.6 mW, 1 LSB
     - 11.28 mW, 1 LSB (rms 0.33 LSB)
     - ``signoff sim signoff/docfin.toml sine64 --corner tt -j 2``
   * - midscale_trim error_after_lsb
     - 0.1 LSB at most (5 samples)
     - 0 and 0.1 LSB (2 samples)
     - ``signoff sim signoff/docfin.toml midscale_trim --corner tt -j 2 --samples 2``

The 8-unit figures of mismatch_stage0 and the refladder bench were run on commit 392345e, ladder_mid_mv is the figure of the budget above, and the rest come from the ``.ci/run`` of commit 5ec1d71. The 16-unit figures are from commit 01061a5 and its layout commit 1894d98. The replicas and the doubled trim add about 0.67 mW at tt (374 µA at 1.8 V, refladder bench), close to the 0.68 mW by which sine64 power rose, and leave 0.72 mW below the 12 mW of the power row.

Doubling the replicas again (32 units) would bring the ladder term to about 0.8 mV and the total to about 2.3 mV by the estimates, but it would cost about 1.3 mW more, which the 12 mW of the power row does not leave. What remains is led by the preamplifier term (1.71 mV) and the folding level (1.60 mV, of which the bleed sources are about 1.3 mV). Bleed sources of longer units, fed from a diode of the same unit as the folding tails are, are the next step.

Extracted refladder
-------------------

With the extracted refladder (build/reduced/refladder.spice) in the converter's configuration, stage0_offset gives 2.61 mV over the same 30 samples. That run was made on a scratch copy of signoff/docfin.toml with a ``[[cell]]`` entry for refladder (``signoff sim SCRATCH stage0_offset --corner tt -j 2 --out build/offset/s0off``). mismatch_stage0 on the same copy (``signoff sim SCRATCH mismatch_stage0 --corner tt -j 2 --samples 30``) splits it into 0.97 mV of ladder, 0.84 mV of T/H, 2.09 mV of preamplifier and 1.82 mV of folding level. The ladder term is close to the schematic's, but the stage 0 terms are not, although stage 0 is the same schematic in both runs.

The kit draws the mismatch of each instance in netlist order. The reduced extraction keeps the six shorted end dummies of the resistor rows (res_high_po with all three terminals on VSS), which the schematic does not have, so every block after the refladder receives other draws. The T/H, which comes before it, keeps its term exactly. A second scratch copy whose refladder extraction had the six dummies taken out gave the schematic's stage 0 terms within 0.01 mV (1.71 mV and 1.61 mV against 1.71 mV and 1.60 mV), a ladder term of 1.16 mV from the draws reordered inside the refladder, and 2.20 mV in total. The 2.38, 2.61 and 2.20 mV are therefore three draws of the same design, and their spread is the sampling error of 30 samples (about 13 %) that the 2.4 mV target allows for. scripts/reduce_extraction.py now drops those dummies, and the ``.ci/run`` of commit 393b94b, which simulates the extracted refladder in the converter, gave 2.20 mV, and 2.43 mV on the extracted stage0 in signoff/stage0.toml.

Tail headroom
-------------

mismatch_stage0 also takes the operating point at x = -0.5 V and +0.5 V and prints the least Vds - Vdsat of every preamplifier and folding-pair tail (tail_margin_mv). The over-range preamplifiers at the ends of the range set it. It is 185 mV at slow and 45.6 mV at tt (39.4 mV in the worst of 30 samples), but -82 mV at fast, where the T/H follower Vsg is lowest. At release 0.1 sizes the same figures were 192 mV, 58.3 mV and -65 mV, so the tails of the end preamplifiers leave saturation at fast with either sizing, and the longer preamplifier tails cost about 13 mV at tt.

Settling
--------

The larger preamplifier and folding-pair gates slow stage 0. The residue bench (``signoff sim signoff/docfin.toml residue --corner tt -j 1``) gives 0.42 LSB (stage 0 alone 0.29 LSB) against the 0.25 LSB of row settling_residue, where the release 0.1 stage 0 and T/H gave 0.11 LSB (stage 0 0.02 LSB) on a copy of the same working tree. On further copies, preamplifier inputs of 20/0.5 µm with the rest resized gave 0.14 LSB but 3.04 mV of offset, and the release 0.1 folding pairs and tails with the rest resized gave 0.28 LSB. Matching and settling therefore conflict at the preamplifier inputs and the folding pairs, and the offset row cannot be met with the release 0.1 gate sizes. Faster T/H outputs, ladder taps and preamplifier outputs were needed before these devices could stay at their present sizes. The stage 0 equalizers settled this instead (Design failures, "Stage 0 carried the previous sample"): each sample now starts from zero, and the ``.ci/run`` of commit 393b94b gave 0.10, 0.15 and 0.05 LSB at tt, slow and fast with the present gate sizes.

Comparator offset
-----------------

The bench strongarm_offset (run with ngspice from ``benches/``, about five minutes) places 30 StrongARM comparators, each with its own mismatch, on one differential ramp from -25 to +25 mV at 1.4 V common mode, strobed every 0.5 mV. Each offset is read from the first strobe that sets its Q. The 4/0.5 µm row is the same bench on the comparator before the change.

.. list-table:: StrongARM offset sigma at tt, 30 samples
   :header-rows: 1

   * - Input pair
     - Offset sigma
     - strobe_kick at fast
   * - 4/0.5 µm
     - 4.75 mV
     - 12.0 mV
   * - 2.8/0.35 µm with neutralisation devices
     - 7.14 mV
     - 5.7 mV

The pair was made smaller to cut its kickback into the stage 3 folders (Design failures, "Stage 3 comparator inputs kicked before the decision at fast"). The larger offset costs little. The decoder takes each stage's range from the stage after it, so the comparators of stages 0 to 2 and the coarse comparators may be off by up to a third of their range, and each comparator's offset reaches the input divided by the gain ahead of it.

.. list-table:: Comparator offset referred to the input, 7.14 mV sigma
   :header-rows: 1

   * - Comparators
     - Least gain ahead
     - Sigma at the input
     - Forgiven up to
   * - coarse (lo, m0, hi)
     - about 2.5
     - 2.9 mV
     - 111 mV (9 LSB)
   * - stage 0
     - 2.1
     - 3.4 mV
     - 37 mV (3 LSB)
   * - stage 1
     - 6.3
     - 1.1 mV
     - 12.3 mV (1 LSB)
   * - stage 2
     - 18.9
     - 0.38 mV
     - 4.1 mV (1/3 LSB)
   * - stage 3
     - 56.7
     - 0.13 mV
     - none, 0.01 LSB on the code edges

The coarse comparators read the preamplifier outputs. The other gains are the window minima at the planned 0.7 V swing.
