# docfin

docfin is an 81-level, 100 MS/s folding and interpolating ADC macro on SKY130 for an ultrasound receive channel. It converts a 1 V p-p differential input (LSB 12.35 mV) from one 1.8 V supply. A track-and-hold drives stage 0, where eleven source-degenerated preamplifiers compare the held input with replica-driven res_high_po ladders and fold by three. Three more folding stages, each sampled through switched nfet_01v8_lvt followers on alternate half clocks, interpolate by three in resistor rings. Fifteen StrongARM comparators read the folders of every stage, and an error-tolerant decoder turns their bits into codes 0 to 80 with an over-range flag. Every tail current comes from a constant-gm reference on res_high_po, so the stage gains follow resistor ratios over corners.

```
 INP/INN -> T/H ---> stage 0 ------> stage 1 ----> stage 2 ----> stage 3
            |        11 preamps      3 folders     3 folders     3 folders
 VREFP/N    |        3 folders       ring x3       ring x3       (no ring)
 -> ladders, trim    ring x3         18 followers  18 followers  |
            |        18 followers    |             |             |
       lo m0 hi      t0 m0 b0        t1 m1 b1      t2 m2 b2      t3 m3 b3    15 StrongARM comparators
                                                     -> digit alignment and decoder -> code 0..80, OVR
```

Release 0.1 held the whole core as first-cut transistor circuits at the typical corner. Release 0.2, in progress, takes it over the slow and fast corners and the mismatch runs and draws stage 0 and its ladders. The decoder is still a Python reference (`python/docfin/decode.py`); the SystemVerilog decoder, the model and the datasheet come in release 0.3 (see `signoff/pending`).

## Results

The figures come from the `.ci/run` of commit 393b94b on a clean clone (green, 15.0 minutes on 8 cores). The converter simulates the extracted refladder and the schematics of the other blocks, stage 0 included. The corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -40 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, resistors and capacitors low). Rows marked open are on the pending list in `signoff/pending` with their reasons.

| Row | tt | slow | fast | Limit | Status |
|---|---|---|---|---|---|
| sine64 largest code error | 1 LSB | 1 LSB | 1 LSB | 1 LSB at tt, 2 LSB at every corner | met |
| sine64 rms error, SNDR | 0.47 LSB, 36.7 dB | 0.50 LSB, 36.2 dB | 0.47 LSB, 36.8 dB | | |
| Power while converting sine64 | 11.3 mW | 7.6 mW | 16.4 mW | 12 mW at tt | met |
| Bias start-up error | 0 % | 0.01 % | 0 % | 5 % | met |
| Ladder loop phase margin, worse loop, extracted refladder | 74.0 deg | 72.3 deg | 76.4 deg | 45 deg | met |
| Stage 0 offset sigma, 30 samples | 2.20 mV (extracted refladder), 2.43 mV (extracted stage0) | | | 3 mV | met |
| Ladder divider offset sigma, 30 samples | 0.29 mV | | | 0.8 mV (project) | met |
| Midscale error after trim, 5 samples a corner | 0.1 LSB | 0 LSB | 0.1 LSB | 0.5 LSB | met |
| Midscale error before trim, 5 samples a corner | -0.10 to 0.18 LSB | -0.18 to 0.10 LSB | -0.02 to 0.26 LSB | reported | |
| Code at 150 MS/s (stretch) | 1 LSB (SNDR 35.5 dB) | | | 1 LSB | met |
| Over-range at +120 % and -120 % | 80 and 0, flag raised | same | same | 80 and 0 | met |
| Fold-stage tail headroom over Vdsat | 208 mV | 108 mV | 296 mV | 50 mV (project) | met |
| Comparator inputs until the latches decide | 3.1 mV | 5.8 mV | 5.3 mV | 10 mV (project) | met |
| Residue of the previous sample | 0.10 LSB | 0.15 LSB | 0.05 LSB | 0.25 LSB (project) | met |
| Stage 0 in-range crossing shift | 1.7 mV | 3.4 mV | 4.5 mV | 2.5 mV (project) | open; the same on the extracted stage0 |
| Gain products over window minima, stages 0 to 3 | 1.33, 1.36, 1.20, 1.41 | 1.49, 1.52, 1.35, 1.47 | 1.03, 1.10, 0.90, 0.998 | at least 1 (project) | open at fast |
| Gain products over window maxima, stages 0 to 2 | 0.90, 1.05, 1.12 | 1.01, 1.16, 1.27 | 0.71, 0.88, 0.84 | at most 1 (project) | open at tt and slow |
| Model, agreement, decoder and flow rows | not built yet | | | | open |

