# docfin

docfin is an 81-level, 100 MS/s folding and interpolating ADC macro on SKY130 for an ultrasound receive channel. It converts a 1 V p-p differential input (LSB 12.35 mV) from one 1.8 V supply into a code from 0 to 80 with an over-range flag. A track-and-hold drives stage 0, where eleven source-degenerated preamplifiers compare the held input with replica-driven res_high_po ladders and fold by three. Three more folding stages, each sampled through switched nfet_01v8_lvt followers on alternate half clocks, interpolate by three in resistor rings. Fifteen StrongARM comparators read the folders of every stage, and a SystemVerilog digit alignment and error-tolerant decoder turn their bits into the code. Every tail current comes from a constant-gm reference on res_high_po, and a 5-bit trim sets the midscale transition in production.

```
 INP/INN -> T/H ---> stage 0 ------> stage 1 ----> stage 2 ----> stage 3
            |        11 preamps      3 folders     3 folders     3 folders
 VREFP/N    |        3 folders       ring x3       ring x3       (no ring)
 -> ladders, trim    ring x3         18 followers  18 followers  |
            |        18 followers    |             |             |
       lo m0 hi      t0 m0 b0        t1 m1 b1      t2 m2 b2      t3 m3 b3    15 StrongARM comparators
                                              -> docfin_digital: alignment, decoder -> DOUT[6:0], OVR
```

The datasheet (`doc/datasheet.rst`) gives the ports, timing, the model and the main curves.

## Results

The figures come from the `.ci/run` of commit 4a9b530 on a clean clone. The transistor rows simulate the schematics with the extracted refladder (stage 0 on its schematic, see below), and the model rows simulate the real-number model with parameters from block simulations of the same netlists at the same corner and mismatch sample. The corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -40 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, resistors and capacitors low). Rows marked open stand in `signoff/pending` with their reasons.

| Row | Source | tt | slow | fast | Limit | Status |
|---|---|---|---|---|---|---|
| sine64 largest code error | transistors, decoded by the SystemVerilog decoder | 1 LSB | 1 LSB | 1 LSB | 1 LSB at tt, 2 LSB at every corner | met |
| sine64 rms error, SNDR | transistors | 0.25 LSB, 39.3 dB | 0.41 LSB, 37.9 dB | 0.40 LSB, 37.9 dB | | |
| Power while converting sine64 | transistors | 11.3 mW | 7.6 mW | 16.4 mW | 12 mW at tt | met |
| Bias start-up error 1 us after a 10 us supply ramp, worse of VBN and VBP, whole core on both lines | transistors | 0.0008 % | 0.012 % | 0.0002 % | 5 % | met |
| Ladder loop phase margin, worse loop | extracted refladder | 74.0 deg | 72.3 deg | 76.4 deg | 45 deg | met |
| Stage 0 offset sigma, 30 samples | transistors | 2.19 mV | | | 3 mV | met |
| Midscale error after trim, 5 samples a corner | transistors | at most 0.1 LSB | 0 LSB | at most 0.1 LSB | 0.5 LSB | met |
| Midscale error before trim, 5 samples a corner | transistors | -0.10 to 0.26 LSB | -0.67 to 0.30 LSB | -0.10 to 0.42 LSB | reported | |
| SNDR at 45.4 MHz, 4096 samples, 5 samples | model | | 37.5 to 38.3 dB | | 32 dB at slow | met |
| INL by code density after trim, 5 samples a corner | model | 0.56 to 0.84 LSB | 0.51 to 0.97 LSB | 0.69 to 0.82 LSB | 1 LSB | met in the 15 samples, no yield shown |
| SFDR at 45.4 MHz (stretch), 5 samples a corner | model | 47.8 to 50.3 dB | 47.4 to 49.5 dB | 44.0 to 48.9 dB | 42 dB | met |
| Model against transistors on sine64 | model and transistors | 0.35 LSB rms | | | 0.5 LSB | met |
| Code at 150 MS/s (stretch) | transistors | 1 LSB (SNDR 35.8 dB) | | | 1 LSB | met |
| Decoder against the reference, every 15-bit word and 12,288 model words | SystemVerilog in Icarus | 0 failures of 45,056 | | | 0, at least 8,192 checked | met |
| Decoder outputs unknown after reset | Icarus | 0 | | | 0 | met |
| Decoder through the stock flow, sky130hd, 100 MHz, 5 % derate | routed netlist | 0 route violations; slack setup 0.479 ns, hold 0.197 ns at slow; setup 2.791 ns, hold 0.098 ns at fast | | | no violation, no negative slack | met |
| Over-range at +120 % and -120 % | transistors | 80 and 0, flag raised | same | same | 80 and 0 | met |
| Residue of the previous sample | transistors | 0.11 LSB | 0.14 LSB | 0.04 LSB | 0.25 LSB (project) | met |
| Fold-stage tail headroom over Vdsat, track mode | transistors | 208 mV | 108 mV | 296 mV | 50 mV (project) | met |
| Comparator inputs until the latches decide | transistors | 3.1 mV | 5.9 mV | 6.4 mV | 10 mV (project) | met |
| Stage 0 in-range crossing shift | transistors | 1.7 mV | 3.4 mV | 4.5 mV | 2.5 mV (project) | open |
| Gain products over window minima, stages 0 to 3 | transistors | 1.33, 1.35, 1.29, 1.55 | 1.49, 1.52, 1.40, 1.58 | 1.03, 1.10, 0.955, 1.005 | at least 1 (project) | open at fast, stages 0 to 2 |
| Gain products over window maxima, stages 0 to 2 | transistors | 0.90, 1.02, 1.08 | 1.01, 1.12, 1.22 | 0.71, 0.85, 0.83 | at most 1 (project) | open at tt and slow |

