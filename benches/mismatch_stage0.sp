docfin mismatch_stage0: stage 0 midscale offset split into its terms, ramp through midscale up and down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/th.spice
.include ../spice/refladder.spice
.include ../spice/swfollower.spice
.include ../spice/stage0.spice
.include ../spice/foldstage.spice
.include ../spice/strongarm.spice
.param vdd=1.8

* SUPPLY
vdd vdd 0 {vdd}

* INPUT, 25 OHM PER SIDE
* The ramp of stage0_offset (0.062 mV/ns up and back, so the lag cancels) over +-80 mV only.
vsrcp srcp 0 pwl(0 0.26 0.2u 0.26 2.78u 0.34 5.36u 0.26)
bsrcn srcn 0 v=0.6-v(srcp)
rsrcp srcp inp 25
rsrcn srcn inn 25
bx x 0 v=v(srcp)-v(srcn)
rx x 0 1meg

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

* PHASES HELD IN TRACK, STROBES LOW
vtrack trk 0 {vdd}
vtrackb trkb 0 0
vstrobe strobe 0 0

* BLOCKS
xbias vdd 0 vbn vbp bias
xth vdd 0 inp inn trk trkb vbp thp thn th
xladder vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 vbn vbp pm1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 nm1 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9
+ looptop looptop loopbottom loopbottom refladder
xstage0 vdd 0 thp thn pm1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 nm1 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vbn vbp trk trkb vdd f0p f0n f1p f1n f2p f2n a1p a1n a4p a4n a7p a7n h0p h0n h1p h1n h2p h2n h3p h3n h4p h4n h5p h5n h6p h6n h7p h7n h8p h8n stage0

* NEXT STAGE AND COMPARATORS AS LOADS
xstage1 vdd 0 h0p h0n h1p h1n h2p h2n h3p h3n h4p h4n h5p h5n h6p h6n h7p h7n h8p h8n vbn vbp trk trkb g0p g0n g1p g1n g2p g2n k0p k0n k1p k1n k2p k2n k3p k3n k4p k4n k5p k5n k6p k6n k7p k7n k8p k8n foldstage
xlo vdd 0 a1p a1n strobe q0 qb0 strongarm
xm0 vdd 0 a4p a4n strobe q1 qb1 strongarm
xhi vdd 0 a7p a7n strobe q2 qb2 strongarm
xt0 vdd 0 f0p f0n strobe q3 qb3 strongarm
xm1 vdd 0 f1p f1n strobe q4 qb4 strongarm
xb0 vdd 0 f2p f2n strobe q5 qb5 strongarm

.tran 20n 5.36u

.control
set num_threads=1

