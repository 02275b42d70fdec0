docfin strobe_kick: comparator inputs through the hold edges, DC input of 37 mV
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/docfin_core.spice
.param vdd=1.8
.param period=10n

* SUPPLY
vdd vdd 0 {vdd}

* INPUT, 25 OHM PER SIDE
vsrcp srcp 0 0.3185
vsrcn srcn 0 0.2815
rsrcp srcp inp 25
rsrcn srcn inn 25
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

* CLOCK, RISING EDGES AT 1 NS + N PERIODS
vclk clks 0 pulse(0 {vdd} 0.95n 100p 100p {period/2-100p} {period})
rclk clks clk 50

rtrack 0 track 1k

xdut vdd 0 inp inn vrefp vrefn clk track trim0 trim1 trim2 trim3 trim4
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 docfin_core

* OUTPUT LOADS
cl0 c0 0 10f
cl1 c1 0 10f
cl2 c2 0 10f
cl3 c3 0 10f
cl4 c4 0 10f
cl5 c5 0 10f
cl6 c6 0 10f
cl7 c7 0 10f
cl8 c8 0 10f
cl9 c9 0 10f
cl10 c10 0 10f
cl11 c11 0 10f
cl12 c12 0 10f
cl13 c13 0 10f
cl14 c14 0 10f

.tran 20p 80n

.control
set num_threads=1
save v(xdut.a1p) v(xdut.a1n) v(xdut.a4p) v(xdut.a4n) v(xdut.a7p) v(xdut.a7n) v(xdut.s0f0p) v(xdut.s0f0n) v(xdut.s0f1p) v(xdut.s0f1n) v(xdut.s0f2p) v(xdut.s0f2n) v(xdut.s1f0p) v(xdut.s1f0n) v(xdut.s1f1p) v(xdut.s1f1n) v(xdut.s1f2p) v(xdut.s1f2n) v(xdut.s2f0p) v(xdut.s2f0n) v(xdut.s2f1p) v(xdut.s2f1n) v(xdut.s2f2p) v(xdut.s2f2n) v(xdut.s3f0p) v(xdut.s3f0n) v(xdut.s3f1p) v(xdut.s3f1n) v(xdut.s3f2p) v(xdut.s3f2n)
run
linearize v(xdut.a1p) v(xdut.a1n) v(xdut.a4p) v(xdut.a4n) v(xdut.a7p) v(xdut.a7n) v(xdut.s0f0p) v(xdut.s0f0n) v(xdut.s0f1p) v(xdut.s0f1n) v(xdut.s0f2p) v(xdut.s0f2n) v(xdut.s1f0p) v(xdut.s1f0n) v(xdut.s1f1p) v(xdut.s1f1n) v(xdut.s1f2p) v(xdut.s1f2n) v(xdut.s2f0p) v(xdut.s2f0n) v(xdut.s2f1p) v(xdut.s2f1n) v(xdut.s2f2p) v(xdut.s2f2n) v(xdut.s3f0p) v(xdut.s3f0n) v(xdut.s3f1p) v(xdut.s3f1n) v(xdut.s3f2p) v(xdut.s3f2n)
set wr_vecnames
set wr_singlescale
wrdata capture.txt v(xdut.a1p) v(xdut.a1n) v(xdut.a4p) v(xdut.a4n) v(xdut.a7p) v(xdut.a7n) v(xdut.s0f0p) v(xdut.s0f0n) v(xdut.s0f1p) v(xdut.s0f1n) v(xdut.s0f2p) v(xdut.s0f2n) v(xdut.s1f0p) v(xdut.s1f0n) v(xdut.s1f1p) v(xdut.s1f1n) v(xdut.s1f2p) v(xdut.s1f2n) v(xdut.s2f0p) v(xdut.s2f0n) v(xdut.s2f1p) v(xdut.s2f1n) v(xdut.s2f2p) v(xdut.s2f2n) v(xdut.s3f0p) v(xdut.s3f0n) v(xdut.s3f1p) v(xdut.s3f1n) v(xdut.s3f2p) v(xdut.s3f2n)
rusage time
.endc
.end
