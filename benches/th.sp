th: track-and-hold sampling a full-scale sine and DC levels
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vincm=0.3
.param amp=0.25
.param fin=20.3125e6
.csparam vincm={vincm}
.csparam amp={amp}
.csparam fin={fin}
.include ../spice/th.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
ibias vbp 0 10u
xbias vbp vbp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* INPUT
vinp srcp 0 dc {vincm} sin({vincm} {amp} {fin})
vinn srcn 0 dc {vincm} sin({vincm} {-amp} {fin})
rinp srcp inp 25
rinn srcn inn 25

* CLOCK
* PB rises 5.4 ns after the CLK edge at every 10 ns and falls on the next CLK edge.
vpb pb_src 0 pulse(0 {vdd} 5.4n 50p 50p 4.55n 10n)
vpbb pbb_src 0 pulse({vdd} 0 5.4n 50p 50p 4.55n 10n)
rpb pb_src pb 50
rpbb pbb_src pbb 50

* DEVICE UNDER TEST
xth vdd 0 inp inn pb pbb vbp thp thn th

* STAGE 0 GATE LOAD
cgatep thp 0 0.3p
cgaten thn 0 0.3p

.control
set num_threads=1
save v(thp) v(thn) v(xth.holdp) v(xth.holdn) i(vdd)
let nsamp = 64
let tclk = 10n
let tstep = 5p

* SINE RUN
tran 5p 660n 0 20p
let iavg = -1
meas tran iavg avg i(vdd) from=600n to=640n
if iavg > 0
  echo "th: supply current not measured"
  quit 1
end
let supply_current_ua = -iavg * 1e6
echo "supply_current_ua = $&supply_current_ua"
linearize v(thp) v(thn)
let out = v(thp) - v(thn)
let npts = length(out)
if npts < (nsamp + 1) * tclk / tstep
  echo "th: transient shorter than the record"
  quit 1
end
let tsamp = vector(nsamp)
let held = vector(nsamp)
let late = vector(nsamp)
let k = 0
repeat 64
  let tsamp[k] = (k + 1) * tclk
  let held[k] = out[floor(((k + 1) * tclk + 2n) / tstep + 0.5)]
  let late[k] = out[floor(((k + 1) * tclk + 5.2n) / tstep + 0.5)]
  let k = k + 1
end

* Least-squares gain and offset for each trial aperture delay, keeping the best.
let best_rms = 1
let best_delay = -1
let best_gain = 0
let best_offset = 0
let best_max = 0
let delay = 0
repeat 41
  let x = 2 * amp * sin(2 * pi * fin * (tsamp + delay))
  let xm = mean(x)
  let ym = mean(held)
  let gain = mean((x - xm) * (held - ym)) / mean((x - xm) * (x - xm))
  let offset = ym - gain * xm
  let resid = held - gain * x - offset
  let rms = sqrt(mean(resid * resid))
  if rms < best_rms
    let best_rms = rms
    let best_delay = delay
    let best_gain = gain
    let best_offset = offset
    let best_max = maximum(abs(resid))
  end
  let delay = delay + 5p
end
if best_delay < 0
  echo "th: no aperture fit"
  quit 1
end
let lsb = 1 / 81
let aperture_delay_ps = best_delay * 1e12
let sine_gain = best_gain
let sine_offset_mv = best_offset * 1e3
let sine_error_max_lsb = best_max / best_gain / lsb
let sine_error_rms_lsb = best_rms / best_gain / lsb
let settle_error_mv = maximum(abs(held - late)) * 1e3
echo "aperture_delay_ps = $&aperture_delay_ps"
echo "sine_gain = $&sine_gain"
echo "sine_offset_mv = $&sine_offset_mv"
echo "sine_error_max_lsb = $&sine_error_max_lsb"
echo "sine_error_rms_lsb = $&sine_error_rms_lsb"
echo "settle_error_mv = $&settle_error_mv"

* DC RUNS
* Each run opens a new plot, so per-level results are kept in control variables.
set index = 0
foreach level -0.5 -0.25 0 0.25 0.5
  let levelp = vincm + $level / 2
  let leveln = vincm - $level / 2
  alter vinp sin = [ $&levelp 0 $&fin ]
  alter vinn sin = [ $&leveln 0 $&fin ]
  tran 5p 26n 0 20p
  let dp = -10
  let dn = -10
  let hp0 = -10
  let hp5 = -10
  let hn0 = -10
  let hn5 = -10
  meas tran dp find v(thp) at=22n
  meas tran dn find v(thn) at=22n
  meas tran hp0 find v(xth.holdp) at=20.3n
  meas tran hp5 find v(xth.holdp) at=25.3n
  meas tran hn0 find v(xth.holdn) at=20.3n
  meas tran hn5 find v(xth.holdn) at=25.3n
  if (dp < -1) | (dn < -1) | (hp0 < -1) | (hp5 < -1) | (hn0 < -1) | (hn5 < -1)
    echo "th: a DC measure found no event"
    quit 1
  end
  let ydiff = dp - dn
  let ycm = (dp + dn) / 2
  let ydroop = abs(hp5 - hn5 - hp0 + hn0)
  let ysingle = abs(hp5 - hp0)
  set ydiff_$index = "$&ydiff"
  set ysingle_$index = "$&ysingle"
  set ycm_$index = "$&ycm"
  set ydroop_$index = "$&ydroop"
  let next = $index + 1
  set index = "$&next"
end
let xdc = vector(5) / 4 - 0.5
let ydc = vector(5)
let ydc[0] = $ydiff_0
let ydc[1] = $ydiff_1
let ydc[2] = $ydiff_2
let ydc[3] = $ydiff_3
let ydc[4] = $ydiff_4
let droop = vector(5)
let droop[0] = $ydroop_0
let droop[1] = $ydroop_1
let droop[2] = $ydroop_2
let droop[3] = $ydroop_3
let droop[4] = $ydroop_4
let single = vector(5)
let single[0] = $ysingle_0
let single[1] = $ysingle_1
let single[2] = $ysingle_2
let single[3] = $ysingle_3
let single[4] = $ysingle_4
let dc_gain = (ydc[4] - ydc[0]) / (xdc[4] - xdc[0])
let dc_offset_mv = ydc[2] * 1e3
let dc_fit = ydc - dc_gain * xdc - ydc[2]
let dc_nonlinearity_mv = maximum(abs(dc_fit)) * 1e3
let output_cm_v = $ycm_2
let level_shift_v = output_cm_v - vincm
let droop_mv_5ns = maximum(droop) * 1e3
let droop_single_mv_5ns = maximum(single) * 1e3
echo "dc_gain = $&dc_gain"
echo "dc_offset_mv = $&dc_offset_mv"
echo "dc_nonlinearity_mv = $&dc_nonlinearity_mv"
echo "output_cm_v = $&output_cm_v"
echo "level_shift_v = $&level_shift_v"
echo "droop_mv_5ns = $&droop_mv_5ns"
echo "droop_single_mv_5ns = $&droop_single_mv_5ns"
.endc
.end
