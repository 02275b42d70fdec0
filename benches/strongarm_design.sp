strongarm design bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/strongarm.spice

* SUPPLY
vdd vdd 0 1.8

* STROBE
* 100 MHz with 50 ps edges through 50 ohm, rising 5 ns into every cycle.
vclk clk_source 0 pulse(0 1.8 5n 50p 50p 4.95n 10n)
rclk clk_source clk 50

* INPUTS
* One condition per cycle, changed at the start of the precharge half:
* 1.4 V +1 mV, 1.4 V -1 mV, 1.1 V +1 mV, 1.1 V -1 mV, 1.5 V +1 mV, 1.5 V -1 mV, 1.4 V +0.1 mV, 1.4 V -0.1 mV.
vcm cm 0 pwl(0 1.4 10n 1.4 10.1n 1.4 20n 1.4 20.1n 1.1 40n 1.1 40.1n 1.5 60n 1.5 60.1n 1.4)
vdiff diff 0 pwl(0 1m 10n 1m 10.1n -1m 20n -1m 20.1n 1m 30n 1m 30.1n -1m 40n -1m 40.1n 1m 50n 1m 50.1n -1m 60n -1m 60.1n 0.1m 70n 0.1m 70.1n -0.1m)
bsp src_p 0 v=v(cm)+0.5*v(diff)
bsn src_n 0 v=v(cm)-0.5*v(diff)
rsp src_p inp 2k
rsn src_n inn 2k

* COMPARATOR AND LOAD
xcomp vdd 0 inp inn clk q qb strongarm
cq q 0 10f
cqb qb 0 10f

* DEFINED START
.ic v(q)=0 v(qb)=1.8

.save v(clk) v(q) v(qb) v(inp) v(inn) v(src_p) v(src_n) v(xcomp.out_p) v(xcomp.out_n) vdd#branch

.control
set num_threads=1
tran 2p 90n uic

* DECISIONS
echo
echo "cycle  condition          Q (V)     QB (V)    Q held in precharge (V)  strobe to Q (ps)"
let k = 0
let failures = 0
foreach condition "1.4V_+1mV" "1.4V_-1mV" "1.1V_+1mV" "1.1V_-1mV" "1.5V_+1mV" "1.5V_-1mV" "1.4V_+0.1mV" "1.4V_-0.1mV"
  let t_read = k*10n + 9.9n
  let t_held = k*10n + 14.5n
  let t_strobe = k*10n + 5n
  let n = k + 1
  let qv = -1
  let qbv = -1
  let qh = -1
  let delay = -1
  meas tran qv find v(q) at=$&t_read
  meas tran qbv find v(qb) at=$&t_read
  meas tran qh find v(q) at=$&t_held
  meas tran delay trig v(clk) val=0.9 rise=$&n targ v(q) val=0.9 cross=$&n
  let expected = 1.8*(1 - (k - 2*floor(k/2)))
  if abs(qv - expected) > 0.2
    let failures = failures + 1
  end
  if abs(qh - expected) > 0.2
    let failures = failures + 1
  end
  if delay < 0
    let failures = failures + 1
  end
  let delay_ps = delay/1p
  echo "$&k  $condition  $&qv  $&qbv  $&qh  $&delay_ps"
  let k = k + 1
end
echo "wrong or missing decisions: $&failures"

* LATCH NODE SPLIT
meas tran split trig v(clk) val=0.9 rise=1 targ v(xcomp.out_p) val=0.9 fall=1
echo "strobe to latch node at half supply, 1.4 V +1 mV: $&split s"

* KICKBACK
let kick_p = v(inp) - v(src_p)
let kick_n = v(inn) - v(src_n)
let kick_diff = kick_p - kick_n
meas tran kick_p_max max kick_p from=4.9n to=10n
meas tran kick_p_min min kick_p from=4.9n to=10n
meas tran kick_d_max max kick_diff from=4.9n to=10n
meas tran kick_d_min min kick_diff from=4.9n to=10n
let kick_cm_mv = 1000*max(abs(kick_p_max), abs(kick_p_min))
let kick_diff_mv = 1000*max(abs(kick_d_max), abs(kick_d_min))
echo "kickback through 2 kohm at 1.4 V: $&kick_cm_mv mV peak on one input, $&kick_diff_mv mV peak differential"

* ENERGY
meas tran charge integ vdd#branch from=10n to=70n
let energy = -charge*1.8/6
let energy_fj = energy/1f
echo "energy per conversion: $&energy_fj fJ"
meas tran idle avg vdd#branch from=8n to=9.9n
let idle_na = -idle/1n
echo "supply current after the decision, strobe still high: $&idle_na nA"
.endc

.end