* TAIL HEADROOM
* Vds over Vdsat of every preamplifier and folding-pair tail with x at -0.5 V and +0.5 V.
save v(xstage0.xprem1.sinp) @m.xstage0.xprem1.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xprem1.srefp) @m.xstage0.xprem1.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xprem1.sinn) @m.xstage0.xprem1.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xprem1.srefn) @m.xstage0.xprem1.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre0.sinp) @m.xstage0.xpre0.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre0.srefp) @m.xstage0.xpre0.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre0.sinn) @m.xstage0.xpre0.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre0.srefn) @m.xstage0.xpre0.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre1.sinp) @m.xstage0.xpre1.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre1.srefp) @m.xstage0.xpre1.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre1.sinn) @m.xstage0.xpre1.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre1.srefn) @m.xstage0.xpre1.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre2.sinp) @m.xstage0.xpre2.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre2.srefp) @m.xstage0.xpre2.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre2.sinn) @m.xstage0.xpre2.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre2.srefn) @m.xstage0.xpre2.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre3.sinp) @m.xstage0.xpre3.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre3.srefp) @m.xstage0.xpre3.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre3.sinn) @m.xstage0.xpre3.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre3.srefn) @m.xstage0.xpre3.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre4.sinp) @m.xstage0.xpre4.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre4.srefp) @m.xstage0.xpre4.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre4.sinn) @m.xstage0.xpre4.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre4.srefn) @m.xstage0.xpre4.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre5.sinp) @m.xstage0.xpre5.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre5.srefp) @m.xstage0.xpre5.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre5.sinn) @m.xstage0.xpre5.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre5.srefn) @m.xstage0.xpre5.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre6.sinp) @m.xstage0.xpre6.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre6.srefp) @m.xstage0.xpre6.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre6.sinn) @m.xstage0.xpre6.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre6.srefn) @m.xstage0.xpre6.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre7.sinp) @m.xstage0.xpre7.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre7.srefp) @m.xstage0.xpre7.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre7.sinn) @m.xstage0.xpre7.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre7.srefn) @m.xstage0.xpre7.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre8.sinp) @m.xstage0.xpre8.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre8.srefp) @m.xstage0.xpre8.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre8.sinn) @m.xstage0.xpre8.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre8.srefn) @m.xstage0.xpre8.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre9.sinp) @m.xstage0.xpre9.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre9.srefp) @m.xstage0.xpre9.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre9.sinn) @m.xstage0.xpre9.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xpre9.srefn) @m.xstage0.xpre9.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfoldm1.sleft) @m.xstage0.xfoldm1.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfoldm1.sright) @m.xstage0.xfoldm1.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold0.sleft) @m.xstage0.xfold0.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold0.sright) @m.xstage0.xfold0.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold1.sleft) @m.xstage0.xfold1.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold1.sright) @m.xstage0.xfold1.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold2.sleft) @m.xstage0.xfold2.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold2.sright) @m.xstage0.xfold2.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold3.sleft) @m.xstage0.xfold3.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold3.sright) @m.xstage0.xfold3.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold4.sleft) @m.xstage0.xfold4.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold4.sright) @m.xstage0.xfold4.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold5.sleft) @m.xstage0.xfold5.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold5.sright) @m.xstage0.xfold5.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold6.sleft) @m.xstage0.xfold6.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold6.sright) @m.xstage0.xfold6.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold7.sleft) @m.xstage0.xfold7.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold7.sright) @m.xstage0.xfold7.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold8.sleft) @m.xstage0.xfold8.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold8.sright) @m.xstage0.xfold8.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold9.sleft) @m.xstage0.xfold9.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xfold9.sright) @m.xstage0.xfold9.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xbalance0.sleft) @m.xstage0.xbalance0.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xbalance0.sright) @m.xstage0.xbalance0.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xbalance2.sleft) @m.xstage0.xbalance2.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]
save v(xstage0.xbalance2.sright) @m.xstage0.xbalance2.xtailright.msky130_fd_pr__nfet_01v8[vdsat]
dc vsrcp 0.05 0.55 0.5
let tail_margin = 10
let tail_margin = min(tail_margin, vecmin(v(xstage0.xprem1.sinp) - @m.xstage0.xprem1.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xprem1.srefp) - @m.xstage0.xprem1.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xprem1.sinn) - @m.xstage0.xprem1.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xprem1.srefn) - @m.xstage0.xprem1.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre0.sinp) - @m.xstage0.xpre0.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre0.srefp) - @m.xstage0.xpre0.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre0.sinn) - @m.xstage0.xpre0.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre0.srefn) - @m.xstage0.xpre0.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre1.sinp) - @m.xstage0.xpre1.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre1.srefp) - @m.xstage0.xpre1.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre1.sinn) - @m.xstage0.xpre1.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre1.srefn) - @m.xstage0.xpre1.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre2.sinp) - @m.xstage0.xpre2.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre2.srefp) - @m.xstage0.xpre2.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre2.sinn) - @m.xstage0.xpre2.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre2.srefn) - @m.xstage0.xpre2.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre3.sinp) - @m.xstage0.xpre3.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre3.srefp) - @m.xstage0.xpre3.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre3.sinn) - @m.xstage0.xpre3.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre3.srefn) - @m.xstage0.xpre3.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre4.sinp) - @m.xstage0.xpre4.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre4.srefp) - @m.xstage0.xpre4.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre4.sinn) - @m.xstage0.xpre4.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre4.srefn) - @m.xstage0.xpre4.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre5.sinp) - @m.xstage0.xpre5.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre5.srefp) - @m.xstage0.xpre5.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre5.sinn) - @m.xstage0.xpre5.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre5.srefn) - @m.xstage0.xpre5.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre6.sinp) - @m.xstage0.xpre6.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre6.srefp) - @m.xstage0.xpre6.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre6.sinn) - @m.xstage0.xpre6.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre6.srefn) - @m.xstage0.xpre6.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre7.sinp) - @m.xstage0.xpre7.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre7.srefp) - @m.xstage0.xpre7.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre7.sinn) - @m.xstage0.xpre7.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre7.srefn) - @m.xstage0.xpre7.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre8.sinp) - @m.xstage0.xpre8.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre8.srefp) - @m.xstage0.xpre8.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre8.sinn) - @m.xstage0.xpre8.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre8.srefn) - @m.xstage0.xpre8.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre9.sinp) - @m.xstage0.xpre9.xtailinp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre9.srefp) - @m.xstage0.xpre9.xtailrefp.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre9.sinn) - @m.xstage0.xpre9.xtailinn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xpre9.srefn) - @m.xstage0.xpre9.xtailrefn.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfoldm1.sleft) - @m.xstage0.xfoldm1.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfoldm1.sright) - @m.xstage0.xfoldm1.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold0.sleft) - @m.xstage0.xfold0.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold0.sright) - @m.xstage0.xfold0.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold1.sleft) - @m.xstage0.xfold1.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold1.sright) - @m.xstage0.xfold1.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold2.sleft) - @m.xstage0.xfold2.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold2.sright) - @m.xstage0.xfold2.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold3.sleft) - @m.xstage0.xfold3.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold3.sright) - @m.xstage0.xfold3.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold4.sleft) - @m.xstage0.xfold4.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold4.sright) - @m.xstage0.xfold4.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold5.sleft) - @m.xstage0.xfold5.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold5.sright) - @m.xstage0.xfold5.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold6.sleft) - @m.xstage0.xfold6.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold6.sright) - @m.xstage0.xfold6.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold7.sleft) - @m.xstage0.xfold7.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold7.sright) - @m.xstage0.xfold7.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold8.sleft) - @m.xstage0.xfold8.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold8.sright) - @m.xstage0.xfold8.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold9.sleft) - @m.xstage0.xfold9.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xfold9.sright) - @m.xstage0.xfold9.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xbalance0.sleft) - @m.xstage0.xbalance0.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xbalance0.sright) - @m.xstage0.xbalance0.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xbalance2.sleft) - @m.xstage0.xbalance2.xtailleft.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin = min(tail_margin, vecmin(v(xstage0.xbalance2.sright) - @m.xstage0.xbalance2.xtailright.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_margin_mv = 1000 * tail_margin
echo "tail_margin_mv = $&tail_margin_mv"
delete all

* RAMP THROUGH MIDSCALE
save v(x) v(thp) v(thn) v(p4) v(n4) v(a4p) v(a4n) v(f1p) v(f1n)
run
set wr_vecnames
set wr_singlescale
wrdata sweep.txt v(x) v(thp) v(thn) v(p4) v(n4) v(a4p) v(a4n) v(f1p) v(f1n)
rusage time
.endc
.end
