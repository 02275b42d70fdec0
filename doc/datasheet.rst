docfin datasheet
================

docfin is an 81-level, 100 MS/s folding and interpolating ADC macro for the receive channel of an ultrasound imaging chip, on SKY130 with one 1.8 V supply. It converts a 1 V peak-to-peak differential input (LSB 12.35 mV) into a code from 0 to 80 with an over-range flag. A track-and-hold drives stage 0, where eleven source-degenerated preamplifiers compare the held input with replica-driven res_high_po ladders and fold by three. Three folding stages, each sampled through switched nfet_01v8_lvt followers on alternate half clocks, interpolate by three in resistor rings and fold again, so every stage resolves one ternary digit with its own three StrongARM comparators. A digit alignment and an error-tolerant decoder in SystemVerilog turn the fifteen comparator bits into the code. Every tail current comes from a constant-gm reference on res_high_po, so the stage gains follow resistor ratios over corners, and a 5-bit trim shifts the ladders to set the midscale transition in production.

::

    INP/INN -> T/H ---> stage 0 ------> stage 1 ----> stage 2 ----> stage 3
               |        11 preamps      3 folders     3 folders     3 folders
    VREFP/N    |        3 folders       ring x3       ring x3       (no ring)
    -> ladders, trim    ring x3         18 followers  18 followers  |
               |        18 followers    |             |             |
          lo m0 hi      t0 m0 b0        t1 m1 b1      t2 m2 b2      t3 m3 b3    15 StrongARM comparators
                                                 -> docfin_digital: alignment, decoder -> DOUT[6:0], OVR

Ports
-----

The analog core (``spice/docfin_core.spice``) and the logic (``rtl/docfin_digital.sv``) are joined by the comparator bits C[14:0] and the clock.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - INP, INN
     - analog in
     - 1 V p-p differential full scale, common mode 0.30 V
   * - VREFP, VREFN
     - analog in
     - 0.55 V and 0.05 V, gate loads only; full scale is 2 (VREFP - VREFN)
   * - CLK
     - digital in
     - 100 MS/s, 50 % duty, samples on the rising edge
   * - RST_N
     - digital in
     - asynchronous reset of the alignment and output registers, active low
   * - TRACK
     - digital in
     - test input: high holds every switch in track and the strobes low (DC sweeps)
   * - TRIM[4:0]
     - digital in
     - ladder shift, 16 = mid, about 1.6 mV a code at tt
   * - DOUT[6:0]
     - digital out
     - code 0 to 80, registered on CLK's rising edge
   * - OVR
     - digital out
     - over-range flag, high with code 0 or 80 beyond the end transitions
   * - C[14:0]
     - digital out
     - latched comparator bits (lo, m0, hi, then t, m, b of stages 0 to 3), for test

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.71 V
     - -40 C
     - high
   * - fast
     - ff
     - 1.89 V
     - 85 C
     - low

Conversion may start 1 us after the end of a supply ramp of 10 us from 0 V, when both bias lines are within the start-up row of the Results at every corner. After a faster ramp the bias lines are still far from their operating point 1 us after it: after a 1 us ramp VBP stood 64 % from it at tt, 100 % at slow and 4.7 % at fast, in the startup bench with its ramp shortened, run outside CI on the netlists of commit 146a5e2 and not kept. No start time is given for ramps faster than 10 us.

Timing
------

The T/H samples on the rising edge of CLK. Stage k holds 0.5 (k + 1) periods after that edge, and its comparators strobe as it does. The alignment registers the bits of stages 0 and 2 on rising edges and those of stages 1 and 3 on falling edges, each in the middle of the period for which its SR latches hold. The aligned word of sample n is registered on the third rising edge after its sampling edge, and DOUT and OVR on the fourth, so the code of sample n is valid from the fourth to the fifth rising edge after it was taken. The latch outputs change 0.55 to 1.3 ns after their strobing edge over the three corners, which leaves at least 3.7 ns of setup and 5.5 ns of hold at the alignment registers.

Results
-------

