Design failures
===============

Each entry is a failure met while building docfin, with its cause and the fix.

Switched follower pass switch wired as a drain
----------------------------------------------

The first switched follower held 0 V at its output. The pass pfet was written with the ring node on its drain pin and the gate-side node on its gate pin, so the follower gate never saw the ring. The pin order of the pass device was corrected (drain on the follower gate, gate on TRKB, source on the ring node), and the follower bench then gave a gain of 0.89 and an output 0.69 V below the ring.

Bias line kicked by the switched follower sinks
-----------------------------------------------

Switching each follower sink in its drain still couples channel charge onto its gate line at every phase edge. With 18 sinks on VBN, the stage 0 preamplifier outputs fell about 20 % in hold and the held values were 35 mV off at the end of track. Stage 0 now feeds its followers from a bias line of its own, a four-unit copy of VBP into a four-unit nfet diode decoupled by 1.25 pF of MIM.

Folder gain halved by the ring
------------------------------

With 3 kohm ring segments the stage 1 folder gain was 1.62 and its swing 0.38 V p-p, because the ring loaded each folder output to about 9 kohm. The ring segments of the fold stages are 5 kohm and the tails 50 uA, which gives a gain of 3.02 with a 0.73 V p-p swing.

StrongARM decision bent by its latch load
-----------------------------------------

With the SR latch's NAND gates straight on the StrongARM latch nodes, the load depended on the latch state and a 1 mV input was decided wrongly. Each latch node now drives an inverter, which drives a NOR SR latch.

Inline comments written with an asterisk
----------------------------------------

ngspice reads ``*`` as a comment only at the start of a line, so a device line ending in ``* reason`` failed to parse. Inline comments use ``$``.

Comparator instance names clashed in the top level
--------------------------------------------------

The coarse comparator m0 and the middle comparator of stage 0 were both named ``xm0``, and ngspice stopped with "device already exists". The comparators are now named by their role (``xcoarsem0``, ``xstage0m``).

Slow-corner start-up model check
--------------------------------

A 0.42/20 um pull-up pfet in the bias start-up failed the model's parameter check at ss (negative Pclm). The pull-up is two 0.42/15 um devices in series.

Gain window computed from the realized swing
--------------------------------------------

A stage whose gain is below its window never reaches full swing, so a window taken from the swing that the same stage reaches moves down with it and hides the fault. The stage_gains bench prints the window at the planned 0.7 V swing beside the window at the measured swing, and its tests cover a stage with too little gain.

DC sweeps of the full chain too slow for CI
-------------------------------------------

A DC sweep of the whole chain in track mode fell back to gmin stepping at nearly every point, so 2400 points had not finished after 30 minutes. Stage 0 within the chain was enough to cause it, while bias, T/H and ladders alone converged at once. A higher iteration limit helped only in part, and a shunt on every node not at all. The sweeps became slow transient ramps (0.05 to 0.1 mV/ns), which take about a minute. Where a crossing is measured the ramp runs up and back and the two directions are averaged, so the lag of the chain cancels. The trim search also keeps its clock parked a second away during its ramps, because a pulse source sets a breakpoint at every edge even while the bench holds the clock off.

sine150 spectrum not coherent
-----------------------------

The first 150 MS/s record used 64 samples of the 20.3125 MHz sine, which hold 8.67 input periods, so its SNDR came out at -25 dB. The record now has 96 samples, exactly 13 input periods.

Trim code from track mode missed in clocked conversion
------------------------------------------------------

The first trim search chose its code from the track-mode transition alone. In track mode the trimmed transition landed within 0.04 LSB of its target, but the clocked staircase then found it up to 0.48 LSB away at tt and 0.54 LSB away at fast, because track mode does not see the hold steps and the comparators. The search now runs a clocked staircase at that code, corrects the code by what it finds, and confirms with a second staircase. At tt the after-trim errors fell to 0.12 LSB at most.

Arrayed devices with the mismatch of one unit
---------------------------------------------

The kit scales the mismatch of an instance by 1/sqrt(w l mult), and copies made with ``m`` share one draw. Every arrayed device had ``m`` without ``mult``, so the 32-unit T/H followers, the replica followers, the bleeds and the tails drew the mismatch of a single unit, and stage0_offset gave 8.8 mV sigma. Every arrayed device now carries ``mult`` equal to ``m``, and the same bench gave 3.93 mV sigma over 30 samples at tt with nothing else changed.

Ladder matching lost in the contact heads
-----------------------------------------

Each 1.41 by 1.2 um res_high_po half segment had 221 ohm of its 555 ohm in contact heads, which mismatch by about 5 % at that width, so the ladder alone gave 1.56 mV sigma of P4 - N4 (mismatch_ladder, 30 samples, tt). The half segments of the ladders, the over-range ends and the dummy ladder are now res_high_po_5p73 of 8.5 um with 59 ohm of heads, and the same term reads 0.27 mV.

Ladder loops could not be broken after extraction
-------------------------------------------------

The ladder current loops closed inside refladder, and a bench cannot cut a net of an extracted cell. Each loop now leaves the cell between an A pin (follower drain and dominant-pole MIM) and a B pin (mirror gates), joined in docfin_core and in every bench that holds refladder, and ladder_loop puts its double-injection probe between them.

Loop bench missing a vector under signoff
-----------------------------------------

The ladder_loop deck tested v(vrefp) after its operating point, but its save list did not name that node. Plain ngspice kept every vector and passed, while signoff keeps to the save list and the run failed. v(vrefp) is now saved.

Trim staircase too long for CI
------------------------------

Each clocked staircase of the trim search held 30 levels 0.06 LSB apart behind four warm-up samples, and a second one followed whenever the code moved, so the 15 trim runs took 162 CPU-minutes. A staircase costs about 9 CPU-seconds a sample period at tt, while the track-mode ramps cost about 8 seconds each. The first staircase now holds 12 levels 0.1 LSB apart, each later one 10 levels, behind three warm-up samples, with a 100 ps step limit that gave the same codes as 50 ps in two thirds of the time. The search stops at a code it has already measured, because a staircase resolves 0.1 LSB and a code moves about 0.13 LSB, so a correction can swing between two neighbours.

