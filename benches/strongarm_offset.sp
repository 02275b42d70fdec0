strongarm offset bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../spice/strongarm.spice
.option seed=1

* SUPPLY
vdd vdd 0 1.8

* STROBE
* 500 MHz, rising at 1 ns + 2k ns. A 0.1 mV input is decided within 0.6 ns at tt.
vclk clk_source 0 pulse(0 1.8 1n 50p 50p 0.95n 2n)
rclk clk_source clk 50

* INPUT
* -25 mV to +25 mV over 200 ns at 1.4 V, 0.5 mV a strobe
vdiff diff 0 pwl(0 -25m 200n 25m)
bsp inp 0 v=1.4+0.5*v(diff)
bsn inn 0 v=1.4-0.5*v(diff)

* COMPARATORS
* Every instance draws its own mismatch.
xcomp0 vdd 0 inp inn clk q0 qb0 strongarm
xcomp1 vdd 0 inp inn clk q1 qb1 strongarm
xcomp2 vdd 0 inp inn clk q2 qb2 strongarm
xcomp3 vdd 0 inp inn clk q3 qb3 strongarm
xcomp4 vdd 0 inp inn clk q4 qb4 strongarm
xcomp5 vdd 0 inp inn clk q5 qb5 strongarm
xcomp6 vdd 0 inp inn clk q6 qb6 strongarm
xcomp7 vdd 0 inp inn clk q7 qb7 strongarm
xcomp8 vdd 0 inp inn clk q8 qb8 strongarm
xcomp9 vdd 0 inp inn clk q9 qb9 strongarm
xcomp10 vdd 0 inp inn clk q10 qb10 strongarm
xcomp11 vdd 0 inp inn clk q11 qb11 strongarm
xcomp12 vdd 0 inp inn clk q12 qb12 strongarm
xcomp13 vdd 0 inp inn clk q13 qb13 strongarm
xcomp14 vdd 0 inp inn clk q14 qb14 strongarm
xcomp15 vdd 0 inp inn clk q15 qb15 strongarm
xcomp16 vdd 0 inp inn clk q16 qb16 strongarm
xcomp17 vdd 0 inp inn clk q17 qb17 strongarm
xcomp18 vdd 0 inp inn clk q18 qb18 strongarm
xcomp19 vdd 0 inp inn clk q19 qb19 strongarm
xcomp20 vdd 0 inp inn clk q20 qb20 strongarm
xcomp21 vdd 0 inp inn clk q21 qb21 strongarm
xcomp22 vdd 0 inp inn clk q22 qb22 strongarm
xcomp23 vdd 0 inp inn clk q23 qb23 strongarm
xcomp24 vdd 0 inp inn clk q24 qb24 strongarm
xcomp25 vdd 0 inp inn clk q25 qb25 strongarm
xcomp26 vdd 0 inp inn clk q26 qb26 strongarm
xcomp27 vdd 0 inp inn clk q27 qb27 strongarm
xcomp28 vdd 0 inp inn clk q28 qb28 strongarm
xcomp29 vdd 0 inp inn clk q29 qb29 strongarm

cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
cq16 q16 0 10f
cq17 q17 0 10f
cq18 q18 0 10f
cq19 q19 0 10f
cq20 q20 0 10f
cq21 q21 0 10f
cq22 q22 0 10f
cq23 q23 0 10f
cq24 q24 0 10f
cq25 q25 0 10f
cq26 q26 0 10f
cq27 q27 0 10f
cq28 q28 0 10f
cq29 q29 0 10f

* DEFINED START
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0 v(q17)=0 v(q18)=0 v(q19)=0 v(q20)=0 v(q21)=0 v(q22)=0 v(q23)=0 v(q24)=0 v(q25)=0 v(q26)=0 v(q27)=0 v(q28)=0 v(q29)=0
+ v(qb0)=1.8 v(qb1)=1.8 v(qb2)=1.8 v(qb3)=1.8 v(qb4)=1.8 v(qb5)=1.8 v(qb6)=1.8 v(qb7)=1.8 v(qb8)=1.8 v(qb9)=1.8 v(qb10)=1.8 v(qb11)=1.8 v(qb12)=1.8 v(qb13)=1.8 v(qb14)=1.8 v(qb15)=1.8 v(qb16)=1.8 v(qb17)=1.8 v(qb18)=1.8 v(qb19)=1.8 v(qb20)=1.8 v(qb21)=1.8 v(qb22)=1.8 v(qb23)=1.8 v(qb24)=1.8 v(qb25)=1.8 v(qb26)=1.8 v(qb27)=1.8 v(qb28)=1.8 v(qb29)=1.8

.save v(diff) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29)

.control
set num_threads=1
tran 5p 201n uic

* OFFSETS
* The offset lies between the input at the first strobe that sets Q and the one before it.
let total = 0
let squares = 0
let found = 0
foreach name q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29
  let tflip = -1
  meas tran tflip when v($name)=0.9 rise=1
  if tflip > 2.5n
    let strobe = 1n + 2n*floor((tflip - 1n)/2n)
    let offset_mv = -25 + 50*strobe/200n - 0.25
    echo "$name offset $&offset_mv mV"
    let total = total + offset_mv
    let squares = squares + offset_mv*offset_mv
    let found = found + 1
  else
    echo "$name did not flip inside the ramp"
  end
end
let mean = total/found
let sigma = sqrt((squares - found*mean*mean)/(found - 1))
echo "comparators with an offset inside +-25 mV: $&found of 30"
echo "offset mean $&mean mV, sigma $&sigma mV"
.endc

.end
