foldstage and foldlast design bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/swfollower.spice
.include ../spice/foldstage.spice
.include ../spice/foldlast.spice

* SUPPLIES AND BIAS
* Each cell has its own supply source so its current can be read alone.
vstage vdd_stage 0 1.8
vnext vdd_next 0 1.8
vlast vdd_last 0 1.8
vbias vdd_bias 0 1.8
ibn vdd_bias vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
ibp vbp 0 10u
xbp vbp vbp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* TRACK PHASE
* 4.6 ns high in a 10 ns period. The DC value keeps the followers tracking for the sweep.
vtrk trk_source 0 dc 1.8 pulse(1.8 0 4.6n 80p 80p 5.32n 10n)
vtrkb trkb_source 0 dc 0 pulse(0 1.8 4.6n 80p 80p 5.32n 10n)
rtrk trk_source trk 50
rtrkb trkb_source trkb 50

* EMULATED PREVIOUS STAGE
* Input i is 0.3 V times a softly clipped triangle in u, rising through zero at u = i/18.
* The transient steps u at the start of the second, third and fourth track phases.
vu u 0 dc 0 pwl(0 0.5 10n 0.5 10.1n {1/54} 20n {1/54} 20.1n 0.25 30n 0.25 30.1n {0.5+4/54})
bd0 d0 0 v=0.3*tanh(2*asin(sin(2*pi*(v(u)-0/18)))*2/pi)/tanh(2)
bd1 d1 0 v=0.3*tanh(2*asin(sin(2*pi*(v(u)-1/18)))*2/pi)/tanh(2)
bd2 d2 0 v=0.3*tanh(2*asin(sin(2*pi*(v(u)-2/18)))*2/pi)/tanh(2)
bd3 d3 0 v=0.3*tanh(2*asin(sin(2*pi*(v(u)-3/18)))*2/pi)/tanh(2)
bd4 d4 0 v=0.3*tanh(2*asin(sin(2*pi*(v(u)-4/18)))*2/pi)/tanh(2)
bd5 d5 0 v=0.3*tanh(2*asin(sin(2*pi*(v(u)-5/18)))*2/pi)/tanh(2)
bd6 d6 0 v=0.3*tanh(2*asin(sin(2*pi*(v(u)-6/18)))*2/pi)/tanh(2)
bd7 d7 0 v=0.3*tanh(2*asin(sin(2*pi*(v(u)-7/18)))*2/pi)/tanh(2)
bd8 d8 0 v=0.3*tanh(2*asin(sin(2*pi*(v(u)-8/18)))*2/pi)/tanh(2)
bs0p s0p 0 v=0.75+0.5*v(d0)
bs0n s0n 0 v=0.75-0.5*v(d0)
bs1p s1p 0 v=0.75+0.5*v(d1)
bs1n s1n 0 v=0.75-0.5*v(d1)
bs2p s2p 0 v=0.75+0.5*v(d2)
bs2n s2n 0 v=0.75-0.5*v(d2)
bs3p s3p 0 v=0.75+0.5*v(d3)
bs3n s3n 0 v=0.75-0.5*v(d3)
bs4p s4p 0 v=0.75+0.5*v(d4)
bs4n s4n 0 v=0.75-0.5*v(d4)
bs5p s5p 0 v=0.75+0.5*v(d5)
bs5n s5n 0 v=0.75-0.5*v(d5)
bs6p s6p 0 v=0.75+0.5*v(d6)
bs6n s6n 0 v=0.75-0.5*v(d6)
bs7p s7p 0 v=0.75+0.5*v(d7)
bs7n s7n 0 v=0.75-0.5*v(d7)
bs8p s8p 0 v=0.75+0.5*v(d8)
bs8n s8n 0 v=0.75-0.5*v(d8)