Trim error bounded by the staircase taken as measured
-----------------------------------------------------

When the 40 to 41 transition lay outside the last staircase, the search reported the staircase's half-width as the error after trim. With the shorter confirmation staircase that bound is 0.45 LSB, which would have passed the row on a transition that was never seen. A run whose staircases never hold the transition now fails with the codes and errors it tried.

Trim ramps shifted by the staircase breakpoints
-----------------------------------------------

The staircase source was written into the deck before the ramps, and its corners set breakpoints in the track-mode ramps. The transition found by the ramps moved by 0.02 LSB and the ramp lag from 0.30 to 0.20 mV when the staircase changed. The staircase source now holds a constant until it is written in before each clocked run.

Stage 1 tails in triode at slow
-------------------------------

At slow the stage 0 held outputs sat at 0.53 V, because the follower Vgs was 0.77 V with its body effect under a 1.34 V folder common mode. The stage 1 tails then sat at 33 to 48 mV against a 90 mV saturation voltage, stage 1 swung 32 mV, stages 2 and 3 were dead and the last digit froze, which gave 5 LSB on sine64. The followers (12/0.15 um) and the fold pairs now have their bodies tied to their sources in isolated p-wells, and the stage 0 bleeds carry 5 uA more a side. The held common mode at slow is 0.77 V and the least tail headroom of stages 1 to 3 is 107 mV.

Widening alone barely moved the follower
----------------------------------------

In weak inversion, doubling a device moves its Vgs by only n Ut ln 2, about 18 mV at -40 C. A follower of 8 um with pairs of 16 um still left -14 mV of tail headroom at slow. The common mode and the body ties did most of the work.

Fourteen bleed units starved the fast corner
--------------------------------------------

Fourteen stage 0 bleed units a side gave 77 mV of headroom at slow, but at fast they put the bleeds 24 mV into triode at the fold peaks, cut the stage 0 gain from 2.56 to 2.29 and gave 2 LSB on sine64 at fast. Thirteen and a half units, with the body-tied pairs making up the headroom, hold both corners.

Narrow bleed fingers carried more current
-----------------------------------------

