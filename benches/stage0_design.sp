stage0 design bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/swfollower.spice
.include ../spice/stage0.spice

.param lsb={1/81}
.param tapstep={4.5*lsb}
.param tapshift={lsb/12}

* SUPPLY AND BIAS
vsupply vdd 0 1.8
vstage vdd vddstage 0
ibiasn vdd vbn 10u
xbiasn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
ibiasp vbp 0 10u
xbiasp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* HELD INPUT
* x steps from -0.2 V to +0.2 V with the second track phase
vcm cm 0 1.2
vx x 0 dc 0 pwl(0 -0.2 9.95n -0.2 10.05n 0.2)
ethp thpsource cm x 0 0.5
ethn thnsource cm x 0 -0.5
rthp thpsource thp 100
rthn thnsource thn 100

* LADDER TAPS
vpm1 ptapm1 0 {1.2-5*tapstep+tapshift}
rpm1 ptapm1 pm1 2.5k
vp0 ptap0 0 {1.2-4*tapstep+tapshift}
rp0 ptap0 p0 2.5k
vp1 ptap1 0 {1.2-3*tapstep+tapshift}
rp1 ptap1 p1 2.5k
vp2 ptap2 0 {1.2-2*tapstep+tapshift}
rp2 ptap2 p2 2.5k
vp3 ptap3 0 {1.2-1*tapstep+tapshift}
rp3 ptap3 p3 2.5k
vp4 ptap4 0 {1.2+tapshift}
rp4 ptap4 p4 2.5k
vp5 ptap5 0 {1.2+1*tapstep+tapshift}
rp5 ptap5 p5 2.5k
vp6 ptap6 0 {1.2+2*tapstep+tapshift}
rp6 ptap6 p6 2.5k
vp7 ptap7 0 {1.2+3*tapstep+tapshift}
rp7 ptap7 p7 2.5k
vp8 ptap8 0 {1.2+4*tapstep+tapshift}
rp8 ptap8 p8 2.5k
vp9 ptap9 0 {1.2+5*tapstep+tapshift}
rp9 ptap9 p9 2.5k
vnm1 ntapm1 0 {1.2-5*tapstep-tapshift}
rnm1 ntapm1 nm1 2.5k
vn0 ntap0 0 {1.2-4*tapstep-tapshift}
rn0 ntap0 n0 2.5k
vn1 ntap1 0 {1.2-3*tapstep-tapshift}
rn1 ntap1 n1 2.5k
vn2 ntap2 0 {1.2-2*tapstep-tapshift}
rn2 ntap2 n2 2.5k
vn3 ntap3 0 {1.2-1*tapstep-tapshift}
rn3 ntap3 n3 2.5k
vn4 ntap4 0 {1.2-tapshift}
rn4 ntap4 n4 2.5k
vn5 ntap5 0 {1.2+1*tapstep-tapshift}
rn5 ntap5 n5 2.5k
vn6 ntap6 0 {1.2+2*tapstep-tapshift}
rn6 ntap6 n6 2.5k
vn7 ntap7 0 {1.2+3*tapstep-tapshift}
rn7 ntap7 n7 2.5k
vn8 ntap8 0 {1.2+4*tapstep-tapshift}
rn8 ntap8 n8 2.5k
vn9 ntap9 0 {1.2+5*tapstep-tapshift}
rn9 ntap9 n9 2.5k

* TRACK PHASE
* Tracking from t = 0, so the operating point starts in track, then 4.6 ns of every 10 ns.
vtrk trksource 0 dc 1.8 pulse(1.8 0 4.575n 50p 50p 5.35n 10n)
vtrkb trkbsource 0 dc 0 pulse(0 1.8 4.575n 50p 50p 5.35n 10n)
rtrk trksource trk 50
rtrkb trkbsource trkb 50

* STAGE 0
xs vddstage 0 thp thn pm1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 nm1 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vbn vbp trk trkb vdd
+ f0p f0n f1p f1n f2p f2n a1p a1n a4p a4n a7p a7n h0p h0n h1p h1n h2p h2n h3p h3n h4p h4n h5p h5n h6p h6n h7p h7n h8p h8n stage0

* COMPARATOR INPUT LOADS
ccompf0p f0p 0 10f
ccompf0n f0n 0 10f
ccompf1p f1p 0 10f
ccompf1n f1n 0 10f
ccompf2p f2p 0 10f
ccompf2n f2n 0 10f
ccompa1p a1p 0 10f
ccompa1n a1n 0 10f
ccompa4p a4p 0 10f
ccompa4n a4n 0 10f
ccompa7p a7p 0 10f
ccompa7n a7n 0 10f

