Crossed corners
===============

The locked corners tt, slow and fast put process, supply, temperature and the passives at their matching ends. The crossed corners below cross them, and the shortest bench of each block was run once at each, outside CI, with ``make crossed`` (``corners/crossed.toml``). The figures come from that run on the netlists of commit 1410688, with the stage 0 equalizers, the 16-unit replica followers and the extracted refladder (corners/crossed.toml takes the refladder extraction as signoff/docfin.toml does), and stage 0 on the schematic. The run before, on commit 4aabc43, took 63 CPU-minutes and gave residues of 0.12 to 0.76 LSB, ladder loop margins 7 to 9 degrees higher on the schematic refladder, crossing shifts within 1.1 mV and gain products within 0.02 of these. A first run on commit d58ac30, before the comparator change, had the kick at 17.7 mV at fast and cold.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_high_supply
     - ss
     - 1.89 V
     - -40 C
     - high
   * - slow_typical_passives
     - ss
     - 1.71 V
     - -40 C
     - typical
   * - slow_low_passives
     - ss
     - 1.71 V
     - -40 C
     - low
   * - fast_low_supply
     - ff
     - 1.71 V
     - 85 C
     - low
   * - fast_cold
     - ff
     - 1.89 V
     - -40 C
     - low
   * - fast_high_passives
     - ff
     - 1.89 V
     - 85 C
     - high
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical

Each block's bench, and the limit of the row it feeds at the locked corners:

* bias: startup, bias error after a supply ramp, at most 5 %;
* refladder: ladder_loop, phase margin of the worse loop, at least 45 degrees;
* th and stage0: stage0_crossings, largest in-range crossing shift, at most 2.5 mV;
* foldstage, foldlast and swfollower: stage_gains, gain products over the window minima (at least 1) and maxima (at most 1) and the least fold tail headroom (at least 50 mV);
* clockgen and strongarm: strobe_kick, comparator input move until the latches decide, at most 10 mV;
* the clocked chain: residue, residue of the previous sample, at most 0.25 LSB.

.. list-table:: Results
   :header-rows: 1

   * - Corner
     - Start-up
     - Margin
     - Crossing shift
     - Over minima, stages 0 to 3
     - Over maxima, stages 0 to 2
     - Tail headroom
     - Kick
     - Residue
   * - slow_high_supply
     - 0.0002 %
     - 71.2 deg
     - 1.8 mV
     - 1.47, 1.54, 1.41, 1.61
     - 1.00, **1.18**, **1.34**
     - 251 mV
     - 2.7 mV
     - 0.18 LSB
   * - slow_typical_passives
     - 0.008 %
     - 73.4 deg
     - **4.1 mV**
     - 1.47, 1.51, 1.34, 1.49
     - 1.00, **1.16**, **1.27**
     - 82 mV
     - 5.2 mV
     - 0.04 LSB
   * - slow_low_passives
     - 0.002 %
     - 74.7 deg
     - **5.3 mV**
     - 1.46, 1.50, 1.34, 1.51
     - 0.99, **1.16**, **1.27**
     - **48 mV**
     - 4.5 mV
     - 0.04 LSB
   * - fast_low_supply
     - 0 %
     - 76.4 deg
     - **5.9 mV**
     - 1.05, 1.09, **0.78**, **0.76**
     - 0.73, 0.87, 0.72
     - 143 mV
     - 2.6 mV
     - 0.05 LSB
   * - fast_cold
     - 0 %
     - 73.8 deg
     - 2.0 mV
     - 1.42, 1.43, 1.32, 1.57
     - 0.97, **1.10**, **1.24**
     - 348 mV
     - 5.0 mV
     - 0.03 LSB
   * - fast_high_passives
     - 0 %
     - 75.3 deg
     - **2.9 mV**
     - 1.14, 1.18, **0.92**, **0.97**
     - 0.78, 0.92, 0.83
     - 393 mV
     - 5.0 mV
     - **0.29 LSB**
   * - sf
     - 0 %
     - 74.0 deg
     - 1.8 mV
     - 1.34, 1.35, 1.19, 1.42
     - 0.91, **1.04**, **1.11**
     - 272 mV
     - 2.9 mV
     - 0.10 LSB
   * - fs
     - 0 %
     - 74.0 deg
     - 2.3 mV
     - 1.32, 1.38, 1.20, 1.38
     - 0.89, **1.07**, **1.13**
     - 140 mV
     - 3.8 mV
     - 0.10 LSB