* SOURCE RESISTANCE
* About 1 kohm, the output resistance of a tracking follower.
rin0p s0p i0p 1k
rlast0p s0p j0p 1k
rin0n s0n i0n 1k
rlast0n s0n j0n 1k
rin1p s1p i1p 1k
rlast1p s1p j1p 1k
rin1n s1n i1n 1k
rlast1n s1n j1n 1k
rin2p s2p i2p 1k
rlast2p s2p j2p 1k
rin2n s2n i2n 1k
rlast2n s2n j2n 1k
rin3p s3p i3p 1k
rlast3p s3p j3p 1k
rin3n s3n i3n 1k
rlast3n s3n j3n 1k
rin4p s4p i4p 1k
rlast4p s4p j4p 1k
rin4n s4n i4n 1k
rlast4n s4n j4n 1k
rin5p s5p i5p 1k
rlast5p s5p j5p 1k
rin5n s5n i5n 1k
rlast5n s5n j5n 1k
rin6p s6p i6p 1k
rlast6p s6p j6p 1k
rin6n s6n i6n 1k
rlast6n s6n j6n 1k
rin7p s7p i7p 1k
rlast7p s7p j7p 1k
rin7n s7n i7n 1k
rlast7n s7n j7n 1k
rin8p s8p i8p 1k
rlast8p s8p j8p 1k
rin8n s8n i8n 1k
rlast8n s8n j8n 1k

* STAGE UNDER TEST
xstage vdd_stage 0 i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n i8p i8n vbn vbp trk trkb f0p f0n f1p f1n f2p f2n h0p h0n h1p h1n h2p h2n h3p h3n h4p h4n h5p h5n h6p h6n h7p h7n h8p h8n foldstage

* NEXT STAGE AS LOAD
xnext vdd_next 0 h0p h0n h1p h1n h2p h2n h3p h3n h4p h4n h5p h5n h6p h6n h7p h7n h8p h8n vbn vbp e0p e0n e1p e1n e2p e2n foldlast

* LAST STAGE ON THE EMULATED INPUTS
xlast vdd_last 0 j0p j0n j1p j1n j2p j2n j3p j3n j4p j4n j5p j5n j6p j6n j7p j7n j8p j8n vbn vbp g0p g0n g1p g1n g2p g2n foldlast

.save v(u)
+ v(i0p) v(i0n) v(i1p) v(i1n) v(i2p) v(i2n) v(i3p) v(i3n)
+ v(i4p) v(i4n) v(i5p) v(i5n) v(i6p) v(i6n) v(i7p) v(i7n)
+ v(i8p) v(i8n) v(f0p) v(xstage.r1p) v(xstage.r2p) v(f1p) v(xstage.r4p) v(xstage.r5p)
+ v(f2p) v(xstage.r7p) v(xstage.r8p) v(f0n) v(xstage.r1n) v(xstage.r2n) v(f1n) v(xstage.r4n)
+ v(xstage.r5n) v(f2n) v(xstage.r7n) v(xstage.r8n) v(h0p) v(h0n) v(h1p) v(h1n)
+ v(h2p) v(h2n) v(h3p) v(h3n) v(h4p) v(h4n) v(h5p) v(h5n)
+ v(h6p) v(h6n) v(h7p) v(h7n) v(h8p) v(h8n) v(g0p) v(g0n)
+ v(g1p) v(g1n) v(g2p) v(g2n) v(xstage.xfold0.tail_a) v(xnext.xfold0.tail_a) v(xlast.xfold0.tail_a) v(xnext.xfold0.tail_b)
+ vstage#branch vnext#branch vlast#branch

.control
set num_threads=1

* DC SWEEP OVER ONE PERIOD OF U
dc vu -0.00925926 0.99074074 0.000925926