* STAGE 1 PAIR GATES
* One lvt gate per held output, drain and source held where a stage 1 pair sits.
vnextdrain nextdrain 0 1.4
vnextsource nextsource 0 0.25
xnext0p nextdrain h0p nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext0n nextdrain h0n nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext1p nextdrain h1p nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext1n nextdrain h1n nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext2p nextdrain h2p nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext2n nextdrain h2n nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext3p nextdrain h3p nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext3n nextdrain h3n nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext4p nextdrain h4p nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext4n nextdrain h4n nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext5p nextdrain h5p nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext5n nextdrain h5n nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext6p nextdrain h6p nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext6n nextdrain h6n nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext7p nextdrain h7p nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext7n nextdrain h7n nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext8p nextdrain h8p nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnext8n nextdrain h8n nextsource 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

.save x vbn xs.followbias thp thn i(vstage) trk f0p f0n f1p f1n f2p f2n xs.am1p xs.am1n xs.a0p xs.a0n a1p a1n xs.a2p
+ xs.a2n xs.a3p xs.a3n a4p a4n xs.a5p xs.a5n xs.a6p xs.a6n a7p a7n xs.a8p
+ xs.a8n xs.a9p xs.a9n h0p h0n xs.r1p xs.r1n h1p h1n xs.r2p xs.r2n h2p
+ h2n h3p h3n xs.r4p xs.r4n h4p h4n xs.r5p xs.r5n h5p h5n h6p
+ h6n xs.r7p xs.r7n h7p h7n xs.r8p xs.r8n h8p h8n xs.xprem1.sinp xs.xprem1.srefp xs.xprem1.sinn
+ xs.xprem1.srefn xs.xpre0.sinp xs.xpre0.srefp xs.xpre0.sinn xs.xpre0.srefn xs.xpre1.sinp xs.xpre1.srefp xs.xpre1.sinn xs.xpre1.srefn xs.xpre2.sinp xs.xpre2.srefp xs.xpre2.sinn
+ xs.xpre2.srefn xs.xpre3.sinp xs.xpre3.srefp xs.xpre3.sinn xs.xpre3.srefn xs.xpre4.sinp xs.xpre4.srefp xs.xpre4.sinn xs.xpre4.srefn xs.xpre5.sinp xs.xpre5.srefp xs.xpre5.sinn
+ xs.xpre5.srefn xs.xpre6.sinp xs.xpre6.srefp xs.xpre6.sinn xs.xpre6.srefn xs.xpre7.sinp xs.xpre7.srefp xs.xpre7.sinn xs.xpre7.srefn xs.xpre8.sinp xs.xpre8.srefp xs.xpre8.sinn
+ xs.xpre8.srefn xs.xpre9.sinp xs.xpre9.srefp xs.xpre9.sinn xs.xpre9.srefn xs.xfoldm1.sleft xs.xfoldm1.sright xs.xfold0.sleft xs.xfold0.sright xs.xfold1.sleft xs.xfold1.sright xs.xfold2.sleft
+ xs.xfold2.sright xs.xfold3.sleft xs.xfold3.sright xs.xfold4.sleft xs.xfold4.sright xs.xfold5.sleft xs.xfold5.sright xs.xfold6.sleft xs.xfold6.sright xs.xfold7.sleft xs.xfold7.sright xs.xfold8.sleft
+ xs.xfold8.sright xs.xfold9.sleft xs.xfold9.sright

.control
set num_threads=1

* DC SWEEP IN TRACK
dc vx -0.6 0.6 0.0005
let lsb = 1/81
let failures = 0
let idd_track = i(vstage)
meas dc supply_track_x0 find idd_track at=0
let supply_track_x0_ua = 1e6*supply_track_x0
echo "stage0_supply_track_ua = $&supply_track_x0_ua"

