clockgen design bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clockgen.spice
.include ../spice/swfollower.spice
.include ../spice/strongarm.spice

* SUPPLIES AND BIAS
* The generator has its own source so its current is read without the loads.
vclock vdd_clock 0 1.8
vload vdd_load 0 1.8
ibn vdd_load vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vring ring 0 1.4
vinp comp_p 0 1.401
vinn comp_n 0 1.399

* CLOCK
* 100 MS/s with 100 ps edges through 50 ohm. The second run alters the pulse to 150 MS/s.
vclk clk_source 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)
rclk clk_source clk 50

xgen vdd_clock 0 clk 0 pa pab pb pbb stba stbb eqb clockgen

* LOADS
* 36 follower switch sets on PA and PAB (stages 0 and 2), 18 on PB and PBB (stage 1).
xloada1 vdd_load 0 ring pa pab vbn held_a1 swfollower m=36
xloadb1 vdd_load 0 ring pb pbb vbn held_b1 swfollower m=18
* Track-and-hold switch and its dummy, about 0.1 pF on each of PB and PBB.
cthp pb 0 0.1p
cthn pbb 0 0.1p
* Comparator clocks, 9 on STBA and 6 on STBB.
xcompa vdd_load 0 comp_p comp_n stba qa qab strongarm m=9
xcompb vdd_load 0 comp_p comp_n stbb qb qbb strongarm m=6

.ic v(qa)=0 v(qab)=1.8 v(qb)=0 v(qbb)=1.8

.save v(clk) v(pa) v(pab) v(pb) v(pbb) v(stba) v(stbb) vclock#branch

.control
set num_threads=1

let run = 0
foreach rate 100 150
  if run > 0
    alter @vclk[pulse] = [ 0 1.8 1e-9 1e-10 1e-10 3.2333e-9 6.6667e-9 ]
  end
  let period = 1/($rate*1e6)
  let start = 3*period
  let stop = 6*period + 1n
  let finish = 6*period
  tran 2p $&stop
  echo
  echo "RATE $rate MS/s"

  * NON-OVERLAP
  meas tran gap_rise trig v(pb) val=0.9 fall=1 td=$&start targ v(pa) val=0.9 rise=1 td=$&start
  meas tran gap_fall trig v(pa) val=0.9 fall=1 td=$&start targ v(pb) val=0.9 rise=1 td=$&start
  meas tran edge_gap_rise trig v(pb) val=0.2 fall=1 td=$&start targ v(pa) val=0.2 rise=1 td=$&start
  meas tran edge_gap_fall trig v(pa) val=0.2 fall=1 td=$&start targ v(pb) val=0.2 rise=1 td=$&start
  meas tran gapb_rise trig v(pbb) val=0.9 rise=1 td=$&start targ v(pab) val=0.9 fall=1 td=$&start
  meas tran gapb_fall trig v(pab) val=0.9 rise=1 td=$&start targ v(pbb) val=0.9 fall=1 td=$&start
  echo "non-overlap at half supply: PB fall to PA rise $&gap_rise s, PA fall to PB rise $&gap_fall s"
  echo "non-overlap at 0.2 V: PB fall to PA rise $&edge_gap_rise s, PA fall to PB rise $&edge_gap_fall s"
  echo "complements: PBB rise to PAB fall $&gapb_rise s, PAB rise to PBB fall $&gapb_fall s"

  * CLOCK DELAYS
  meas tran clk_to_pb trig v(clk) val=0.9 rise=1 td=$&start targ v(pb) val=0.9 fall=1 td=$&start
  meas tran clk_to_pbb trig v(clk) val=0.9 rise=1 td=$&start targ v(pbb) val=0.9 rise=1 td=$&start
  meas tran clk_to_pa trig v(clk) val=0.9 rise=1 td=$&start targ v(pa) val=0.9 rise=1 td=$&start
  meas tran clk_to_pa_fall trig v(clk) val=0.9 fall=1 td=$&start targ v(pa) val=0.9 fall=1 td=$&start
  echo "CLK rise to PB fall $&clk_to_pb s, to PBB rise $&clk_to_pbb s, to PA rise $&clk_to_pa s, CLK fall to PA fall $&clk_to_pa_fall s"

  * STROBES
  meas tran stba_delay trig v(pa) val=0.9 fall=1 td=$&start targ v(stba) val=0.9 rise=1 td=$&start
  meas tran stba_end trig v(pa) val=0.9 rise=1 td=$&start targ v(stba) val=0.9 fall=1 td=$&start
  meas tran stbb_delay trig v(pb) val=0.9 fall=1 td=$&start targ v(stbb) val=0.9 rise=1 td=$&start
  meas tran stbb_end trig v(pb) val=0.9 rise=1 td=$&start targ v(stbb) val=0.9 fall=1 td=$&start
  meas tran integrate_margin trig v(stba) val=0.9 rise=1 td=$&start targ v(pb) val=0.9 rise=1 td=$&start
  echo "PA fall to STBA rise $&stba_delay s, PA rise to STBA fall $&stba_end s"
  echo "PB fall to STBB rise $&stbb_delay s, PB rise to STBB fall $&stbb_end s"
  echo "STBA rise to PB rise, left for integration before the upstream stage tracks: $&integrate_margin s"

  * EDGES AT THE LOADS
  echo "10 to 90 percent edges (rise, fall):"
  foreach line pa pab pb pbb stba stbb
    let rise_time = -1
    let fall_time = -1
    meas tran rise_time trig v($line) val=0.18 rise=1 td=$&start targ v($line) val=1.62 rise=1 td=$&start
    meas tran fall_time trig v($line) val=1.62 fall=1 td=$&start targ v($line) val=0.18 fall=1 td=$&start
    echo "  $line $&rise_time s, $&fall_time s"
  end

  * SUPPLY CURRENT
  meas tran supply avg vclock#branch from=$&start to=$&finish
  let supply_ma = -supply*1000
  echo "clock generator supply current $&supply_ma mA"
  let run = run + 1
end
.endc

.end