The error before trim is the clocked midscale transition at trim code 16, found by the production trim procedure, so it differs from the track-mode ramp that release 0.2 reported. The planted faults (a crossed fold input in the fold stages, a ring segment ten times too long in stage 0, two digits swapped in the alignment, and a ladder strap reaching a neighbour in the refladder layout) are each caught by the row they aim at.

The INL row is met in its 15 model samples (at most 0.97 LSB, slow sample 2), since the ring segments beside the folder nodes were made longer than the middle ones, which took the model's INL without mismatch from 0.44, 0.35 and 0.24 LSB to 0.27, 0.12 and 0.16 LSB at fast, tt and slow (signoff sim of model without mismatch, outside CI; `doc/failures.rst`, "Interpolated crossings pulled toward the folder crossings"). Five samples a corner give no yield, though, and before that change the track-mode transfer of the converter's netlists with mismatch exceeded 1 LSB in 11 of 30 samples at tt (the datasheet, Results); `signoff/pending` keeps this as inl_yield. The converter still simulates the schematic of stage 0, because the drawn stage 0 does not yet convert: with its extraction, sine64 misses its row at tt and slow (2 and 17 LSB) and at fast as well (`doc/failures.rst`, "Folder common mode pulled down by the follower gates at slow"). Stage 0 drawn alone meets its offset row on its extraction (2.52 mV over 30 samples), with DRC clean and LVS matched. The CI run took 35.7 minutes against the 30 minutes that it aims at (`signoff/pending`, ci_time).

![sine64 at tt](doc/plots/sine64_tt.png)

## Set-up