let ring0 = v(f0p)-v(f0n)
let held0 = v(h0p)-v(h0n)
let in0 = v(i0p)-v(i0n)
let ring1 = v(xstage.r1p)-v(xstage.r1n)
let held1 = v(h1p)-v(h1n)
let in1 = v(i1p)-v(i1n)
let ring2 = v(xstage.r2p)-v(xstage.r2n)
let held2 = v(h2p)-v(h2n)
let in2 = v(i2p)-v(i2n)
let ring3 = v(f1p)-v(f1n)
let held3 = v(h3p)-v(h3n)
let in3 = v(i3p)-v(i3n)
let ring4 = v(xstage.r4p)-v(xstage.r4n)
let held4 = v(h4p)-v(h4n)
let in4 = v(i4p)-v(i4n)
let ring5 = v(xstage.r5p)-v(xstage.r5n)
let held5 = v(h5p)-v(h5n)
let in5 = v(i5p)-v(i5n)
let ring6 = v(f2p)-v(f2n)
let held6 = v(h6p)-v(h6n)
let in6 = v(i6p)-v(i6n)
let ring7 = v(xstage.r7p)-v(xstage.r7n)
let held7 = v(h7p)-v(h7n)
let in7 = v(i7p)-v(i7n)
let ring8 = v(xstage.r8p)-v(xstage.r8n)
let held8 = v(h8p)-v(h8n)
let in8 = v(i8p)-v(i8n)
let last0 = v(g0p)-v(g0n)
let last1 = v(g1p)-v(g1n)
let last2 = v(g2p)-v(g2n)

* FOLDER CROSSINGS
echo
echo "foldstage folders: crossing positions in u, ideal k*(1/18)"
let worst_position = 0
let worst_spacing = 0
let previous = -1
let k = 0
let m = 1
repeat 6
  foreach node ring0 ring3 ring6
    let c = -99
    meas dc c when $node=0 cross=$&m
    if c < -98
      echo "FAIL foldstage folders: crossing $&m of $node not found"
    end
    let position = abs(c - k*(1/18))/(1/18)
    if position > worst_position
      let worst_position = position
    end
    if k > 0
      let gap = abs(c - previous - (1/18))/(1/18)
      if gap > worst_spacing
        let worst_spacing = gap
      end
    end
    echo "  $node crossing $&m at u = $&c"
    let previous = c
    let k = k + 1
  end
  let m = m + 1
end
echo "foldstage folders: $&k crossings, largest position error $&worst_position and largest spacing error $&worst_spacing of the spacing"

* RING CROSSINGS
echo
echo "foldstage ring: crossing positions in u, ideal k*(1/54)"
let worst_position = 0
let worst_spacing = 0
let previous = -1
let k = 0
let m = 1
repeat 6
  foreach node ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring8
    let c = -99
    meas dc c when $node=0 cross=$&m
    if c < -98
      echo "FAIL foldstage ring: crossing $&m of $node not found"
    end
    let position = abs(c - k*(1/54))/(1/54)
    if position > worst_position
      let worst_position = position
    end
    if k > 0
      let gap = abs(c - previous - (1/54))/(1/54)
      if gap > worst_spacing
        let worst_spacing = gap
      end
    end
    echo "  $node crossing $&m at u = $&c"
    let previous = c
    let k = k + 1
  end
  let m = m + 1
end
echo "foldstage ring: $&k crossings, largest position error $&worst_position and largest spacing error $&worst_spacing of the spacing"

* HELD OUTPUT CROSSINGS
echo
echo "foldstage held outputs: crossing positions in u, ideal k*(1/54)"
let worst_position = 0
let worst_spacing = 0
let previous = -1
let k = 0
let m = 1
repeat 6
  foreach node held0 held1 held2 held3 held4 held5 held6 held7 held8
    let c = -99
    meas dc c when $node=0 cross=$&m
    if c < -98
      echo "FAIL foldstage held outputs: crossing $&m of $node not found"
    end
    let position = abs(c - k*(1/54))/(1/54)
    if position > worst_position
      let worst_position = position
    end
    if k > 0
      let gap = abs(c - previous - (1/54))/(1/54)
      if gap > worst_spacing
        let worst_spacing = gap
      end
    end
    echo "  $node crossing $&m at u = $&c"
    let previous = c
    let k = k + 1
  end
  let m = m + 1
end
echo "foldstage held outputs: $&k crossings, largest position error $&worst_position and largest spacing error $&worst_spacing of the spacing"

* LAST STAGE CROSSINGS
echo
echo "foldlast folders: crossing positions in u, ideal k*(1/18)"
let worst_position = 0
let worst_spacing = 0
let previous = -1
let k = 0
let m = 1
repeat 6
  foreach node last0 last1 last2
    let c = -99
    meas dc c when $node=0 cross=$&m
    if c < -98
      echo "FAIL foldlast folders: crossing $&m of $node not found"
    end
    let position = abs(c - k*(1/18))/(1/18)
    if position > worst_position
      let worst_position = position
    end
    if k > 0
      let gap = abs(c - previous - (1/18))/(1/18)
      if gap > worst_spacing
        let worst_spacing = gap
      end
    end
    echo "  $node crossing $&m at u = $&c"
    let previous = c
    let k = k + 1
  end
  let m = m + 1
