docfin mismatch_ladder: ladder and replica follower part of the stage 0 midscale offset, mid trim code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/refladder.spice
.param vdd=1.8

* SUPPLY
vdd vdd 0 {vdd}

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

* BLOCKS
xbias vdd 0 vbn vbp bias
xladder vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 vbn vbp pm1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 nm1 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9
+ looptop looptop loopbottom loopbottom refladder

.control
set num_threads=1
save v(vrefp) v(p4) v(n4) v(xladder.ptop) v(xladder.pbottom) v(xladder.ntop) v(xladder.nbottom)
op
if v(vrefp) < 0.5
  echo "mismatch_ladder: operating point failed"
  quit 1
end

* PREAMPLIFIER 4 CROSSES WHERE THP - THN = P4 - N4
let ladder_mid_mv = 1000 * (v(p4) - v(n4))

* FULL-SCALE POINTS, T/H FOLLOWER LEVELS AT PLUS AND MINUS FULL SCALE
let fullscale_high_mv = 1000 * (v(xladder.ptop) - v(xladder.nbottom))
let fullscale_low_mv = 1000 * (v(xladder.pbottom) - v(xladder.ntop))

* DIVIDER AND END POINT PARTS OF LADDER_MID_MV
let pspan = v(xladder.ptop) - v(xladder.pbottom)
let nspan = v(xladder.ntop) - v(xladder.nbottom)
let pratio = (v(p4) - v(xladder.pbottom)) / pspan
let nratio = (v(n4) - v(xladder.nbottom)) / nspan
let ladder_divider_mv = 1000 * (pratio - nratio) * (pspan + nspan) / 2
let ladder_ends_mv = ladder_mid_mv - ladder_divider_mv

echo "ladder_mid_mv = $&ladder_mid_mv"
echo "ladder_divider_mv = $&ladder_divider_mv"
echo "ladder_ends_mv = $&ladder_ends_mv"
echo "fullscale_high_mv = $&fullscale_high_mv"
echo "fullscale_low_mv = $&fullscale_low_mv"
rusage time
.endc
.end
