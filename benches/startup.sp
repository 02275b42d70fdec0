startup: constant-gm bias from a supply ramp against its operating point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias.spice

* SUPPLIES
vramp vdd_ramp 0 pwl(0 0 10u {vdd})
vop vdd_op 0 {vdd}
vop_read vdd_op_read 0 {vdd}

* BIAS COPIES
xramp vdd_ramp 0 vbn_ramp vbp_ramp bias
xop vdd_op 0 vbn_op vbp_op bias

* GATE LOADS
* The gate area on the lines across the chip equals about 500 nfet and 380 pfet unit copies.
xnload_ramp 0 vbn_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=500 mult=500 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpload_ramp vdd_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 w=16 l=1 m=380 mult=380 as=4.64 ad=4.64 ps=32.58 pd=32.58
xnload_op 0 vbn_op 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=500 mult=500 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpload_op vdd_op vbp_op vdd_op vdd_op sky130_fd_pr__pfet_01v8 w=16 l=1 m=380 mult=380 as=4.64 ad=4.64 ps=32.58 pd=32.58

* READOUT MIRRORS
xread_ramp read_ramp vbn_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rload_ramp vdd_ramp meter_ramp 10k
vmeter_ramp meter_ramp read_ramp 0
xread_op read_op vbn_op 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rload_op vdd_op_read meter_op 10k
vmeter_op meter_op read_op 0

.control
set num_threads=1
save i(vmeter_ramp) i(vmeter_op) i(vop) v(vbn_ramp) v(vbn_op)
tran 10n 12u

* A failed meas keeps its old value, so each result starts at a sentinel.
let iramp = -1
let iop = -1
let idd = -1
meas tran iramp find i(vmeter_ramp) at=11u
meas tran iop find i(vmeter_op) at=11u
meas tran idd find i(vop) at=11u
if (iramp < 0) | (iop <= 0) | (idd > 0)
  echo "startup: a measure found no event"
  quit 1
end

let bias_error_pct = 100 * abs(iramp - iop) / iop
let bias_current_ua = 1e6 * iop
let bias_ramp_current_ua = 1e6 * iramp
let bias_supply_ua = -1e6 * idd
echo "bias_error_pct = $&bias_error_pct"
echo "bias_current_ua = $&bias_current_ua"
echo "bias_ramp_current_ua = $&bias_ramp_current_ua"
echo "bias_supply_ua = $&bias_supply_ua"
rusage time
.endc
.end