end
echo "foldlast folders: $&k crossings, largest position error $&worst_position and largest spacing error $&worst_spacing of the spacing"

* GAIN AT THE FIRST CROSSING OF EACH FOLDER
echo
let gain_stage0 = deriv(ring0)/deriv(in0)
let gain_last0 = deriv(last0)/deriv(in0)
let gain_follow0 = deriv(held0)/deriv(ring0)
meas dc at0 when ring0=0 cross=1
meas dc gs0 find gain_stage0 at=at0
meas dc gf0 find gain_follow0 at=at0
meas dc al0 when last0=0 cross=1
meas dc gl0 find gain_last0 at=al0
echo "folder 0: foldstage gain $&gs0, follower gain $&gf0, foldlast gain $&gl0"
let gain_stage1 = deriv(ring3)/deriv(in1)
let gain_last1 = deriv(last1)/deriv(in1)
let gain_follow1 = deriv(held3)/deriv(ring3)
meas dc at1 when ring3=0 cross=1
meas dc gs1 find gain_stage1 at=at1
meas dc gf1 find gain_follow1 at=at1
meas dc al1 when last1=0 cross=1
meas dc gl1 find gain_last1 at=al1
echo "folder 1: foldstage gain $&gs1, follower gain $&gf1, foldlast gain $&gl1"
let gain_stage2 = deriv(ring6)/deriv(in2)
let gain_last2 = deriv(last2)/deriv(in2)
let gain_follow2 = deriv(held6)/deriv(ring6)
meas dc at2 when ring6=0 cross=1
meas dc gs2 find gain_stage2 at=at2
meas dc gf2 find gain_follow2 at=at2
meas dc al2 when last2=0 cross=1
meas dc gl2 find gain_last2 at=al2
echo "folder 2: foldstage gain $&gs2, follower gain $&gf2, foldlast gain $&gl2"

* SLOPES OF THE HELD OUTPUTS AT THEIR FIRST CROSSING
let slope0 = deriv(held0)
meas dc ah0 when held0=0 cross=1
meas dc sh0 find slope0 at=ah0
let slope1 = deriv(held1)
meas dc ah1 when held1=0 cross=1
meas dc sh1 find slope1 at=ah1
let slope2 = deriv(held2)
meas dc ah2 when held2=0 cross=1
meas dc sh2 find slope2 at=ah2
let slope3 = deriv(held3)
meas dc ah3 when held3=0 cross=1
meas dc sh3 find slope3 at=ah3
let slope4 = deriv(held4)
meas dc ah4 when held4=0 cross=1
meas dc sh4 find slope4 at=ah4
let slope5 = deriv(held5)
meas dc ah5 when held5=0 cross=1
meas dc sh5 find slope5 at=ah5
let slope6 = deriv(held6)
meas dc ah6 when held6=0 cross=1
meas dc sh6 find slope6 at=ah6
let slope7 = deriv(held7)
meas dc ah7 when held7=0 cross=1
meas dc sh7 find slope7 at=ah7
let slope8 = deriv(held8)
meas dc ah8 when held8=0 cross=1
meas dc sh8 find slope8 at=ah8

