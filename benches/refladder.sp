refladder: reference ladders, trim and full-scale match to the T/H
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vrefp=0.55
.param vrefn=0.05
.csparam vdd={vdd}
.csparam vincm={(vrefp+vrefn)/2}
.csparam halfscale={vrefp-vrefn}
.include ../spice/refladder.spice
.include ../spice/th.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vdd_th vdd_th 0 {vdd}

* BIAS STAND-IN
ibn vdd_bench vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
ibp vbp 0 10u
xbp vbp vbp vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* REFERENCES AND TRIM CODE
vrefp refp_src 0 {vrefp}
vrefn refn_src 0 {vrefn}
rrefp refp_src vrefp 50
rrefn refn_src vrefn 50
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
vtrim3 trim3_src 0 0
vtrim4 trim4_src 0 {vdd}
rtrim0 trim0_src trim0 50
rtrim1 trim1_src trim1 50
rtrim2 trim2_src trim2 50
rtrim3 trim3_src trim3 50
rtrim4 trim4_src trim4 50

* LADDERS
xref vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 vbn vbp
+ pm1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 nm1 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 looptop looptop loopbottom loopbottom refladder

* PREAMPLIFIER GATE LOADS
cpm1 pm1 0 20f
cp0 p0 0 20f
cp1 p1 0 20f
cp2 p2 0 20f
cp3 p3 0 20f
cp4 p4 0 20f
cp5 p5 0 20f
cp6 p6 0 20f
cp7 p7 0 20f
cp8 p8 0 20f
cp9 p9 0 20f
cnm1 nm1 0 20f
cn0 n0 0 20f
cn1 n1 0 20f
cn2 n2 0 20f
cn3 n3 0 20f
cn4 n4 0 20f
cn5 n5 0 20f
cn6 n6 0 20f
cn7 n7 0 20f
cn8 n8 0 20f
cn9 n9 0 20f

* KICK ON A MID TAP
vkick kick_src 0 pulse(0 0.17 1n 50p 50p 20n 40n)
ckick kick_src p4 5f

* T/H TRACKING A DC INPUT
vinp inp_src 0 {vrefp}
vinn inn_src 0 {vrefn}
rinp inp_src inp 25
rinn inn_src inn 25
vpb pb 0 {vdd}
vpbb pbb 0 0
xth vdd_th 0 inp inn pb pbb vbp thp thn th
cthp thp 0 0.3p
cthn thn 0 0.3p

.control
set num_threads=1
save v(pm1) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9)
save v(nm1) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9)
save v(thp) v(thn) v(vrefp) v(xref.ptop) v(xref.pbottom) v(xref.ntop) v(xref.nbottom) i(vdd)
save @m.xref.xlpsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xref.xlpsource.msky130_fd_pr__pfet_01v8[id]

