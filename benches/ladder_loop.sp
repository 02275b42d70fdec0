docfin ladder_loop: loop gain of the dummy ladder's top and bottom current loops by Middlebrook's double injection
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/th.spice
.include ../spice/refladder.spice
.include ../spice/swfollower.spice
.include ../spice/stage0.spice
.param vdd=1.8

* SUPPLY
vdd vdd 0 {vdd}

* INPUT AT MIDSCALE, 25 OHM PER SIDE
vinp inps 0 0.3
vinn inns 0 0.3
rinp inps inp 25
rinn inns inn 25

* REFERENCES AND TRIM CODE 16
vrefp vrefps 0 0.55
vrefn vrefns 0 0.05
rrefp vrefps vrefp 100
rrefn vrefns vrefn 100
vtrimhi trimhi 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 trimhi trim4 1k

* PHASES HELD IN TRACK
vtrack trk 0 {vdd}
vtrackb trkb 0 0

* BLOCKS
* Stage 0 is the load of every tap.
xbias vdd 0 vbn vbp bias
xth vdd 0 inp inn trk trkb vbp thp thn th
xladder vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 vbn vbp pm1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 nm1 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9
+ looptopa looptopb loopbottoma loopbottomb refladder
xstage0 vdd 0 thp thn pm1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 nm1 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vbn vbp trk trkb vdd f0p f0n f1p f1n f2p f2n a1p a1n a4p a4n a7p a7n h0p h0n h1p h1n h2p h2n h3p h3n h4p h4n h5p h5n h6p h6n h7p h7n h8p h8n stage0

* LOOP PROBES
* Each pin pair is joined through a zero-volt source (voltage injection) with a current source into
* its A side (current injection). Both are zero at DC, so the operating point is the closed loop's.
vprobetop looptopb looptopa dc 0 ac 0
iprobetop 0 looptopa dc 0 ac 0
vprobebottom loopbottomb loopbottoma dc 0 ac 0
iprobebottom 0 loopbottoma dc 0 ac 0

.control
set num_threads=1
save v(vrefp) v(looptopa) v(looptopb) i(vprobetop) v(loopbottoma) v(loopbottomb) i(vprobebottom)
op
if v(vrefp) < 0.5
  echo "ladder_loop: operating point failed"
  quit 1
end

foreach loop top bottom

* VOLTAGE INJECTION
  alter @vprobe{$loop}[acmag] = 1
  alter @iprobe{$loop}[acmag] = 0
  ac dec 40 1k 10g
  let tv = -v(loop{$loop}a) / v(loop{$loop}b)
  set voltageplot = $curplot

* CURRENT INJECTION
  alter @vprobe{$loop}[acmag] = 0
  alter @iprobe{$loop}[acmag] = 1
  ac dec 40 1k 10g
  let ti = (1 + i(vprobe{$loop})) / (-i(vprobe{$loop}))
  alter @iprobe{$loop}[acmag] = 0

* LOOP GAIN
  let tv = {$voltageplot}.tv
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let gaindb = db(loopgain)
  let phasedeg = 180 / pi * cph(loopgain)
  let lowgain = gaindb[0]
  let lowphase = phasedeg[0]
  if (lowgain < 0) | (abs(lowphase) > 90)
    echo "ladder_loop: the $loop loop has no negative-feedback gain at 1 kHz ($&lowgain dB, $&lowphase deg)"
    quit 1
  end
  let {$loop}_unity_hz = -1
  let {$loop}_crossing_phase_deg = 1e3
  meas ac {$loop}_unity_hz when gaindb=0 fall=1
  meas ac {$loop}_crossing_phase_deg find phasedeg when gaindb=0 fall=1
  let unity = {$loop}_unity_hz
  let crossphase = {$loop}_crossing_phase_deg
  if (unity < 0) | (crossphase > 360)
    echo "ladder_loop: the $loop loop gain never falls through 0 dB"
    quit 1
  end
  let margin = 180 + crossphase
  echo "{$loop}_dc_gain_db = $&lowgain"
  echo "{$loop}_phase_margin_deg = $&margin"
  set margin_{$loop} = "$&margin"
end
let worst = $margin_top
if $margin_bottom < $margin_top
  let worst = $margin_bottom
end
echo "phase_margin_deg = $&worst"
rusage time
.endc
.end