* LEVELS AND HEADROOM
echo
let common0 = (v(f0p)+v(f0n))/2
meas dc cm0 avg common0
meas dc top0 max ring0
meas dc bottom0 min ring0
let swing0 = top0 - bottom0
echo "folder 0: common mode $&cm0 V, swing $&swing0 V p-p differential"
let common1 = (v(f1p)+v(f1n))/2
meas dc cm1 avg common1
meas dc top1 max ring3
meas dc bottom1 min ring3
let swing1 = top1 - bottom1
echo "folder 1: common mode $&cm1 V, swing $&swing1 V p-p differential"
let common2 = (v(f2p)+v(f2n))/2
meas dc cm2 avg common2
meas dc top2 max ring6
meas dc bottom2 min ring6
let swing2 = top2 - bottom2
echo "folder 2: common mode $&cm2 V, swing $&swing2 V p-p differential"
let common_held = (v(h0p)+v(h0n))/2
meas dc cmh avg common_held
let common_last = (v(g0p)+v(g0n))/2
meas dc cml avg common_last
meas dc tail_stage min v(xstage.xfold0.tail_a)
meas dc tail_next min v(xnext.xfold0.tail_a)
meas dc tail_last min v(xlast.xfold0.tail_a)
echo "held output common mode $&cmh V, foldlast output common mode $&cml V"
echo "lowest tail node: foldstage $&tail_stage V (inputs at 0.75 V), next foldlast $&tail_next V (on the held outputs), foldlast $&tail_last V"
meas dc istage avg vstage#branch
meas dc inext avg vnext#branch
meas dc ilast avg vlast#branch
echo "supply current, followers tracking: foldstage $&istage A, foldlast $&inext A and $&ilast A (negative into VDD)"

* REFERENCE LEVELS FOR THE SETTLING RUN
* Values are taken from the sweep and kept as variables, because vectors do not carry over to the transient plot.
meas dc ref_a0 find held0 at=0.018518519
set final_a0 = $&ref_a0
meas dc ref_a1 find held1 at=0.018518519
set final_a1 = $&ref_a1
meas dc ref_a2 find held2 at=0.018518519
set final_a2 = $&ref_a2
meas dc ref_a3 find held3 at=0.018518519
set final_a3 = $&ref_a3
meas dc ref_a4 find held4 at=0.018518519
set final_a4 = $&ref_a4
meas dc ref_a5 find held5 at=0.018518519
set final_a5 = $&ref_a5
meas dc ref_a6 find held6 at=0.018518519
set final_a6 = $&ref_a6
meas dc ref_a7 find held7 at=0.018518519
set final_a7 = $&ref_a7
meas dc ref_a8 find held8 at=0.018518519
set final_a8 = $&ref_a8
meas dc ref_b0 find held0 at=0.250000000
set final_b0 = $&ref_b0
meas dc ref_b1 find held1 at=0.250000000
set final_b1 = $&ref_b1
meas dc ref_b2 find held2 at=0.250000000
set final_b2 = $&ref_b2
meas dc ref_b3 find held3 at=0.250000000
set final_b3 = $&ref_b3
meas dc ref_b4 find held4 at=0.250000000
set final_b4 = $&ref_b4
meas dc ref_b5 find held5 at=0.250000000
set final_b5 = $&ref_b5
meas dc ref_b6 find held6 at=0.250000000
set final_b6 = $&ref_b6
meas dc ref_b7 find held7 at=0.250000000
set final_b7 = $&ref_b7
meas dc ref_b8 find held8 at=0.250000000
set final_b8 = $&ref_b8
meas dc ref_c0 find held0 at=0.574074074
set final_c0 = $&ref_c0
meas dc ref_c1 find held1 at=0.574074074
set final_c1 = $&ref_c1
meas dc ref_c2 find held2 at=0.574074074
set final_c2 = $&ref_c2
meas dc ref_c3 find held3 at=0.574074074
set final_c3 = $&ref_c3
meas dc ref_c4 find held4 at=0.574074074
set final_c4 = $&ref_c4
meas dc ref_c5 find held5 at=0.574074074
set final_c5 = $&ref_c5
meas dc ref_c6 find held6 at=0.574074074
set final_c6 = $&ref_c6
meas dc ref_c7 find held7 at=0.574074074
set final_c7 = $&ref_c7
meas dc ref_c8 find held8 at=0.574074074
set final_c8 = $&ref_c8
set slope0 = $&sh0
set slope1 = $&sh1
set slope2 = $&sh2
set slope3 = $&sh3
set slope4 = $&sh4
set slope5 = $&sh5
set slope6 = $&sh6
set slope7 = $&sh7
set slope8 = $&sh8