let apm1 = v(xs.am1p)-v(xs.am1n)
let ap0 = v(xs.a0p)-v(xs.a0n)
let ap1 = v(a1p)-v(a1n)
let ap2 = v(xs.a2p)-v(xs.a2n)
let ap3 = v(xs.a3p)-v(xs.a3n)
let ap4 = v(a4p)-v(a4n)
let ap5 = v(xs.a5p)-v(xs.a5n)
let ap6 = v(xs.a6p)-v(xs.a6n)
let ap7 = v(a7p)-v(a7n)
let ap8 = v(xs.a8p)-v(xs.a8n)
let ap9 = v(xs.a9p)-v(xs.a9n)
let ring0 = v(f0p)-v(f0n)
let ring1 = v(xs.r1p)-v(xs.r1n)
let ring2 = v(xs.r2p)-v(xs.r2n)
let ring3 = v(f1p)-v(f1n)
let ring4 = v(xs.r4p)-v(xs.r4n)
let ring5 = v(xs.r5p)-v(xs.r5n)
let ring6 = v(f2p)-v(f2n)
let ring7 = v(xs.r7p)-v(xs.r7n)
let ring8 = v(xs.r8p)-v(xs.r8n)
let held0 = v(h0p)-v(h0n)
let held1 = v(h1p)-v(h1n)
let held2 = v(h2p)-v(h2n)
let held3 = v(h3p)-v(h3n)
let held4 = v(h4p)-v(h4n)
let held5 = v(h5p)-v(h5n)
let held6 = v(h6p)-v(h6n)
let held7 = v(h7p)-v(h7n)
let held8 = v(h8p)-v(h8n)

* PREAMPLIFIER CROSSINGS
foreach k -1 0 1 2 3 4 5 6 7 8 9
  let kv = $k
  if $k < 0
    set name = m1
  else
    set name = $k
  end
  let ideal = (kv-4)*9*lsb + lsb/6
  let lo = ideal - 0.03
  let hi = ideal + 0.03
  let xc = 1e9
  meas dc xc when ap{$name}=0 from=$&lo to=$&hi
  if xc > 1e8
    let failures = failures + 1
  else
    let slope = deriv(ap{$name})
    meas dc gain find slope at=$&xc
    let xcmv = 1000*xc
    let errmv = 1000*(xc-ideal)
    echo "preamp_{$name}_crossing_mv = $&xcmv"
    echo "preamp_{$name}_error_mv = $&errmv"
    echo "preamp_{$name}_gain = $&gain"
  end
end
let acm = (v(a4p)+v(a4n))/2
meas dc preamp_cm find acm at=0.00206
echo "preamp_4_output_cm_v = $&preamp_cm"

* FOLDER CROSSINGS
* Preamplifier k sets a crossing of folder k mod 3, slope sign as its folding pair.
foreach k -1 0 1 2 3 4 5 6 7 8 9
  let kv = $k
  if $k < 0
    set name = m1
  else
    set name = $k
  end
  let j = kv - 3*floor(kv/3)
  let ideal = (kv-4)*9*lsb + lsb/6
  let lo = ideal - 0.03
  let hi = ideal + 0.03
  let xc = 1e9
  let jn = 3*j
  meas dc xc when ring{$&jn}=0 from=$&lo to=$&hi
  if xc > 1e8
    let failures = failures + 1
  else
    let slope = deriv(ring{$&jn})
    meas dc a0 find slope at=$&xc
    let xcmv = 1000*xc
    let errlsb = (xc-ideal)/lsb
    echo "folder{$&j}_crossing_{$name}_mv = $&xcmv"
    echo "folder{$&j}_crossing_{$name}_error_lsb = $&errlsb"
    echo "folder{$&j}_crossing_{$name}_a0 = $&a0"
  end
end

* RING AND HELD CROSSINGS
* Ring node i crosses at x = (3m + 1/6) LSB for every m with m - i - 6 divisible by 9.
let ring_error_max = 0
let held_offset_max = 0
let ring_found = 0
foreach m -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let node = $m - 6 - 9*floor(($m - 6)/9)
  let ideal = 3*lsb*$m + lsb/6
  let lo = ideal - 0.015
  let hi = ideal + 0.015
  let xr = 1e9
  let xh = 1e9
  meas dc xr when ring{$&node}=0 from=$&lo to=$&hi
  meas dc xh when held{$&node}=0 from=$&lo to=$&hi
  if xr > 1e8 or xh > 1e8
    let failures = failures + 1
  else
    let ring_found = ring_found + 1
    let errlsb = (xr-ideal)/lsb
    let heldmv = 1000*(xh-xr)
    echo "ring_m{$m}_node{$&node}_error_lsb = $&errlsb"
    if abs(errlsb) > ring_error_max
      let ring_error_max = abs(errlsb)
    end
    if abs(heldmv) > held_offset_max
      let held_offset_max = abs(heldmv)
    end
  end
end
echo "ring_crossings_found = $&ring_found"
echo "ring_error_max_lsb = $&ring_error_max"
echo "held_minus_ring_crossing_max_mv = $&held_offset_max"
let slope = deriv(held3)
meas dc held_gain find slope at=0.00206
echo "held3_slope_at_midscale = $&held_gain"
let hcm = (v(h3p)+v(h3n))/2
meas dc held_cm find hcm at=0.00206
echo "held3_cm_v = $&held_cm"