Every figure below comes from the ``.ci/run`` of commit 4a9b530 on a clean clone. The source column says what was simulated. "Transistors" means the schematics of every block with the extracted refladder and stage 0 on its schematic, because the drawn stage 0 does not yet convert (see Drawn cells). "Model" means the real-number model with parameters from block simulations of those same netlists at the same corner and mismatch sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - slow
     - fast
     - Limit
   * - Largest code error, 20.3 MHz full-scale sine, 64 samples, mid trim code
     - transistors, decoded in d_cosim
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB at tt, 2 LSB at every corner
   * - RMS code error and SNDR of the same record
     - transistors
     - 0.25 LSB, 39.3 dB
     - 0.41 LSB, 37.9 dB
     - 0.40 LSB, 37.9 dB
     -
   * - Power while converting the sine (clock drivers, ladders and trim included)
     - transistors
     - 11.3 mW
     - 7.6 mW
     - 16.4 mW
     - 12 mW at tt
   * - Stage 0 input-referred offset, sigma of 30 samples
     - transistors
     - 2.19 mV
     -
     -
     - 3 mV
   * - Midscale transition error after trim, 5 samples
     - transistors
     - at most 0.1 LSB
     - 0 LSB
     - at most 0.1 LSB
     - 0.5 LSB
   * - SNDR, 45.4 MHz full-scale sine, 4096 samples, after trim, 5 samples
     - model
     - 37.9 to 38.5 dB
     - 37.5 to 38.3 dB
     - 36.6 to 37.6 dB
     - 32 dB at slow
   * - SFDR of the same record (stretch)
     - model
     - 47.8 to 50.3 dB
     - 47.4 to 49.5 dB
     - 44.0 to 48.9 dB
     - 42 dB
   * - INL by code density after trim, terminal-based, 5 samples
     - model
     - 0.56 to 0.84 LSB
     - 0.51 to 0.97 LSB
     - 0.69 to 0.82 LSB
     - 1 LSB (met in the 15 samples, no yield shown; see below)
   * - Model against transistors, RMS code difference on the 64-sample sine
     - model and transistors
     - 0.35 LSB
     -
     -
     - 0.5 LSB
   * - Largest code error at 150 MS/s (stretch)
     - transistors
     - 1 LSB
     -
     -
     - 1 LSB
   * - Input-referred noise, T/H and stage 0, integrated to 20 GHz (estimate, 5 samples)
     - transistors, .noise
     - 472 to 484 uV rms
     - 419 to 431 uV rms
     - 581 to 593 uV rms
     -
   * - T/H bandwidth in track, aperture delay, hold gain (model parameters, 5 samples)
     - transistors
     - 718 to 798 MHz, 491 to 633 ps, 0.989 to 0.998
     - 589 to 673 MHz, 703 to 858 ps, 0.984 to 0.990
     - 836 to 894 MHz, 343 to 445 ps, 0.994 to 1.000
     -
   * - Bias current error 1 us after a 10 us supply ramp from 0 V, worse of VBN and VBP with the whole core on them
     - transistors
     - 0.0008 %
     - 0.012 %
     - 0.0002 %
     - 5 %
   * - Phase margin of the worse ladder loop
     - extracted refladder
     - 74.0 deg
     - 72.3 deg
     - 76.4 deg
     - 45 deg

The INL row is met in its 15 model samples, at most 0.97 LSB in slow sample 2. The ring segments beside the folder nodes are longer than the middle ones, so that the interpolated crossings are not pulled toward the folder crossings, and without mismatch the model's INL is 0.27, 0.12 and 0.16 LSB at fast, tt and slow (0.44, 0.35 and 0.24 LSB with equal segments; signoff sim of model, outside CI, ``doc/failures.rst``, "Interpolated crossings pulled toward the folder crossings"). Five samples a corner give no yield, though, and the model takes its crossings from track-mode ramps. The figures in the rest of this paragraph were taken before the ring change and were not repeated. The track-mode transfer of the converter's own netlists through the decoder with ideal comparators (TRIM = 16, terminal line, transitions by code density; runs outside CI, not kept) exceeds 1 LSB in 11 of 30 mismatch samples at tt (worst 2.17 LSB). With the extracted stage 0 it does so in 9 of 30 samples at tt, one of five at slow (1.36 LSB) and two of five at fast (1.54 and 1.10 LSB). Without mismatch it stays within 0.52 LSB at tt, slow, fast and the crossed corners, so the misses come with mismatch. With equal ring segments the model read 1.04 LSB in fast sample 3.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model takes the integrated output noise of a .noise analysis of the T/H and stage 0 in track mode at midscale, referred to the input through the small-signal gain, and adds it to every held sample. It leaves out the noise of stages 1 to 3 and of the comparators.