Since the last release, a pfet across every stage 0 preamplifier and folder output pair resets them for about 2.4 ns after the stage 0 comparators have decided, so each sample starts from zero, and stage 0 then tracks the T/H for the rest of the phase. That closed the residue row (0.40, 0.82 and 0.13 LSB before). The replica followers of the ladders have 16 units instead of 8, which brought the stage 0 offset to its 2.4 mV design target for 0.7 mW. The midscale error after trim is read on a clocked staircase 0.1 LSB apart, so it resolves 0.05 LSB either way. The sine64 record at tt has an SFDR of 44.5 dB and a fitted aperture delay of 179 ps, and two of its samples at the sine peaks (four at fast) raise the over-range flag with the right code. The matching budget behind the offset figure is in `doc/matching.rst`, the crossed corners (slow and fast against supply and passives, sf and fs, run outside CI) in `doc/corners.rst`, and every design failure with its cause and fix in `doc/failures.rst`.

![sine64 at tt](doc/plots/sine64_tt.png)

![stage 0 crossings](doc/plots/stage0_crossings_tt.png)

The plots are written by `scripts/plot_results.py` from the records of the `.ci/run` of commit 393b94b, which their titles name.

### Drawn cells

The reference ladders (refladder) and stage 0 are drawn by Magic Tcl scripts in `layout/` on the kit's device generators. Each ladder is one continuous string with end dummies, and the replica followers are arrays of the T/H follower unit. Stage 0 has its preamplifier input quads and folding pairs in common-centroid patterns with end dummies, each preamplifier with its loads, degeneration, tails, equalizer and folding pair in one column, the ring as one string, and each switched follower in its own deep n-well. Every row has a routing channel of metal2 tracks, joined between channels by metal4 jumpers. The clock lines run at the top of each channel behind the supplies, so that TRK and TRKB couple alike into both nets of every signal pair, and the folder outputs run on metal5 buses over the folder row.

The benches simulate Magic's capacitance extraction as reduced by `scripts/reduce_extraction.py` (`make extract`). It merges the fingers of each device into one instance with m and mult equal to their count, so that the kit draws the mismatch of the whole device, drops shorted dummies, and takes each coupling capacitor under 1 fF between two signal nets to ground at both ends (315 of 10,340 fF for stage 0). signoff checks that the reduced netlist matches the schematic.

The converter's configuration simulates the extracted refladder, but still the schematic of stage 0. The extracted stage 0 converts at tt within 2 LSB (0.79 LSB rms) but not at slow (17 LSB), because its folder outputs carry 179 to 281 fF of wire beside their bleed drains and cannot follow a full-scale step in one phase at slow (`signoff sim` of sine64 at tt and slow on the netlists of commit 1410688 with the stage 0 extraction in place; `doc/failures.rst`, "Extracted stage 0 too slow for its track phase"). This is on the pending list, and `signoff/stage0.toml` holds the offset row of the specification and the crossing shift on the extracted stage 0 meanwhile, with a project row on the clock coupling of its signal pairs.

| Cell | Area | Checks | Rows on the extracted cell |
|---|---|---|---|
| refladder | 80,036 um2 (309 by 259 um) | DRC clean, LVS matched, planted layout fault caught | ladder loop phase margin 74.0, 72.3 and 76.4 deg at tt, slow and fast (SIGNOFF PASS) |
| stage0 | 252,289 um2 (736 by 343 um) | DRC clean, LVS matched | offset sigma 2.43 mV over 30 samples at tt (met); TRK and TRKB coupling difference within a signal pair 0.39 fF (met, project limit 0.5 fF); crossing shift 1.7, 3.4 and 4.5 mV (open) |

The figures come from the same `.ci/run` of commit 393b94b.

![refladder layout](doc/plots/refladder_layout.png)