* TRIM CODES
foreach code 0 16 31
  let remaining = $code
  set bit = 0
  repeat 5
    let level = (remaining - 2 * floor(remaining / 2)) * vdd
    alter vtrim$bit dc = $&level
    let remaining = floor(remaining / 2)
    let nextbit = $bit + 1
    set bit = "$&nextbit"
  end
  op
  if v(vrefp) < 0.1
    echo "refladder: operating point failed at code $code"
    quit 1
  end
  let diffs = vector(11)
  let diffs[0] = v(pm1) - v(n9)
  let diffs[1] = v(p0) - v(n8)
  let diffs[2] = v(p1) - v(n7)
  let diffs[3] = v(p2) - v(n6)
  let diffs[4] = v(p3) - v(n5)
  let diffs[5] = v(p4) - v(n4)
  let diffs[6] = v(p5) - v(n3)
  let diffs[7] = v(p6) - v(n2)
  let diffs[8] = v(p7) - v(n1)
  let diffs[9] = v(p8) - v(n0)
  let diffs[10] = v(p9) - v(nm1)
  let index = 0
  foreach k m1 0 1 2 3 4 5 6 7 8 9
    let value = diffs[index] * 1e3
    echo "diff_code{$code}_k{$k}_mv = $&value"
    let index = index + 1
  end
  let shift = mean(diffs)
  set shift_$code = "$&shift"
  if $code = 16
    let spacing_mv = (diffs[10] - diffs[0]) / 10 * 1e3
    echo "tap_spacing_mv = $&spacing_mv"
    foreach tap pm1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 nm1 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9
      let value = v($tap)
      echo "tap_{$tap}_v = $&value"
    end
    let offset_mv = shift * 1e3
    echo "mid_code_offset_mv = $&offset_mv"
    let supply_current_ua = -i(vdd) * 1e6
    echo "supply_current_ua = $&supply_current_ua"
    let top_headroom_p_v = vdd - v(p9)
    let top_headroom_n_v = vdd - v(n9)
    let source_vsd_v = vdd - v(p9)
    let source_margin_v = source_vsd_v - @m.xref.xlpsource.msky130_fd_pr__pfet_01v8[vdsat]
    echo "top_headroom_p_v = $&top_headroom_p_v"
    echo "top_headroom_n_v = $&top_headroom_n_v"
    echo "top_source_vsd_v = $&source_vsd_v"
    echo "top_source_margin_v = $&source_margin_v"
    let ladder_current_ua = @m.xref.xlpsource.msky130_fd_pr__pfet_01v8[id] * 1e6
    echo "ladder_current_ua = $&ladder_current_ua"
    let fullscale_p_top_mv = (v(thp) - v(xref.ptop)) * 1e3
    let fullscale_n_bottom_mv = (v(thn) - v(xref.nbottom)) * 1e3
    echo "fullscale_thp_minus_ptop_mv = $&fullscale_p_top_mv"
    echo "fullscale_thn_minus_nbottom_mv = $&fullscale_n_bottom_mv"
  end
end
let trim_step_mv = ($shift_31 - $shift_0) / 31 * 1e3
let trim_range_low_mv = ($shift_0 - $shift_16) * 1e3
let trim_range_high_mv = ($shift_31 - $shift_16) * 1e3
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_low_mv = $&trim_range_low_mv"
echo "trim_range_high_mv = $&trim_range_high_mv"

* NEGATIVE FULL SCALE AT MID CODE
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = $&vdd
let lowp = vincm - halfscale / 2
let lown = vincm + halfscale / 2
alter vinp dc = $&lowp
alter vinn dc = $&lown
op
let fullscale_p_bottom_mv = (v(thp) - v(xref.pbottom)) * 1e3
let fullscale_n_top_mv = (v(thn) - v(xref.ntop)) * 1e3
echo "fullscale_thp_minus_pbottom_mv = $&fullscale_p_bottom_mv"
echo "fullscale_thn_minus_ntop_mv = $&fullscale_n_top_mv"

* KICKBACK
tran 5p 10n
let base = -10
let peak = -10
let after1 = -10
let after2 = -10
let after4 = -10
meas tran base find v(p4) at=0.9n
meas tran peak max v(p4) from=1n to=2n
meas tran after1 find v(p4) at=2n
meas tran after2 find v(p4) at=3n
meas tran after4 find v(p4) at=5n
if (base < 0) | (peak < 0) | (after1 < 0) | (after2 < 0) | (after4 < 0)
  echo "refladder: a kickback measure found no event"
  quit 1
end
let kick_peak_mv = (peak - base) * 1e3
let kick_1ns_mv = (after1 - base) * 1e3
let kick_2ns_mv = (after2 - base) * 1e3
let kick_4ns_mv = (after4 - base) * 1e3
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_after_1ns_mv = $&kick_1ns_mv"
echo "kick_after_2ns_mv = $&kick_2ns_mv"
echo "kick_after_4ns_mv = $&kick_4ns_mv"
.endc
.end
