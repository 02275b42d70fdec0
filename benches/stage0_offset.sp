docfin stage0_offset: stage 0 with its ladders and T/H, slow input ramp up and down, mid trim code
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
* A ramp of 0.062 mV/ns up and back stands in for a DC sweep, which needs gmin stepping at
* nearly every point of this chain. The lag of the two directions cancels in their mean.
vsrcp srcp 0 pwl(0 -0.01 20u 0.61 40u -0.01)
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
xladder vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 vbn vbp pm1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 nm1 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 looptop looptop loopbottom loopbottom refladder
xstage0 vdd 0 thp thn pm1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 nm1 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vbn vbp trk trkb vdd f0p f0n f1p f1n f2p f2n a1p a1n a4p a4n a7p a7n h0p h0n h1p h1n h2p h2n h3p h3n h4p h4n h5p h5n h6p h6n h7p h7n h8p h8n stage0

* NEXT STAGE AND COMPARATORS AS LOADS
xstage1 vdd 0 h0p h0n h1p h1n h2p h2n h3p h3n h4p h4n h5p h5n h6p h6n h7p h7n h8p h8n vbn vbp trk trkb g0p g0n g1p g1n g2p g2n k0p k0n k1p k1n k2p k2n k3p k3n k4p k4n k5p k5n k6p k6n k7p k7n k8p k8n foldstage
xlo vdd 0 a1p a1n strobe q0 qb0 strongarm
xm0 vdd 0 a4p a4n strobe q1 qb1 strongarm
xhi vdd 0 a7p a7n strobe q2 qb2 strongarm
xt0 vdd 0 f0p f0n strobe q3 qb3 strongarm
xm1 vdd 0 f1p f1n strobe q4 qb4 strongarm
xb0 vdd 0 f2p f2n strobe q5 qb5 strongarm

.tran 20n 40u

.control
set num_threads=1
save v(x) v(f0p) v(f0n) v(f1p) v(f1n) v(f2p) v(f2n) v(thp) v(thn)
run
set wr_vecnames
set wr_singlescale
wrdata sweep.txt v(x) v(f0p) v(f0n) v(f1p) v(f1n) v(f2p) v(f2n) v(thp) v(thn)
rusage time
.endc
.end