* FOLDER LEVELS
let fcm = (v(f1p)+v(f1n))/2
meas dc folder_cm find fcm at=0.00206
echo "folder1_cm_v = $&folder_cm"
foreach j 0 3 6
  let top = vecmax(ring{$j})
  let bottom = vecmin(ring{$j})
  echo "ring{$j}_max_v = $&top"
  echo "ring{$j}_min_v = $&bottom"
end
let folder_low = 10
foreach side f0p f0n f1p f1n f2p f2n
  let folder_low = min(folder_low, vecmin(v({$side})))
end
let bleed_room = 1.8 - folder_low
echo "bleed_vsd_min_v = $&bleed_room"

* TAIL HEADROOM
let tail_room_low = 10
let tail_room_high = 10
foreach k m1 0 1 2 3 4 5 6 7 8 9
  foreach side sinp srefp sinn srefn
    meas dc room_low find v(xs.xpre{$k}.{$side}) at=-0.5
    meas dc room_high find v(xs.xpre{$k}.{$side}) at=0.5
    let tail_room_low = min(tail_room_low, room_low)
    let tail_room_high = min(tail_room_high, room_high)
  end
end
echo "preamp_tail_vds_min_at_x_minus_500mv = $&tail_room_low"
echo "preamp_tail_vds_min_at_x_plus_500mv = $&tail_room_high"
let fold_room = 10
foreach k m1 0 1 2 3 4 5 6 7 8 9
  let fold_room = min(fold_room, vecmin(v(xs.xfold{$k}.sleft)))
  let fold_room = min(fold_room, vecmin(v(xs.xfold{$k}.sright)))
end
echo "fold_tail_vds_min_v = $&fold_room"

* Values the transient needs are kept as variables, because its plot cannot see the sweep's vectors.
set held_slope = $&held_gain
set failed = $&failures

* STEP IN TRACK, THEN HOLD
tran 10p 25n
let lsb = 1/81
let idd = i(vstage)
meas tran supply_clocked avg idd from=10n to=20n
let supply_clocked_ua = 1e6*supply_clocked
echo "stage0_supply_clocked_ua = $&supply_clocked_ua"
let settle_max = 0
let hold_max = 0
let kick_max = 0
let kick_single_max = 0
foreach i 0 1 2 3 4 5 6 7 8
  if $i = 0
    let rp = v(f0p)
    let rn = v(f0n)
  else
    if $i = 3
      let rp = v(f1p)
      let rn = v(f1n)
    else
      if $i = 6
        let rp = v(f2p)
        let rn = v(f2n)
      else
        let rp = v(xs.r{$i}p)
        let rn = v(xs.r{$i}n)
      end
    end
  end
  let held = v(h{$i}p) - v(h{$i}n)
  meas tran held_end find held at=14.55n
  meas tran held_hold find held at=19n
  meas tran held_settled find held at=24.55n
  let settle = abs(held_end - held_settled)
  let hold = abs(held_hold - held_settled)
  let settle_max = max(settle_max, settle)
  let hold_max = max(hold_max, hold)
  let ring = rp - rn
  meas tran ring_end find ring at=14.55n
  meas tran rp_end find rp at=14.55n
  meas tran rn_end find rn at=14.55n
  let kick = abs(ring - ring_end)
  let kick_p = abs(rp - rp_end)
  let kick_n = abs(rn - rn_end)
  meas tran kick_node max kick from=14.55n to=15.05n
  meas tran kick_p_node max kick_p from=14.55n to=15.05n
  meas tran kick_n_node max kick_n from=14.55n to=15.05n
  let kick_max = max(kick_max, kick_node)
  let kick_single_max = max(kick_single_max, kick_p_node)
  let kick_single_max = max(kick_single_max, kick_n_node)
end
let settle_mv = 1000*settle_max
let hold_mv = 1000*hold_max
let settle_lsb = settle_max/$held_slope/lsb
let hold_lsb = hold_max/$held_slope/lsb
let kick_mv = 1000*kick_max
let kick_single_mv = 1000*kick_single_max
echo "held_error_at_track_end_max_mv = $&settle_mv"
echo "held_error_at_track_end_max_input_lsb = $&settle_lsb"
echo "held_value_in_hold_error_max_mv = $&hold_mv"
echo "held_value_in_hold_error_max_input_lsb = $&hold_lsb"
echo "ring_move_after_trk_falls_max_mv = $&kick_mv"
echo "ring_side_move_after_trk_falls_max_mv = $&kick_single_mv"

echo "failed_measurements = $failed"
.endc

.end