Figures in bold miss their limit. Start-up and the ladder loops hold everywhere, and stage 0 keeps all eleven crossings. The stage 0 equalizers took the residue from 0.12 to 0.76 LSB in the run before (commit 4aabc43) to 0.03 to 0.29 LSB. The rows that miss here are the rows that miss at the locked corners, and each is on the pending list. Where a corner is worse than the locked ones:

* at fast with low supply, the gain products of stages 0 to 2 and 0 to 3 fall to 0.78 and 0.76 of their window minima (0.91 and 1.00 at the locked fast corner), and the stage 0 crossings shift by up to 5.9 mV;
* at slow with low passives, the least fold tail headroom is 48 mV (108 mV at the locked slow corner, whose passives are high);
* at fast with high passives, the residue reaches 0.29 LSB (0.04 LSB at the locked fast corner) and the stage 0 crossings shift by 2.9 mV. The equalizer pulse ends on inverter delays, which are shortest there while the high resistors slow the T/H and stage 0, so part of the T/H's lag after a full-scale step is likely left at the end of the reset.

The causes at these corners were not simulated apart, and none of these misses is mended yet. The sine64 row was not run at the crossed corners.

Gain window with the preamplifier tail bias
-------------------------------------------

The stage_gains bench alone was rerun at the crossed corners on commit 6b8a894, whose preamplifier tails follow about T squared over R and whose fold stages have folder 0 scaled to 0.74. The other benches were not rerun there. That tail bias and scaling broke the trim in a mismatch sample at slow and were taken out again (Design failures, "Preamplifier tail bias broke the trim under mismatch"), so the table records an attempt, not the present design.

.. list-table:: stage_gains at the crossed corners, commit 6b8a894
   :header-rows: 1

   * - Corner
     - Over the minima, stages 0 to 3
     - Over the maxima, stages 0 to 2
     - Fold tail headroom
   * - slow_high_supply
     - 1.36, 1.43, 1.47, 1.54
     - 0.92, 0.97, **1.05**
     - 250 mV
   * - slow_typical_passives
     - 1.35, 1.39, 1.38, 1.36
     - 0.91, 0.95, 0.99
     - 81 mV
   * - slow_low_passives
     - 1.35, 1.41, 1.41, 1.42
     - 0.92, 0.97, **1.02**
     - **47 mV**
   * - fast_low_supply
     - 1.13, 1.15, **1.00**, **0.88**
     - 0.78, 0.82, 0.76
     - 150 mV
   * - fast_cold
     - 1.35, 1.37, 1.41, 1.54
     - 0.92, 0.96, **1.05**
     - 349 mV
   * - fast_high_passives
     - 1.17, 1.19, 1.09, **0.95**
     - 0.80, 0.83, 0.81
     - 400 mV
   * - sf
     - 1.31, 1.33, 1.32, 1.39
     - 0.89, 0.92, 0.96
     - 278 mV
   * - fs
     - 1.26, 1.34, 1.32, 1.34
     - 0.86, 0.91, 0.94
     - 140 mV

The stage 2 minimum at fast_low_supply reads 0.9961. The tail bias follows temperature only, so the corners that cross temperature with process or supply take the rest: cold with a high supply or a fast process raises the stage 2 product by about 5 % over its maximum, and hot with a low supply or high resistors leaves the stage 3 product up to 12 % short. At the locked corners every gain row keeps at least 4 % of margin.