![stage0 layout](doc/plots/stage0_layout.png)

### Bench times

Minutes of each bench in that run, from the file times of its run folders (`scripts/bench_times.py`). Each run is one job on one core, but the three configurations run at once and their pools overlap, so these are minutes of wall time that include waiting for a core, not CPU minutes. The whole `.ci/run` took 15.0 minutes on 8 cores. Its longest check was the spec check of the converter configuration (796 s). A second clean-clone run, of commit 9b7397b, whose netlists, benches and configurations are those of 393b94b, gave the same figures to the last digit but took 33.3 minutes: every bench took about twice as long (207.6 bench-minutes in all against 94.6, sine64 at most 14.9 against 8.0 minutes), so the machine ran at about half the speed. The 30-minute aim therefore holds only at the speed of the first run (signoff/pending, ci_time).

| Configuration | Bench | Runs | Minutes in all | Longest run |
|---|---|---|---|---|
| docfin | midscale_trim | 15 | 32.7 | 4.0 |
| docfin | sine64 | 3 | 22.5 | 8.0 |
| docfin | stage0_offset | 30 | 19.5 | 0.8 |
| docfin | residue | 3 | 6.2 | 2.2 |
| docfin | sine150 | 1 | 4.8 | 4.8 |
| docfin | overrange | 3 | 3.5 | 1.2 |
| docfin | strobe_kick | 3 | 2.8 | 1.0 |
| docfin | stage_gains | 3 | 1.3 | 0.5 |
| docfin | stage0_crossings | 3 | 0.7 | 0.3 |
| docfin | ladder_loop | 3 | 0.4 | 0.2 |
| docfin | mismatch_ladder | 30 | 0.2 | 0.0 |
| docfin | startup | 3 | 0.0 | 0.0 |
| stage0 | stage0_offset | 30 | 24.3 | 1.5 |
| stage0 | stage0_crossings | 3 | 1.7 | 0.8 |
| stage0 | clock_coupling | 3 | 0.0 | 0.0 |
| refladder | ladder_loop | 3 | 0.5 | 0.2 |

## Set-up

The machine needs ngspice 45 with libngspice, Magic, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`. Both commands install the Python packages of `requirements.txt` first.

```
make sim      # sine64 at tt: codes in build/signoff/docfin.sim.sine64/spec/sine64/tt/codes.txt
make layout   # Magic batch runs of layout/*.tcl into build/layout
make extract  # Magic's extraction of both cells, reduced into build/reduced for the benches
make test     # pytest, the layout and its extraction, then signoff run on every configuration in signoff/ at once
make crossed  # outside CI: each block's shortest bench at the crossed corners of corners/crossed.toml
```

`make BENCH` runs one bench at tt (`make stage0_offset`, `make midscale_trim`, ...), and `CORNER=slow make BENCH` at another corner. The layout plots are drawn by `$PYTHON_EXE scripts/plot_layout.py`, with the GDS and the PNG as its arguments.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | analog in | 1 V p-p differential full scale, common mode 0.30 V |
| VREFP, VREFN | analog in | 0.55 V and 0.05 V, gate loads only; full scale is 2 (VREFP - VREFN) |
| CLK | digital in | 100 MS/s, 50 % duty, samples on the rising edge |
| TRACK | digital in | test input, high holds every switch in track and the strobes low (DC sweeps, trim search) |
| TRIM[4:0] | digital in | ladder shift, 16 = mid, 1.6 mV a code at tt |
| C[14:0] | digital out | latched comparator bits: lo, m0, hi, then t, m, b of stages 0 to 3 |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; docfin_core.spice joins them |
| benches/ | ngspice decks; `*_design.sp` are the block design benches, the rest are signoff benches |
| python/docfin/ | decoder, measurement scripts, the trim search |
| tests/ | pytest cases; tests/cases holds hand-written inputs, tests/faults the planted faults |
| scripts/ | generators of the files that say they are generated, the plot scripts |
| layout/ | Magic Tcl layout scripts, one a cell, and lib.tcl, their shared procedures |
| corners/ | the crossed-corner configuration, run by hand outside CI |
| signoff/ | the signoff configurations, the locked limits and the pending list |
| doc/ | design review, design failures, matching budget, crossed corners |
