docfin sine150: 20.3125 MHz full-scale sine, 96 samples (13 input periods) at 150 MS/s
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/docfin_core.spice
.param vdd=1.8
.param period=6.6667n

* SUPPLY
vdd vdd 0 {vdd}

* INPUT, 25 OHM PER SIDE
vsrcp srcp 0 sin(0.3 0.25 20.3125meg 0 0 0)
vsrcn srcn 0 sin(0.3 -0.25 20.3125meg 0 0 0)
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

* CLOCK, RISING EDGES AT 1 NS + N PERIODS OF 6.667 NS
vclk clks 0 pulse(0 {vdd} 0.95n 80p 80p {period/2-80p} {period})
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

* DECODER
* docfin_digital in Icarus (make rtl builds the .vvp). The first node of each vector is its most
* significant bit. Every bridge and the model get 1 ps in place of their 1 ns default delays, and
* reset is released before the first sample is registered.
vrst rstn 0 pwl(0 0 3.5n 0 3.6n {vdd})
abits [clk rstn c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [dclk drstn dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adigital [dclk drstn dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 dovr] docfin_digital
.model docfin_digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/docfin_digital.vvp"] delay=1p
alevels [ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 dovr] [dout6 dout5 dout4 dout3 dout2 dout1 dout0 ovr] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

.tran 50p 700n

.control
set num_threads=1
save v(srcp) v(srcn) v(vrefp) v(vrefn) v(vdd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(ovr) i(vdd)
run
meas tran supply_current avg i(vdd) from=27.7n to=667n
meas tran supply_volts avg v(vdd) from=27.7n to=667n
let power_mw = -supply_current*supply_volts*1000
print power_mw
linearize v(srcp) v(srcn) v(vrefp) v(vrefn) v(vdd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(ovr)
set wr_vecnames
set wr_singlescale
wrdata capture.txt v(srcp) v(srcn) v(vrefp) v(vrefn) v(vdd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(ovr)
rusage time
.endc
.end
