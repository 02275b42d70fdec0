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

Release 0.1 holds the whole core as first-cut transistor circuits at the typical corner, with its benches. The decoder is a Python reference (`python/docfin/decode.py`); the SystemVerilog decoder, the model, the layout and the corners come in later releases (see `signoff/pending`).

## Results

All figures come from the schematic (no layout is drawn yet) in the `signoff run` of commit 47c6ec6 on a clean clone, at tt (1.8 V, 27 C) unless a corner is named. Rows marked open are on the pending list in `signoff/pending` with their reasons.

| Row | Figure | Limit | Status |
|---|---|---|---|
| sine64 largest code error, tt | 1 LSB (rms 0.45 LSB, fitted aperture 244 ps) | 1 LSB | met |
| sine64 largest code error, every corner | 1 LSB at fast, 5 LSB at slow | 2 LSB | open |
| Power, tt | 9.25 mW | 12 mW | met |
| Bias start-up error, every corner | 0 % | 5 % | met |
| Stage 0 offset sigma, 30 samples, tt | 8.8 mV | 3 mV | open |
| Midscale error after trim, 5 samples a corner | 0.12 LSB at tt, 0.06 LSB at fast; slow misses | 0.5 LSB | open |
| Code at 150 MS/s, stretch | 1 LSB (SNDR 38.0 dB, 96 samples) | 1 LSB | met |
| Over-range at +120 % and -120 % | codes 80 and 0, flag raised | 80 and 0 | met |
| Comparator inputs until the latches decide | 0.93 mV | 10 mV | met |
| Lowest gain products of stage 0, stages 0 to 1, 0 to 2 and 0 to 3 | 2.62, 5.80, 11.8, 14.0 against window minima 1.98, 4.66, 15.4, 41.0 at the measured swing | window | open for stages 2 and 3 |
| Model, agreement, decoder and flow rows | not built yet | | open |

The sine64 record at tt has an SNDR of 37.2 dB and an SFDR of 45.5 dB over its 64 samples. 51 of the 64 codes equal the ideal quantizer's and the other 13 differ by one.

![sine64 at tt](doc/plots/sine64_tt.png)

![stage 0 crossings](doc/plots/stage0_crossings_tt.png)

The plots are written by `scripts/plot_results.py` from the records of that run.

## Set-up

The machine needs ngspice 45 with libngspice, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`. Both commands install the Python packages of `requirements.txt` first.

```
make sim      # sine64 at tt: codes in build/signoff/docfin.sim.sine64/spec/sine64/tt/codes.txt
make test     # pytest, then signoff run signoff/docfin.toml (about 40 minutes on 8 cores)
```

`make BENCH` runs one bench at tt (`make stage0_offset`, `make midscale_trim`, ...), and `CORNER=slow make BENCH` at another corner.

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
| scripts/ | generators of the files that say they are generated |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review, design failures |