* SETTLING
tran 10p 40n
echo
echo "settling error in held outputs, as a fraction of the 1/54 ring spacing in u"
let worst_track = 0
let worst_hold = 0
meas tran end_a0 find v(h0p) at=14.5n
meas tran endn_a0 find v(h0n) at=14.5n
meas tran hold_a0 find v(h0p) at=17.0n
meas tran holdn_a0 find v(h0n) at=17.0n
let track_error = abs(end_a0 - endn_a0 - $final_a0)/abs($slope0)*54
let hold_error = abs(hold_a0 - holdn_a0 - $final_a0)/abs($slope0)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_a1 find v(h1p) at=14.5n
meas tran endn_a1 find v(h1n) at=14.5n
meas tran hold_a1 find v(h1p) at=17.0n
meas tran holdn_a1 find v(h1n) at=17.0n
let track_error = abs(end_a1 - endn_a1 - $final_a1)/abs($slope1)*54
let hold_error = abs(hold_a1 - holdn_a1 - $final_a1)/abs($slope1)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_a2 find v(h2p) at=14.5n
meas tran endn_a2 find v(h2n) at=14.5n
meas tran hold_a2 find v(h2p) at=17.0n
meas tran holdn_a2 find v(h2n) at=17.0n
let track_error = abs(end_a2 - endn_a2 - $final_a2)/abs($slope2)*54
let hold_error = abs(hold_a2 - holdn_a2 - $final_a2)/abs($slope2)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_a3 find v(h3p) at=14.5n
meas tran endn_a3 find v(h3n) at=14.5n
meas tran hold_a3 find v(h3p) at=17.0n
meas tran holdn_a3 find v(h3n) at=17.0n
let track_error = abs(end_a3 - endn_a3 - $final_a3)/abs($slope3)*54
let hold_error = abs(hold_a3 - holdn_a3 - $final_a3)/abs($slope3)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_a4 find v(h4p) at=14.5n
meas tran endn_a4 find v(h4n) at=14.5n
meas tran hold_a4 find v(h4p) at=17.0n
meas tran holdn_a4 find v(h4n) at=17.0n
let track_error = abs(end_a4 - endn_a4 - $final_a4)/abs($slope4)*54
let hold_error = abs(hold_a4 - holdn_a4 - $final_a4)/abs($slope4)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_a5 find v(h5p) at=14.5n
meas tran endn_a5 find v(h5n) at=14.5n
meas tran hold_a5 find v(h5p) at=17.0n
meas tran holdn_a5 find v(h5n) at=17.0n
let track_error = abs(end_a5 - endn_a5 - $final_a5)/abs($slope5)*54
let hold_error = abs(hold_a5 - holdn_a5 - $final_a5)/abs($slope5)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_a6 find v(h6p) at=14.5n
meas tran endn_a6 find v(h6n) at=14.5n
meas tran hold_a6 find v(h6p) at=17.0n
meas tran holdn_a6 find v(h6n) at=17.0n
let track_error = abs(end_a6 - endn_a6 - $final_a6)/abs($slope6)*54
let hold_error = abs(hold_a6 - holdn_a6 - $final_a6)/abs($slope6)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_a7 find v(h7p) at=14.5n
meas tran endn_a7 find v(h7n) at=14.5n
meas tran hold_a7 find v(h7p) at=17.0n
meas tran holdn_a7 find v(h7n) at=17.0n
let track_error = abs(end_a7 - endn_a7 - $final_a7)/abs($slope7)*54
let hold_error = abs(hold_a7 - holdn_a7 - $final_a7)/abs($slope7)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_a8 find v(h8p) at=14.5n
meas tran endn_a8 find v(h8n) at=14.5n
meas tran hold_a8 find v(h8p) at=17.0n
meas tran holdn_a8 find v(h8n) at=17.0n
let track_error = abs(end_a8 - endn_a8 - $final_a8)/abs($slope8)*54
let hold_error = abs(hold_a8 - holdn_a8 - $final_a8)/abs($slope8)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
echo "step to u = 1/54: worst so far, end of track $&worst_track, in hold $&worst_hold"
meas tran end_b0 find v(h0p) at=24.5n
meas tran endn_b0 find v(h0n) at=24.5n
meas tran hold_b0 find v(h0p) at=27.0n
meas tran holdn_b0 find v(h0n) at=27.0n
let track_error = abs(end_b0 - endn_b0 - $final_b0)/abs($slope0)*54
let hold_error = abs(hold_b0 - holdn_b0 - $final_b0)/abs($slope0)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_b1 find v(h1p) at=24.5n
meas tran endn_b1 find v(h1n) at=24.5n
meas tran hold_b1 find v(h1p) at=27.0n
meas tran holdn_b1 find v(h1n) at=27.0n
let track_error = abs(end_b1 - endn_b1 - $final_b1)/abs($slope1)*54
let hold_error = abs(hold_b1 - holdn_b1 - $final_b1)/abs($slope1)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_b2 find v(h2p) at=24.5n
meas tran endn_b2 find v(h2n) at=24.5n
meas tran hold_b2 find v(h2p) at=27.0n
meas tran holdn_b2 find v(h2n) at=27.0n
let track_error = abs(end_b2 - endn_b2 - $final_b2)/abs($slope2)*54
let hold_error = abs(hold_b2 - holdn_b2 - $final_b2)/abs($slope2)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_b3 find v(h3p) at=24.5n
meas tran endn_b3 find v(h3n) at=24.5n
meas tran hold_b3 find v(h3p) at=27.0n
meas tran holdn_b3 find v(h3n) at=27.0n
let track_error = abs(end_b3 - endn_b3 - $final_b3)/abs($slope3)*54
let hold_error = abs(hold_b3 - holdn_b3 - $final_b3)/abs($slope3)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_b4 find v(h4p) at=24.5n
meas tran endn_b4 find v(h4n) at=24.5n
meas tran hold_b4 find v(h4p) at=27.0n
meas tran holdn_b4 find v(h4n) at=27.0n
let track_error = abs(end_b4 - endn_b4 - $final_b4)/abs($slope4)*54
let hold_error = abs(hold_b4 - holdn_b4 - $final_b4)/abs($slope4)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_b5 find v(h5p) at=24.5n
meas tran endn_b5 find v(h5n) at=24.5n
meas tran hold_b5 find v(h5p) at=27.0n
meas tran holdn_b5 find v(h5n) at=27.0n
let track_error = abs(end_b5 - endn_b5 - $final_b5)/abs($slope5)*54
let hold_error = abs(hold_b5 - holdn_b5 - $final_b5)/abs($slope5)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_b6 find v(h6p) at=24.5n
meas tran endn_b6 find v(h6n) at=24.5n
meas tran hold_b6 find v(h6p) at=27.0n
meas tran holdn_b6 find v(h6n) at=27.0n
let track_error = abs(end_b6 - endn_b6 - $final_b6)/abs($slope6)*54
let hold_error = abs(hold_b6 - holdn_b6 - $final_b6)/abs($slope6)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_b7 find v(h7p) at=24.5n
meas tran endn_b7 find v(h7n) at=24.5n
meas tran hold_b7 find v(h7p) at=27.0n
meas tran holdn_b7 find v(h7n) at=27.0n
let track_error = abs(end_b7 - endn_b7 - $final_b7)/abs($slope7)*54
let hold_error = abs(hold_b7 - holdn_b7 - $final_b7)/abs($slope7)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_b8 find v(h8p) at=24.5n
meas tran endn_b8 find v(h8n) at=24.5n
meas tran hold_b8 find v(h8p) at=27.0n
meas tran holdn_b8 find v(h8n) at=27.0n
let track_error = abs(end_b8 - endn_b8 - $final_b8)/abs($slope8)*54
let hold_error = abs(hold_b8 - holdn_b8 - $final_b8)/abs($slope8)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
echo "step to u = 0.25: worst so far, end of track $&worst_track, in hold $&worst_hold"
meas tran end_c0 find v(h0p) at=34.5n
meas tran endn_c0 find v(h0n) at=34.5n
meas tran hold_c0 find v(h0p) at=37.0n
meas tran holdn_c0 find v(h0n) at=37.0n
let track_error = abs(end_c0 - endn_c0 - $final_c0)/abs($slope0)*54
let hold_error = abs(hold_c0 - holdn_c0 - $final_c0)/abs($slope0)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_c1 find v(h1p) at=34.5n
meas tran endn_c1 find v(h1n) at=34.5n
meas tran hold_c1 find v(h1p) at=37.0n
meas tran holdn_c1 find v(h1n) at=37.0n
let track_error = abs(end_c1 - endn_c1 - $final_c1)/abs($slope1)*54
let hold_error = abs(hold_c1 - holdn_c1 - $final_c1)/abs($slope1)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_c2 find v(h2p) at=34.5n
meas tran endn_c2 find v(h2n) at=34.5n
meas tran hold_c2 find v(h2p) at=37.0n
meas tran holdn_c2 find v(h2n) at=37.0n
let track_error = abs(end_c2 - endn_c2 - $final_c2)/abs($slope2)*54
let hold_error = abs(hold_c2 - holdn_c2 - $final_c2)/abs($slope2)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_c3 find v(h3p) at=34.5n
meas tran endn_c3 find v(h3n) at=34.5n
meas tran hold_c3 find v(h3p) at=37.0n
meas tran holdn_c3 find v(h3n) at=37.0n
let track_error = abs(end_c3 - endn_c3 - $final_c3)/abs($slope3)*54
let hold_error = abs(hold_c3 - holdn_c3 - $final_c3)/abs($slope3)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_c4 find v(h4p) at=34.5n
meas tran endn_c4 find v(h4n) at=34.5n
meas tran hold_c4 find v(h4p) at=37.0n
meas tran holdn_c4 find v(h4n) at=37.0n
let track_error = abs(end_c4 - endn_c4 - $final_c4)/abs($slope4)*54
let hold_error = abs(hold_c4 - holdn_c4 - $final_c4)/abs($slope4)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_c5 find v(h5p) at=34.5n
meas tran endn_c5 find v(h5n) at=34.5n
meas tran hold_c5 find v(h5p) at=37.0n
meas tran holdn_c5 find v(h5n) at=37.0n
let track_error = abs(end_c5 - endn_c5 - $final_c5)/abs($slope5)*54
let hold_error = abs(hold_c5 - holdn_c5 - $final_c5)/abs($slope5)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_c6 find v(h6p) at=34.5n
meas tran endn_c6 find v(h6n) at=34.5n
meas tran hold_c6 find v(h6p) at=37.0n
meas tran holdn_c6 find v(h6n) at=37.0n
let track_error = abs(end_c6 - endn_c6 - $final_c6)/abs($slope6)*54
let hold_error = abs(hold_c6 - holdn_c6 - $final_c6)/abs($slope6)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_c7 find v(h7p) at=34.5n
meas tran endn_c7 find v(h7n) at=34.5n
meas tran hold_c7 find v(h7p) at=37.0n
meas tran holdn_c7 find v(h7n) at=37.0n
let track_error = abs(end_c7 - endn_c7 - $final_c7)/abs($slope7)*54
let hold_error = abs(hold_c7 - holdn_c7 - $final_c7)/abs($slope7)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
meas tran end_c8 find v(h8p) at=34.5n
meas tran endn_c8 find v(h8n) at=34.5n
meas tran hold_c8 find v(h8p) at=37.0n
meas tran holdn_c8 find v(h8n) at=37.0n
let track_error = abs(end_c8 - endn_c8 - $final_c8)/abs($slope8)*54
let hold_error = abs(hold_c8 - holdn_c8 - $final_c8)/abs($slope8)*54
if track_error > worst_track
  let worst_track = track_error
end
if hold_error > worst_hold
  let worst_hold = hold_error
end
echo "step to u = 0.5+4/54: worst so far, end of track $&worst_track, in hold $&worst_hold"
let node_track = abs(end_a1 - endn_a1 - $final_a1)/abs($slope1)*54
let node_hold = abs(hold_a1 - holdn_a1 - $final_a1)/abs($slope1)*54
echo "held output 1 at its own crossing after the step from u = 0.5: end of track $&node_track, in hold $&node_hold"
meas tran itran avg vstage#branch from=10n to=40n
echo "foldstage supply current, clocked: $&itran A"
.endc

.end