The machine needs ngspice 45 with libngspice and its d_cosim shim for Icarus, Magic, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`. Both commands install the Python packages of `requirements.txt` first.

```
make sim      # sine64 at tt: codes in build/signoff/docfin.sim.sine64/spec/sine64/tt/codes.txt
make layout   # Magic batch runs of layout/*.tcl into build/layout
make extract  # Magic's extraction of both cells, reduced into build/reduced for the benches
make rtl      # docfin_digital for the d_cosim decoder of sine64, sine150 and overrange, in build/rtl
make test     # pytest, the layout and its extraction, the RTL, then signoff run on every configuration in signoff/ at once
make plots    # the datasheet plots from the last signoff run
make crossed  # outside CI: each block's shortest bench at the crossed corners of corners/crossed.toml
```

`make BENCH` runs one bench at tt (`make stage0_offset`, `make midscale_trim`, ...), and `CORNER=slow make BENCH` at another corner. The layout plots are drawn by `$PYTHON_EXE scripts/plot_layout.py`, with the GDS and the PNG as its arguments.

## Bench times

Minutes of each bench in the `.ci/run` of commit 4a9b530, from `scripts/bench_times.py`. A command bench reports the CPU time of its process and children (`cpu_s`, ngspice included). A deck reports ngspice's total analysis time (`rusage time`), which leaves out the 12 s or so of loading the netlist and the SKY130 library and which in this run stayed within about 12 % of the run's wall time, so for decks it is an analysis time and not a measured CPU time. The decoder, reset and flow benches report none (the flow took 2.5 minutes of wall time). The three configurations run at once, and the planted faults run after all benches, which the table leaves out. The whole `.ci/run` took 35.7 minutes on 8 cores by `time`, with 189 minutes of user CPU time, against its aim of 30 minutes (`signoff/pending`, ci_time).

| Configuration | Bench | Runs | Reported minutes in all | Longest run, reported | Wall minutes in all | Longest run, wall |
|---|---|---|---|---|---|---|
| docfin | agreement | 1 | 11.2 | 11.2 | 9.7 | 9.7 |
| docfin | decoder | 1 | not reported |  | 0.2 | 0.2 |
| docfin | flow | 1 | not reported |  | 2.5 | 2.5 |
| docfin | ladder_loop | 3 | 0.2 | 0.1 | 0.3 | 0.1 |
| docfin | midscale_trim | 15 | 32.9 | 3.5 | 33.0 | 3.5 |
| docfin | mismatch_ladder | 30 | 0.0 | 0.0 | 0.2 | 0.0 |
| docfin | model | 15 | 33.1 | 2.4 | 35.1 | 2.9 |
| docfin | overrange | 3 | 6.6 | 2.3 | 6.8 | 2.4 |
| docfin | reset | 1 | not reported |  | 0.0 | 0.0 |
| docfin | residue | 3 | 7.5 | 2.7 | 7.7 | 2.7 |
| docfin | sine150 | 1 | 11.9 | 11.9 | 11.9 | 11.9 |
| docfin | sine64 | 3 | 33.8 | 11.6 | 34.3 | 11.8 |
| docfin | stage0_crossings | 3 | 1.2 | 0.4 | 1.3 | 0.5 |
| docfin | stage0_offset | 30 | 11.9 | 1.0 | 13.3 | 1.0 |
| docfin | stage_gains | 3 | 2.8 | 1.0 | 3.1 | 1.1 |
| docfin | startup | 3 | 10.7 | 3.8 | 11.9 | 4.4 |
| docfin | strobe_kick | 3 | 3.5 | 1.2 | 3.7 | 1.2 |
| stage0 | clock_coupling | 3 | not reported |  | 0.0 | 0.0 |
| stage0 | stage0_crossings | 3 | 1.5 | 0.7 | 1.7 | 0.8 |
| stage0 | stage0_offset | 30 | 24.6 | 1.0 | 28.0 | 1.7 |
| refladder | ladder_loop | 3 | 0.2 | 0.1 | 0.4 | 0.2 |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; docfin_core.spice joins them |
| benches/ | ngspice decks; `*_design.sp` are the block design benches, the rest are signoff benches |
| rtl/ | the digit alignment and decoder in SystemVerilog, and their Icarus testbenches |
| model/ | the real-number model in SystemVerilog, run in Verilator |
| flow/ | the stock OpenROAD flow's configuration, constraints and timing script for the decoder |
| python/docfin/ | reference decoder, measurement scripts, the production trim procedure, the model's block simulations, the command benches |
| tests/ | pytest cases; tests/cases holds hand-written inputs, tests/faults the planted faults |
| scripts/ | generators of the files that say they are generated, the plot scripts |
| layout/ | Magic Tcl layout scripts, one a cell, and lib.tcl, their shared procedures |
| corners/ | the crossed-corner configuration, run by hand outside CI |
| signoff/ | the signoff configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, matching budget, crossed corners, plots |