Decoder
-------

The decoder is equal to the reference decoder on every one of the 2^15 comparator words, and on 12,288 words of the model run with offsets of 0.15 LSB sigma and 0.2 LSB of noise, checked at latch delays of 0.3 and 2.5 ns behind each strobing edge (45,056 samples, no failure). After reset no output bit of docfin_digital is unknown in Icarus. The stock OpenROAD flow (sky130hd, CORNERS slow and fast) routes it with no violation, and OpenSTA on the routed design with a 5 % derate at a 10 ns clock gives 0.479 ns of setup and 0.197 ns of hold slack at ss, 1.60 V, -40 C, and 2.791 ns of setup and 0.098 ns of hold slack at ff, 1.95 V, -40 C. The routed netlist, on the kit's functional cell models, passes the same sweep. In the transistor benches the decoder runs in ngspice through d_cosim and agrees with the reference decode of the latched bits in every sample.

Model
-----

The model (``model/docfin_model.sv``) converts sample by sample. The T/H output follows the input through one pole at the measured bandwidth and is held at the clock edge plus the aperture delay. The held value passes the static transfer of the T/H and its hold error (cubics, from a track-mode ramp and from held levels) and gets the noise estimate. Each comparator input is a folding signal of the held value through the crossings that a track-mode ramp of the whole chain measured for it, with their slopes, so the crossings carry the offsets of stage 0 and of every pair of stages 1 to 3 with their followers and loads. Each stage also keeps its measured share of the previous sample. The trim moves every crossing by the measured step a code. The SystemVerilog decoder turns the fifteen bits into the code.

The block simulations run in one ngspice start a corner and sample. They are a track-mode ramp up and back at trim codes 16 and 20, an AC and a .noise analysis, and a clocked run of 19 samples. The clocked run gives the hold error at five levels, the T/H track start, each stage's residue after a near full-scale step, and the aperture delay and a hold gain, which are fitted to the levels that stage 2 decides on eight samples of a full-scale 20.3 MHz sine. The held T/H output alone reads the aperture about 0.3 ns late against the transistor codes (``doc/failures.rst``, "Model aperture read from the held T/H output").

The production trim procedure (``python/docfin/trim.py``) finds the 40 to 41 transition from output codes, as a tester would. On the model it starts from coarse and fine staircases at code 16 and a second code, and corrects with staircases 0.1 LSB apart. On transistors, track-mode ramps at codes 16 and 20 predict the transition and the step, and at most three short clocked staircases correct and confirm the code.

Curves
------

.. image:: plots/sine64_tt.png

.. image:: plots/model_spectrum_slow.png

.. image:: plots/model_inl_dnl.png

.. image:: plots/stage0_crossings_tt.png

.. image:: plots/trim_transfer_tt.png

The plots are made by ``scripts/plot_results.py`` from the records of the same CI run, which their titles name.

Drawn cells
-----------

The refladder and stage 0 are drawn by Magic Tcl scripts on the kit's device generators. The converter simulates the extracted refladder. Stage 0 is drawn and checked alone, and its own figures are below. It does not yet convert in the converter: with its extraction, sine64 misses its row at tt and slow (2 and 17 LSB) and at fast as well, so the converter simulates its schematic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Checks
     - Figures on the extraction
   * - refladder
     - 80,036 um2 (309 by 259 um)
     - DRC clean, LVS matched
     - ladder loop phase margin 74.0, 72.3 and 76.4 deg at tt, slow and fast
   * - stage0
     - 255,204 um2 (744 by 343 um)
     - DRC clean, LVS matched
     - offset sigma 2.52 mV over 30 samples at tt, crossing shift 1.7, 3.4 and 4.5 mV, TRK and TRKB coupling difference within a pair 0.49 fF

.. image:: plots/refladder_layout.png

.. image:: plots/stage0_layout.png

Open items
----------

The rows that are not met stand in ``signoff/pending`` with their reasons. On this release they are the stage 0 crossing shift at slow and fast, the gain product of stages 0 to 2 against its window minimum at fast and the gain products against their window maxima at tt and slow, the drawn stage 0 in the converter, and the CI time.