A half bleed unit drawn as 8 um on two 4 um fingers carried more than half the current of the 16 um unit on 8 um fingers (the pfet's narrow-width effect), and the folder common mode came out 50 mV high. Every bleed finger is now 8 um wide.

Short fold pairs lost their gain when hot
-----------------------------------------

With pairs of L = 0.15 um, the gain products of stages 0 to 2 and 0 to 3 at fast fell to 0.40 and 0.05 of their window minima, because the output resistance of the pairs collapses at 85 C. At L = 0.25 um each fold stage gains about 3.3 at fast.

Wide fold pairs slowed the folders
----------------------------------

Single-finger 40 um pairs added drain junction to every folder output, and the residue of the previous sample at slow was 0.263 LSB. Two fingers sharing the drain brought it to 0.228 LSB.

Ideal capacitors in a drawn cell
--------------------------------

The wire-estimate capacitors of refladder were ideal elements, which LVS of the drawn cell refuses. They moved to docfin_core beside xladder, where the schematic of the converter still needs them.

Old layout under the new one
----------------------------

``load refladder -force`` read the refladder.mag left in build/layout by the previous run, so each run drew over old geometry and LVS found the dummy-ladder ends open. The script now deletes the old .mag and .gds files before loading.

Via cuts lost on an odd grid
----------------------------

Minimum vias whose centres fell on an odd 5 nm coordinate came out of Magic's GDS with no via1 cut, which left the dummy ladder ends off their resistor heads. Via centres are now snapped to a 10 nm grid.

Small gate contacts and metal3 pieces
-------------------------------------

The unused bottom gate contact of each nf=1 transistor is 0.29 by 0.23 um of metal1, under the 0.083 um2 minimum (met1.6), and single-track trunks and short risers were under the 0.24 um2 metal3 minimum (m3.6). The script lengthens each gate contact by 0.35 um and gives trunks and risers a minimum length.

Crossing risers in a shared channel
-----------------------------------

Once two rows shared a routing channel, risers at the same x from the rows above and below touched and shorted VDD, VSS, VREFP, VBN and VBP. The tracks are ordered so that the net coming from below always takes the lower track, and a cycle in that order stops the script with an error.

Paint in batch Magic
--------------------

``::paint`` fails without a message in Magic's batch mode, so the layout library calls ``magic::paint``.

Long folding tails on the bias line lost their tracking
-------------------------------------------------------

Folding tails of L = 3 um hung straight on VBN, whose mirror unit is 4/1 um, carried 4 % less than the 12/1 um tail at fast and 6 % more at slow. At fast the bleed sources then lifted folder 1 and the stage 0 gain at midscale fell from 2.33 to 1.72. The tails now mirror a diode of their own 12/3 um unit, fed with copies of the old 12/1 um tail on VBN through a pfet mirror. A first version fed that diode from pfet units on VBP, which give 9.5 uA against 10.2 uA, so the tails ran 7 % low and folder 1 rose by 74 mV at tt.

Large preamplifier pairs left stage 0 unsettled
-----------------------------------------------

Preamplifier input devices of 40/1 um halved their offset term, but sine64 at tt then had an rms code error of 0.53 LSB against 0.25 LSB, an SFDR of 37.8 dB against 45.8 dB and a fitted aperture of -160 ps, and the residue bench gave 2.97 LSB at slow. The T/H outputs, ladder taps and preamplifier outputs could not settle the larger gates in a half period. Devices of 28/0.7 um keep stage0_offset_sigma at 2.73 mV, but the residue is still 0.42 LSB at tt and 0.84 LSB at slow against 0.25 LSB. Twice the preamplifier current at half the load and degeneration, run once on a scratch copy, gave 0.49 LSB at slow, and devices of 20/0.5 um settle (0.14 LSB at tt) but miss the offset row. The residue row stays open.

Drawn stage 0 settles ten times worse than its schematic
--------------------------------------------------------

The extracted stage 0 carries 96 to 305 fF of wire on the preamplifier outputs and source nodes and 270 to 399 fF on the folder outputs, against the 20 fF estimates, and its residue is about 3 LSB at every corner against 0.29 LSB for stage 0 on the schematic. With every wire capacitor deleted from the extraction the residue is 0.48 LSB, and deleting only the folder and ring wire made it worse, so the preamplifier outputs and source nodes are the suspects. Placing each preamplifier in a column with its folding pair cut those nodes to about 100 fF but raised the folder outputs to 364 to 529 fF and the residue to 7.3 LSB, so the rows of one kind were kept. The row stays open.

Shorter stage 0 wiring raised the residue figure
------------------------------------------------

The left-edge trunks were replaced by metal4 jumpers between the tracks of consecutive channels, every row entry was laid against the side of its row that faces the channel, and the parts of each preamplifier and its folding pair were lined up in columns. The extracted wire fell from 146-305 to 58-72 fF on the preamplifier source nodes, from 96-255 to 63-72 fF on the preamplifier outputs, from 160-236 to 48-56 fF on the folding-pair sources and from 270-399 to 206-307 fF on the folder outputs. Every net except VDD lost capacitance or kept it within 0.2 fF. The residue at tt nevertheless rose from 3.06 LSB (trunk layout, rerun on the same tree) to 6.29 LSB, and the same jumpers without the columns and the wide slots gave 9.65 LSB.

We ran the residue bench on scratch copies of the final extraction with parts of the wire taken out:

* THP and THN wire deleted gave 6.23 LSB, the bias-line wire deleted 6.37 LSB, and the clock couplings moved to VSS 6.27 LSB, so none of these matters.
* Preamplifier, folding-source and preamplifier-output wire deleted gave 3.14 LSB, and folder-output and ring wire deleted 2.68 LSB.
* Every coupling capacitor moved to VSS at both ends gave 9.86 LSB.

In both layouts the stage 0 folders are 58 to 235 mV away from their settled value one period after the step. The final layout moves them 80, 173 and 87 mV against 184, 235 and 58 mV for the trunks. The bench divides this by a slope taken from the two samples that follow the step, and that slope fell from at most 88.5 to at most 12.7 mV/LSB. With this much memory the figure does not rank layouts, and the sign of the stage 0 figure flips between layout variants because two folders have nearly the same slope. The cause of the slow settling is not found, and the row stays open.

Jumper pads under the metal3 minimum area
-----------------------------------------

The first jumpers stood on via2 and via3 with metal3 pads of 0.4 by 0.4 um, below the 0.24 um2 minimum area (met3.6). KLayout flagged 197 pads on stage 0, and Magic 593 errors on stage 0 and 171 on refladder. The pads are now 0.62 by 0.4 um, and a jumper keeps 0.85 um from the risers of other nets.

MIM capacitors against the channel
----------------------------------

Once every row entry lay against the side of its row that faces the channel, the refladder loop capacitors came within 1.34 um of the risers in the channel (capm.11 in Magic, capm.2b_a in KLayout). A MIM entry now keeps 1.6 um to the edge of its row.

Wide track slots for every signal net
-------------------------------------

Track slots of 1.3 um for every preamplifier, folding and folder net made stage 0 153 um taller (469 to 622 um), and the preamplifier source nodes stayed at 89-154 fF against 84-156 fF with 0.7 um slots. Most of their coupling sat in the risers through the tall load row and in the tracks that ran from the degeneration resistors to the tails, and the taller channels lengthened every riser. Only the folder, ring and input tracks keep wide slots, which cost 30 um of height and took the folder outputs from 253-362 to 206-307 fF.

Guard ring bars of packed units
-------------------------------

With matched units packed so that their guard rings overlap, the bottom ring bars of the kit's generator stop 0.05 um apart (met1.2). One metal1 bar now runs under the whole group.

Risers crossing in the channels of stage 0
------------------------------------------

The folding tails and degeneration row shared a channel with the folding pair row, and no track order could keep their risers apart. In stage 0 every row has a channel of its own.

Stage 3 comparator inputs kicked before the decision at fast
------------------------------------------------------------

strobe_kick gave 12.0 mV at fast against 10 mV, all of it on the stage 3 comparators whose input was far from zero (about 240 mV). As the StrongARM tail falls, the input pair draws channel charge from its inputs, more on the side with the higher input, and the 12 kohm loads of the last folders cannot return it before the latch decides. At fast the strobe rises early enough for this move to fall inside the measured window, and a scratch copy of the bench that saved the comparator nodes showed it peaking at 19.8 mV 50 ps later, when the faster drain pulled its input down through the gate-drain overlap. The input pair is now 2.8/0.35 um, the drive of 4/0.5 um at half the gate area, and each input also sees the opposite drain through a half-size device with drain and source tied. strobe_kick then gave 5.7 mV at fast and 5.0 mV at fast and cold (17.7 mV before). The comparator offset rose from 4.8 to 7.1 mV sigma (strongarm_offset, 30 instances at tt), which the following stage forgives.

Neutralisation alone left the kick inside the window
----------------------------------------------------

Ideal 2 fF and 4 fF capacitors from each drain to the opposite input, beside the 4/0.5 um pair, gave 10.3 and 10.0 mV at fast on a scratch copy of strobe_kick. Inside the window the drains had hardly started to fall, and the charge came through the gate-source capacitance as the tail fell. The capacitors did cut the move 50 ps later from 19.8 to 5.4 mV, so the neutralisation was kept, built from devices that also match the pair once it enters triode.

Narrower tail only delayed the kick
-----------------------------------

A tail device of 0.5 um gave 8.7 mV at fast on a scratch copy of strobe_kick, but only because the tail fell later. The charge and the peak after the window were unchanged, so the tail stayed at 1 um.

Long-channel small pairs slowed the decision
--------------------------------------------

Pairs of 1.5/0.5 um (5.8 mV at fast, scratch copy of strobe_kick) and 2/0.5 um with neutralisation (6.2 mV) met the kick, but in strongarm_design at ss, -40 C and 1.71 V with a 1.1 V common mode the strobe-to-Q time of a 1 mV input rose from 780 ps to 972 and 922 ps. A pair of 2/0.35 um with neutralisation kept the speed and gave 4.3 mV, but its offset was 8.8 mV sigma against 4.8 mV (30 instances at tt). The 2.8/0.35 um pair keeps the drive of the original and halves its gate area.

Extracted cells slowed every bench
----------------------------------

Magic's extraction of stage 0 lists every finger as a transistor of its own, keeps 96 shorted dummies, and holds 6,219 capacitors, of which 5,852 couple two nets. On the stage_gains ramp at tt (one ngspice run, ``rusage``) it took 74.6 s of analysis against 32.5 s for the schematic, most of it in matrix load and factor time. ``scripts/reduce_extraction.py`` now merges parallel fingers into one instance with m and mult equal to their count, so that the kit draws the mismatch of the whole device, drops the shorted dummies, and takes each coupling capacitor under 1 fF between two signal nets to ground on both nets (804 of 20,018 fF). The same ramp then took 35.7 s. The benches simulate the reduced netlist, and signoff checks that it matches the schematic.

Drawn stage 0 does not convert
------------------------------

With its extraction in the converter, stage 0 broke sine64 at tt: 24 LSB at most and 7.9 LSB rms with the first floorplan, and 18 LSB and 3.8 LSB rms after the metal4 jumpers halved its wire (11.0 against 20.0 pF in all). The extracted refladder alone keeps sine64 at 1 LSB (0.50 LSB rms). On the residue bench at tt with the first floorplan, the extracted preamplifier outputs need three samples to reach their level after a full-scale step (preamplifier 8 at -0.30, -0.08 and -0.02 V for one input level), where the schematic settles within one, so the memory is spread over the preamplifier outputs, source nodes and folder outputs together. Deleting the wire of any one group of nets from the extraction left the residue between 2.7 and 4.8 LSB, and moving every coupling capacitor to ground made it worse. The schematic itself leaves 0.42 LSB at tt and 0.84 LSB at slow, so stage 0 has no settling margin for any wire. The converter keeps the schematic of stage 0 until its folder outputs (206 to 307 fF of wire, about 150 fF of bleed drains, 15.9 kohm) and preamplifier outputs are made faster or shorter.

Stage 0 settling at slow, taken apart
-------------------------------------

A copy of the residue deck at slow that also saved the T/H, preamplifier and source nodes showed three parts of the 0.84 LSB. The T/H output drifts by 2.3 mV over the hold phase after a full-scale step (0.19 LSB), because the follower is still settling from its slew and pulls the floating hold node with it through its gate-source capacitance. The preamplifier outputs fall from 74 mV of memory 1 ns after the hold edge to 3 mV at the read, a time constant near 1.2 ns. The folder outputs fall from 160 to 12 mV over the same time, near 1.5 ns, and leave 0.48 to 0.97 LSB, the largest part. About 120 fF of each folder output is the drain of its bleed sources, which carry four times the signal current, so the folder time constant cannot fall much without more stage 0 current. Twice the preamplifier current at half the load (the attempt above) left 0.49 LSB at slow for that reason. Doubling every stage 0 current to halve its loads would cost about 2.6 mW at tt by estimate (1.42 mA more), which the 12 mW limit does not leave, so the lever left is a folder that sums its pairs without the bleed capacitance on its output.

Stage 0 tails on the span-over-R current alone
----------------------------------------------

The design review proposed feeding the stage 0 tails from a copy of the dummy ladder current, so that the stage 0 swing is a fixed fraction of full scale. A scratch run with the stage 0 folding tails on an ideal copy of that current, bleeds still on VBP, let the folder common mode drift between the two laws: the stage 1 tail headroom fell to 39.6 mV at tt and stage 1 did not fold at slow (stage_gains, scratch run). The idea also fails without that drift. A fold pair of stages 1 to 3 switches over about 4nUt, so the product margin of stage k is the preamplifier gain over a range proportional to T, whatever law the stage 0 folding tails follow. A constant stage 0 swing holds the stage 0 margin but leaves stages 1 to 3 moving by 1.54 from slow to fast. Degenerating the fold pairs until the resistor sets their range needs several times the 135 mV of 4nUt at tt, so swings of several volts for a gain of 3. The next attempt made the preamplifier gain rise with T instead (below).

Crossing slopes spread by the interpolation rings
-------------------------------------------------

Within one corner the crossing slopes of a gain product spread by 1.16 at stage 1 and 1.39 at stage 2 (stage_gains at tt, commit 865ed05), most of the 1.5 width of the window. The folder nodes of a ring cross about 1.13 times steeper than its interpolated nodes (2.51 to 2.56 against 2.22 to 2.26 at stage 0, tt, probe of a scratch run), because the folder outputs are close to sinusoidal. Halving or doubling the stage 0 ring segments left the stage 1 spread at 1.175 and 1.166, and fold pairs of twice the width left it at 1.16. Folder 0 of each fold stage, which the folder nodes of the previous ring drive, had its tails, bleeds and load conductance scaled to 0.74, and the spreads fell to 1.03 and 1.08 at tt (stage_gains, commit 6b8a894). Without the tail bias below, the same scaling met every gain row at tt but left the products of stages 0 to 2 and 0 to 3 at 0.984 and 0.862 of their minima at fast (stage_gains on a scratch copy of commit c78a8ab), worse than the 0.912 and 0.999 without it, so it was taken out with the tail bias.

Preamplifier tail law too steep at slow
---------------------------------------

The first version of the preamplifier tail bias took 6.5 VBP units less 3 units of the dummy loop mirror into two tail units. The VBP units give 0.68 of their tt current at slow, not the 0.71 of the bias core, so the tails fell to 5.65 uA at slow against 13.05 uA at tt, and the products of stages 0 to 2 and 0 to 3 fell to 0.885 and 0.798 of their minima (stage_gains at slow, scratch run). An ideal T cubed law gave 0.903 and 0.980. The second version took 9.5 VBP units less 3.125 mirror units into four tail units, about 7.4 uA a tail at slow.

Folding pair degeneration as the centring knob
----------------------------------------------

With the stage 2 maximum at 0.996 of its window at slow and every minimum at least 1.12 at fast, the stage 0 folding pair degeneration was raised from 6.8 to 7.3 kohm to pull all gains down. It cut the fast margins by 8 % and the slow ones by 4 %, so the stage 3 product fell to 1.006 of its minimum at fast (stage_gains, scratch run). The span share of the preamplifier tail bias was raised by an eighth unit instead, which acts mostly at slow.

End crossings of stage 0 not set by the preamplifier tails
----------------------------------------------------------

The end preamplifier tails (8.4/2 um) had 0.106 V of Vds against 0.213 V of Vdsat at fast with the input at -0.62 V. With the new tail bias the worst in-range crossing shift at fast was 3.49 mV, and tails three times wider (Vdsat 0.135 V) took it to 2.96 mV (stage0_crossings, commit 6b8a894). Ideal 20 uA tails in their place gave 3.07 mV (scratch run), so the tails no longer set it. The two end crossings move inward by about 2.3 mV beside the common 0.7 mV offset, likely because an end folding pair has a neighbour in its folder on one side only and that neighbour is not fully switched at fast. At slow the shifts grow linearly across the range, from +2.5 to -3.9 mV: 3.50 mV worst before this change (commit 865ed05) and 3.88 mV after, where the lower preamplifier current at slow leaves the two pairs of a preamplifier more unequal. The row stays open.

New devices moved the mismatch draws of stage 0
-----------------------------------------------

With the preamplifier tail bias inserted ahead of the folding pairs, stage0_offset read 3.11 mV at tt against 2.73 mV before (commit 6b8a894). mismatch_stage0 over the same 30 samples kept the ladder and T/H terms to the digit but moved the folding term from 1.60 to 1.87 mV, because the kit draws mismatch in netlist order and every device after the insertion took another draw. A second seed gave 2.33 mV against 2.41 mV for the old netlist. With the bias block moved to the end of the stage0 cell, the same 30 samples gave 2.76 mV (mismatch_stage0 and stage0_offset, commit 180056e).

Preamplifier tail bias broke the trim under mismatch
----------------------------------------------------

The preamplifier tails on 1.7 times a PTAT current less 0.7 times a copy of the dummy ladder current, with folder 0 of the fold stages at 0.74 (commit 180056e, merged as ed265c3), met every gain row at tt, slow and fast with at least 4 % to spare, and sine64 at 1 LSB at every corner. midscale_trim at slow then failed in mismatch sample 3, whose last staircase gave code 41 on nine levels and 40 on the highest, so no 40 to 41 transition could be found (signoff sim of midscale_trim at slow on commit c78a8ab). The same bench passed all five samples with the tail bias and scaling taken out and everything else kept, and failed sample 3 in the same way with only the old comparator put back, so the tail bias was the cause. Run with mismatch (a scratch copy of the configuration with five samples on the gain rows), stage_gains at slow gave the product of stages 0 to 3 between 0.29 and 1.00 of its minimum over five samples, against 1.12 to 1.23 for the old bias. The difference of two currents magnifies the mismatch of the bias core and of the small mirror units, and the preamplifier gain varied by 6.6 % sigma against 2.8 % before, while the design was centred with only 4 % of margin. The tail bias and the folder scaling were taken out, and the gain rows are open again. A bias that follows T squared needs its two terms from large, matched devices and more margin than the 1.5 width of the window leaves after the corners.


Extracted refladder moved the offset draw past the limit
--------------------------------------------------------

With the extracted refladder in the converter's configuration, the .ci/run of commit 2c78e79 gave stage0_offset_sigma at 3.10 mV over its 30 samples, against 2.73 mV on the same stage 0 with the schematic refladder (signoff sim of stage0_offset at tt on commit 2c78e79 less the refladder layout key), and the ladder divider term at 0.33 mV against 0.27 mV. The kit draws mismatch in netlist order, and the extraction lists and groups the ladder's devices differently, so every later device took another draw. Every other row kept its status. The sigma of 30 samples carries about 13 % of sampling error, and the design sits near 2.9 mV against its 2.4 mV target, so the figure can land on either side of 3 mV. The converter keeps the schematic refladder until the offset reaches its design target.

The shift came from the six shorted end-dummy resistors that the reduced extraction kept and the schematic does not have. With them removed, the stage 0 terms of a scratch run equalled the schematic's within 0.01 mV. scripts/reduce_extraction.py now drops shorted resistor and capacitor dummies as it drops shorted transistors, and with 16-unit replica followers (doc/matching.rst) the converter simulates the extracted refladder.


Stage 0 carried the previous sample
-----------------------------------

The residue bench left 0.42 LSB at tt and 0.84 LSB at slow on the schematic, and about 3 LSB on the extracted stage 0, because the stage 0 preamplifier and folder outputs were still settling from the previous sample when the next one was read. Five sizings of the preamplifier and folding pairs and a tail bias were tried before (entries above), and none settled in time within the power limit. A pfet across each preamplifier output pair (2/0.15 um) and each folder pair (4/0.15 um) now shorts them while stage 0 holds, after its comparators have decided, so each sample starts from zero and carries none of the previous one. clockgen makes the gate line EQB from PB and PAB, and TRACK keeps it high. The equalizers close the stage0 cell, so the kit's mismatch draws of the other devices keep their order. With the reset held through the whole PB phase, residue gave 0.048, 0.133 and 0.007 LSB at tt, slow and fast, and sine64 1 LSB at every corner (signoff sim of residue and sine64 at the three corners on commit 392345e).

Equalizer held through the phase slowed the read
------------------------------------------------

With the reset held until the sampling edge, stage 0 settled from zero in the 5 ns hold phase of the T/H alone, and its comparator inputs still moved by 10.7 mV at tt, 9.9 mV at slow and 8.3 mV at fast in the strobe_kick window (limit 10 mV), where they had moved 3.1 to 5.7 mV before. A first pulse, from about 0.7 ns to 2.1 ns after PB rises, let stage 0 track the T/H for the last 2 ns of the phase, which met the kick row but let the T/H's own lag after a full-scale step back in: residue 0.24, 0.43 and 0.09 LSB. The reset now ends about 3.1 ns after PB rises at tt (2.9 to 3.7 ns over the corners, from five long-channel inverters), 0.6 to 1.8 ns before the sampling edge. Residue then gave 0.067, 0.083 and 0.037 LSB and strobe_kick 3.1, 6.0 and 5.3 mV at tt, slow and fast (signoff sim of residue and strobe_kick at the three corners on the netlists of commit f405153).

Extracted stage 0 too slow for its track phase
----------------------------------------------

The equalizers took the residue of the extracted stage 0 at tt from 3.06 to 0.22 LSB, but sine64 still erred by 15 LSB. Saved against the schematic over the same samples, the extracted stage 0 held outputs reached only about 40 % of their schematic values at the read, and the folder differences rose almost linearly through the track phase at about 35 mV/ns against 150 mV/ns. A folding pair that switches moves about 30 uA into a folder output, which carried about 300 fF of wire besides about 120 fF of bleed drains. We ran sine64 at tt on scratch copies of the extraction with the equalizers:

* every TRK and TRKB coupling to a signal net moved to ground: 6 to 9 LSB;
* the six folder nets padded to one total as well: 7 LSB;
* every wire capacitor scaled by 0.5: 1 LSB at tt, but 17 LSB at slow (ss, -40 C, 1.71 V, passives typical), and 8 LSB with the reset pulse that ends before the sampling edge;
* every wire capacitor scaled by 0.3: 1 LSB at tt, and 6 LSB at slow (2 LSB with the pulse).

The layout was then changed twice. Clock lines shielded and P and N routes matched (the clock entries below) left 15 LSB at tt. Metal5 buses for the folder outputs took them from 305-314 fF to 179-281 fF and sine64 at tt to 7 LSB (signoff sim of sine64 at tt on a scratch configuration with the extracted stage 0, commit d3f3ca0). Even a third of the present wire misses at slow, so the folder outputs need either far less capacitance than this floorplan and its bleed units give or more current than the 12 mW limit leaves beside the 16-unit replicas (11.3 mW at tt). The converter keeps the schematic of stage 0.

Follower clock along one side of the ring
-----------------------------------------

A ring tap joined its follower through a jumper at the near end of its ring-channel track, which stretched the follower-channel track up to 576 um beside TRK. R4P then coupled 32.6 fF to TRK and R4N none, and the followers sample the ring on the falling edge of TRK. The jumper now stands at the follower, so the ring-channel track is the one stretched, and the clock tracks run at the top of each channel behind the supplies. Three more clock couplings were found the same way and moved: TRK under the bleed drain straps (F0N 6.0 fF against F2N 0.5 fF), clock jumpers 4 um from the R5P jumper (4.5 fF), and the lowest follower-channel track 0.6 um above the follower gate straps (F0N 3.2 fF from TRKB against 1.3 fF on F0P). Every TRK and TRKB coupling now differs by at most 0.4 fF between the P and N net of a pair (scripts/coupling_table.py on the reduced extraction).

Matched folder tracks in every channel
--------------------------------------

Stretching the six folder tracks to one extent in every channel raised their wire to 400 to 470 fF, and padding F1 to the others kept every folder near 305 fF. The folder followers moved into the folder row, the padding was removed, and the folder outputs now run on metal5 buses over the folder row with short metal2 stubs at their pins.

Preamplifier outputs heavier with column index
----------------------------------------------

The channel tracks were in alphabetical order, so later preamplifier columns had longer risers and their outputs 71 to 81 fF against the first. Nets of one role in different columns now share one lane, which holds every output at 60.5 to 63.6 fF. The first attempt let jumper stretches make two tracks of one lane meet, and the layout script now stops with an error when that happens.

Ring at the end of its row
--------------------------

The ring sat at the right end of the folder row, up to 510 um from the ring followers, which put 49 to 90 fF on the ring taps. Placed over the middle of the follower rows it gives 32 to 52 fF.

Trim units doubled in width
---------------------------

To keep the 1.6 mV trim step with 16-unit replica followers, the trim devices were first made twice as wide (pfet 8/2.4 um, nfet 2/3.04 um). The refladder bench then gave a step of 1.654 mV, and every ladder end moved about 3.6 mV against the T/H. The kit's models are binned at widths of 1, 2, 4 and 8 um, and the 8 um pfet carried 1.67 times the current of the 4 um one, the 2 um nfet 2.22 times that of the 1 um one. Each trim unit is now two devices of the old size, which gives 1.607 mV and the old full-scale match.

Folder common mode pulled down by the follower gates at slow
------------------------------------------------------------

With the metal5 buses, sine64 on the extracted stage 0 erred by 2 LSB at tt but by 17 LSB (8.9 LSB rms) at slow, where the stage 0 bits were right and the stage 1 bits wrong in 43 to 52 of 64 samples. In track mode the same netlist gave the schematic's gains and 105 mV of stage 1 tail headroom at slow (stage_gains on a scratch configuration with the extracted stage 0), so the fault is clocked. A copy of the slow sine64 deck that saved the clock, folder, held and stage 1 nodes (about 100 ns of the record, extracted and schematic side by side) showed it. Each switched follower clamps its gate to VSS while it holds, and when PA rises the 18 gates recharge from the ring at once. The folder common mode then dips from 1.42 to 1.19 V and recovers only to 1.30 V by the end of the track phase, against 1.40 V on the schematic, because it returns through the 15.9 kohm loads into about 450 fF a folder. The held outputs follow it to 0.51 V against 0.64 V, which takes the 105 mV of stage 1 tail headroom, and the stage 1 folders sit near VDD with almost no signal. Ending the equalizer pulse 1.1 ns earlier, or giving the T/H followers 96 units in place of 64, left the slow corner at 17 to 18 LSB (scratch copies of the same deck). By estimate, each follower gate holds about 40 fF and swings about 1.3 V, so the 18 gates draw about 0.9 pC at every PA edge, on average about 16 uA from each folder output at 100 MS/s, as much as the 15 uA that the bleed sources leave in each load. The clocked folder common mode therefore sits lower than in the track-mode benches, which is also where fold_tail_headroom is measured, and on the schematic at slow it already ends the track phase 100 mV under its resting level (1.39 against 1.49 V in the same deck). The next step is to take the follower gate charge off the folder outputs, for example by precharging each follower gate from a buffered level near the folder common mode for a few hundred picoseconds as PA rises, besides cutting the folder capacitance. A common-mode loop on the bleed sources cannot act in time, because their gates hold about 10 pF. A scratch copy of the slow deck tried the precharge with an ideal 1.40 V source and 2/0.15 um pfets on the 18 stage 0 follower gates, pulsed for about three inverter delays as PA rises: sine64 at slow on the extracted stage 0 went from 17 to 6 LSB (1.86 LSB rms), with the stage 1 bits right again and the stage 2 and 3 bits now the ones wrong. The same ideal precharge on the followers of stages 1 and 2 as well made it 18 LSB (7.6 LSB rms), so one level for every stage is not the answer; the stage 1 and 2 rings sit higher than stage 0's, and their precharge was not studied further. The precharge level then needs a buffer of its own. A first product version (a 2/0.15 um pfet in every switched follower of stages 0 to 2, pulses PRA and PRB from clockgen as PA and PB rise, and VPRE one Vgs of a diode-connected 20/0.15 um lvt nfet under VDD with a 90 kohm load and 3.2 pF of MIM) was drawn by the layout script without changes and tried once: VPRE sat at 1.21 V at tt and 1.09 V at slow, well under the folder outputs, and sine64 on the extracted stage 0 gave 5 LSB at tt and 20 LSB at slow (signoff sim on a scratch configuration, a branch that was not merged), worse than without it, at 11.9 mW. It was taken out. A level near the folder common mode (about 1.4 V) cannot come from an nfet follower under a 1.71 V supply, so the next version needs a pfet-loaded or replica-referenced buffer.

Model aperture read from the held T/H output
--------------------------------------------

The first model took its aperture delay from the held T/H output (THP - THN just before stage 0 holds it) after a 0.1 V/ns ramp through the sampling edge. At tt that gave 613 ps (410 ps behind the input once the 203 ps lag of the T/H pole is taken off), while the codes of the transistor sine64 fit best at 179 ps. The agreement bench then read 0.84 LSB rms between model and transistors at tt, with 36 of 64 samples apart (signoff sim of agreement at tt on commit 7a57db2). Forcing the model's aperture to 380 ps on the same parameters gave 0.48 LSB, so the aperture was the largest term. Fitting the held T/H output of a clocked 20.3 MHz sine instead gave 679 ps and 1.12 LSB, and the held value alone was not what the chain decides. The stage 0 folders are still settling from their equalizer when they are held, so the later stages see a value between the track-phase input and the held one. The model now fits its aperture delay and a hold gain to the level that stage 2's comparator inputs stand for at their decisions, on eight samples of a full-scale 20.3 MHz sine at the end of the clocked run. On the same run at tt this gave 387 ps with a hold gain of 0.991, and 0.43 LSB rms against the transistor codes (scratch runs of the block simulations on the header and netlist of that agreement run). The decisions of stage 1 gave 411 ps and 0.42 LSB. Those of stage 3 gave 608 ps and 0.84 LSB, the same as the held T/H output.

Long PWL sources dropped by alter
---------------------------------

The first sine in the model's clocked run was written into the stair source by alter, as 927 PWL points. ngspice dropped the line without a message, the source kept its last level, and the aperture fit found no delay that explained the held samples. A short test deck showed that an alter of 40 PWL points is taken and one of 60 points is not. The sine now has a source of its own, switched in by a two-point PWL select.

Decoder carry chain at the slow corner
--------------------------------------

The first SystemVerilog decoder computed each stage's interval from the one before, in signed arithmetic, which is a carry chain through all four stages. Through the stock flow it missed setup by 6 ns at the slow standard-cell corner (ss, 1.60 V, -40 C) with the 5 % derate. The parity of each chosen interval equals the parity of that stage's residue term, so each stage's choice needs only its own residue and the parity from the stage before, and the code unrolls to one sum. That version closes with 0.48 ns of setup slack at slow. The platform's full-adder cells are kept out of synthesis (ADDER_MAP_FILE is empty), because with them an earlier version missed by 3.8 ns at slow.

Decoder in the transistor benches
---------------------------------

d_cosim with Icarus in sine64, sine150 and overrange costs time. The input bridges turn every latch edge into an event that the transient must step to, so overrange at tt took 4.07 minutes against 2.70 without the decoder (6441 against 4240 time points), and sine64 about 1.5 to 1.8 times as long. Bridge delays of 100 ps, and dropping the output bridges, saved under 10 %. The decoder stays in these benches, because it acts during the conversion, and its cost is counted in the CI time.

Bias start-up held back by its kick device
------------------------------------------

Once the startup bench placed the bias with the whole core on VBN and VBP (two copies of docfin_core, one on a 10 us supply ramp from 0 V and one at its operating point), the slow corner read VBP 97.5 % and VBN 15.9 % off 1 us after the ramp, with the supply current 39 % short (signoff sim of startup at slow). The earlier bench loaded the lines with gate-only devices and read VBN alone, so it never showed this. A scratch copy of the slow deck that saved the core nodes showed the cause. The kick nfet sat between pcore and ncore, and while the start-up held its gate high it clamped the two together. The core then sat near pcore = ncore = 0.55 V with well under a microamp from 1.2 V of supply up to 1.66 V, because ncore needs about 0.62 V before the unit copy overpowers the pull-up, and at ncore = pcore the pfet diode gets too little Vsg below that supply. The core ran only about 0.3 us before the end of the ramp. VBP had risen with VDD through the gates of every pfet on the line (about 27 pF) and came down at the 20 uA of its feed, 0.75 V/us, while the blocks it fed pulled VBN with them. The kick nfet now pulls pcore to VSS, so the core runs from about 1.2 V at slow (7 us into the ramp), VBP reaches its operating point by 9 us and then follows VDD, and both lines read within 0.012 % at slow. The operating point is unchanged, because the kick gate sits at 2 to 4 mV once the core runs. After a 1 us ramp VBP still lags (100 % off 1 us after it at slow, scratch run), so the fix holds for the 10 us ramp of the start-up row.

The same bench first gave a supply current 9.5 % apart at tt with both bias lines exact. The DC operating point of the copy at its operating point had left the fifteen comparator SR latches at their metastable point (0.86 V on both outputs), where they draw crowbar current. The bench now holds those latches with C low for the operating point, and the two copies then agree within 0.005 %.

Decoder program lost in a clone path with capitals
--------------------------------------------------

The agreement bench writes its own copy of the sine64 deck, with the project's root in place of ``$ROOT`` in d_cosim's sim_args. ngspice lowercases string parameters, so in a clone under /tmp/civgvY Icarus was asked for /tmp/civgvy/.../docfin_digital.vvp, found nothing, and every transistor code read 0, which gave model_agreement 49.2 LSB (clean-clone CI of commit c3a2c27). The clones of earlier CI runs had lowercase paths. The bench now links the root into its run folder as ``project`` and names the program by that lowercase relative path, as signoff does for its own decks.

Interpolated crossings pulled toward the folder crossings
---------------------------------------------------------

inl_model missed its 1 LSB in fast mismatch sample 3 (1.038 LSB; signoff sim of model at fast, 5 samples, on commit 96a1d06, which gave the figure of the CI runs). Every code transition is a crossing of the middle stage 3 comparator, so the INL is the error of those crossings alone. Without mismatch the model's INL was 0.443, 0.348 and 0.244 LSB at fast, tt and slow, in a pattern that repeats every 9 LSB. The crossings in the model's parameters (one run a corner without mismatch) showed why: each stage 1 comparator fed by interpolated taps of the stage 0 ring crossed 0.155, 0.146 and 0.116 LSB (fast, tt, slow) nearer the folder crossing beside it than its place, 5 % of its 3 LSB spacing, and each stage 2 comparator on interpolated taps of a fold-stage ring 0.06 to 0.067 LSB, 6 % of its spacing. The folder outputs are near sinusoidal, and a tap a third of the way between two sinusoids 60 degrees apart crosses at 19.1 degrees, not 20. Mismatch came on top without one source leading: with the mismatch of a group nulled on a scratch copy (mult=1000000 on its devices, which scales only their own draws and leaves every other draw in place), fast sample 3 read 0.87 LSB without the switched followers', 0.91 without the fold-stage pairs', 0.85 without all of stage 0's and 0.96 without the rest of the fold stages'.

The ring segments beside a folder node are now longer than the middle one, so that the taps sit at 0.355 and 0.645 of the span between two folders, with the same total: 3.62, 2.95 and 3.62 kohm at tt in stage 0 against three of 3.40 kohm, and 5.34, 4.32 and 5.34 kohm in the fold stages against three of 5.00 kohm. A first version on stage 0 alone with taps at 0.349 took out about 60 % of the pull and gave 0.71 to 0.90 LSB at fast; the taps at 0.355 on stage 0 alone gave 0.69 to 0.86 LSB. With both rings, and without mismatch, the pulls fell to 0.004 (stage 1) and 0.011 LSB (stage 2) at fast and the INL to 0.267, 0.121 and 0.156 LSB at fast, tt and slow. With mismatch (5 samples a corner) the model read 0.69 to 0.82 LSB at fast against 0.68 to 1.04, 0.56 to 0.84 at tt against 0.64 to 0.78, and 0.51 to 0.97 at slow against 0.64 to 0.83 (signoff sim of model on scratch copies with these netlists, beside the old netlists on the same host). The mean over the 15 samples fell from 0.76 to 0.70 LSB, but sample 2 rose at tt (0.68 to 0.84) and at slow (0.74 to 0.97), where a broad bow of that sample's draw, present before, now adds to a ring term at transition 64; slow is over-corrected by about 0.06 LSB in that sample. The same change narrowed the spread of crossing slopes within each gain product (section "Crossing slopes spread by the interpolation rings"): stage_gains gave the product of stages 0 to 3 at 1.005 of its minimum at fast (0.998 before) and that of stages 0 to 2 at 0.955 (0.90), and the maxima at slow at 1.007, 1.124 and 1.218 (1.01, 1.16, 1.27). sine64 kept 1 LSB at tt, slow and fast, residue read 0.109, 0.140 and 0.041 LSB at tt, slow and fast (0.07, 0.15, 0.05), midscale_trim at slow 0 LSB in its five samples, the over-range codes held at slow and fast, and the stage 0 crossing shift did not move (1.74, 3.39 and 4.55 mV).

The layout script drew a ring as one kit string of equal segments, so LVS failed on the new lengths. The stage 0 ring is now drawn as separate res_high_po units of their own lengths between two dummies (lay::resunits takes a length a unit), DRC clean and LVS matched, 744 by 343 um against 736 by 343 um. The largest TRKB coupling difference of a pair rose from 0.393 to 0.488 fF (F2P against F2N), within the 0.5 fF of clock_coupling_symmetry. In the reduced extraction the ring taps carry 36.8 to 56.2 fF against 31.5 to 52.1 fF before, and the folder outputs 184 to 284 fF against 179 to 281 fF (scripts/coupling_table.py).

Planted ring fault voided by its own INL record
-----------------------------------------------

With the unequal ring segments the planted stage 0 ring fault moved to the middle segment between R4P and R5P (51.4 um for 5.14 um). The .ci/run of commit 21b4a00 then failed on that fault: the model gave 27.1 to 27.9 dB of SNDR at slow in four samples, but in sample 2 its code-density ramp (+-0.52 V) did not reach code 80 or code 0, the bench stopped with an error, and signoff took the row as unmeasured rather than failed. The SNDR of that run stands on its own sine record. The model bench now leaves out only the density figures (INL, absolute INL, DNL, missing codes) when the ramp misses an end code, says so in its log, and prints every other figure, so the INL row of such a run has no value and counts as an error, never as a pass, while the SNDR row is judged. On a scratch copy with the fault applied, signoff sim of model at slow gave 27.1 to 27.9 dB in all five samples, sample 2 27.23 dB, with inl_model not measured in sample 2.
