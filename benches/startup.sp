docfin startup: the core's bias from a supply ramp against the same core at its operating point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/docfin_core.spice
.param vdd=1.8
.param lsb={1/81}

* SUPPLIES
* Each copy reads out on a supply of its own, so the core's supply current leaves the readouts out.
vramp vdd_ramp 0 pwl(0 0 10u {vdd})
vramp_read vdd_ramp_read 0 pwl(0 0 10u {vdd})
vop vdd_op 0 {vdd}
vop_read vdd_op_read 0 {vdd}

* RAMPED COPY
* Every bench source rises with the supply, so every node starts from 0 V.
vsrcp_ramp srcp_ramp 0 pwl(0 0 10u {0.3+lsb/4})
vsrcn_ramp srcn_ramp 0 pwl(0 0 10u {0.3-lsb/4})
rsrcp_ramp srcp_ramp inp_ramp 50
rsrcn_ramp srcn_ramp inn_ramp 50
vrefp_ramp vrefps_ramp 0 pwl(0 0 10u 0.55)
vrefn_ramp vrefns_ramp 0 pwl(0 0 10u 0.05)
rrefp_ramp vrefps_ramp vrefp_ramp 1k
rrefn_ramp vrefns_ramp vrefn_ramp 1k
rtrim0_ramp 0 trim0_ramp 1k
rtrim1_ramp 0 trim1_ramp 1k
rtrim2_ramp 0 trim2_ramp 1k
rtrim3_ramp 0 trim3_ramp 1k
rtrim4_ramp vdd_ramp trim4_ramp 1k
rclk_ramp 0 clk_ramp 50
rtrack_ramp vdd_ramp track_ramp 1k

xramp vdd_ramp 0 inp_ramp inn_ramp vrefp_ramp vrefn_ramp clk_ramp track_ramp
+ trim0_ramp trim1_ramp trim2_ramp trim3_ramp trim4_ramp
+ c0_ramp c1_ramp c2_ramp c3_ramp c4_ramp c5_ramp c6_ramp c7_ramp c8_ramp c9_ramp c10_ramp c11_ramp
+ c12_ramp c13_ramp c14_ramp docfin_core

cl0_ramp c0_ramp 0 10f
cl1_ramp c1_ramp 0 10f
cl2_ramp c2_ramp 0 10f
cl3_ramp c3_ramp 0 10f
cl4_ramp c4_ramp 0 10f
cl5_ramp c5_ramp 0 10f
cl6_ramp c6_ramp 0 10f
cl7_ramp c7_ramp 0 10f
cl8_ramp c8_ramp 0 10f
cl9_ramp c9_ramp 0 10f
cl10_ramp c10_ramp 0 10f
cl11_ramp c11_ramp 0 10f
cl12_ramp c12_ramp 0 10f
cl13_ramp c13_ramp 0 10f
cl14_ramp c14_ramp 0 10f

* COPY AT ITS OPERATING POINT
vsrcp_op srcp_op 0 {0.3+lsb/4}
vsrcn_op srcn_op 0 {0.3-lsb/4}
rsrcp_op srcp_op inp_op 50
rsrcn_op srcn_op inn_op 50
vrefp_op vrefps_op 0 0.55
vrefn_op vrefns_op 0 0.05
rrefp_op vrefps_op vrefp_op 1k
rrefn_op vrefns_op vrefn_op 1k
rtrim0_op 0 trim0_op 1k
rtrim1_op 0 trim1_op 1k
rtrim2_op 0 trim2_op 1k
rtrim3_op 0 trim3_op 1k
rtrim4_op vdd_op trim4_op 1k
rclk_op 0 clk_op 50
rtrack_op vdd_op track_op 1k

xop vdd_op 0 inp_op inn_op vrefp_op vrefn_op clk_op track_op
+ trim0_op trim1_op trim2_op trim3_op trim4_op
+ c0_op c1_op c2_op c3_op c4_op c5_op c6_op c7_op c8_op c9_op c10_op c11_op
+ c12_op c13_op c14_op docfin_core

cl0_op c0_op 0 10f
cl1_op c1_op 0 10f
cl2_op c2_op 0 10f
cl3_op c3_op 0 10f
cl4_op c4_op 0 10f
cl5_op c5_op 0 10f
cl6_op c6_op 0 10f
cl7_op c7_op 0 10f
cl8_op c8_op 0 10f
cl9_op c9_op 0 10f
cl10_op c10_op 0 10f
cl11_op c11_op 0 10f
cl12_op c12_op 0 10f
cl13_op c13_op 0 10f
cl14_op c14_op 0 10f

* LATCH START
* The comparators' SR latches have a metastable operating point, which would add their crowbar
* current to this copy's supply, so each is held with C low for the operating point.
.ic v(c0_op)=0 v(c1_op)=0 v(c2_op)=0 v(c3_op)=0 v(c4_op)=0 v(c5_op)=0 v(c6_op)=0 v(c7_op)=0
+ v(c8_op)=0 v(c9_op)=0 v(c10_op)=0 v(c11_op)=0 v(c12_op)=0 v(c13_op)=0 v(c14_op)=0
.ic v(xop.c0b)={vdd} v(xop.c1b)={vdd} v(xop.c2b)={vdd} v(xop.c3b)={vdd} v(xop.c4b)={vdd} v(xop.c5b)={vdd} v(xop.c6b)={vdd} v(xop.c7b)={vdd}
+ v(xop.c8b)={vdd} v(xop.c9b)={vdd} v(xop.c10b)={vdd} v(xop.c11b)={vdd} v(xop.c12b)={vdd} v(xop.c13b)={vdd} v(xop.c14b)={vdd}

* READOUT MIRRORS
* A unit nfet on VBN and a unit pfet on VBP, each gated by a copy of its line so that the readout
* loads neither line.
enbn_ramp gbn_ramp 0 xramp.vbn 0 1
xreadn_ramp readn_ramp gbn_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rloadn_ramp vdd_ramp_read metern_ramp 10k
vmetern_ramp metern_ramp readn_ramp 0
epbp_ramp gbp_ramp 0 xramp.vbp 0 1
xreadp_ramp readp_ramp gbp_ramp vdd_ramp_read vdd_ramp_read sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
vmeterp_ramp readp_ramp meterp_ramp 0
rloadp_ramp meterp_ramp 0 10k

enbn_op gbn_op 0 xop.vbn 0 1
xreadn_op readn_op gbn_op 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rloadn_op vdd_op_read metern_op 10k
vmetern_op metern_op readn_op 0
epbp_op gbp_op 0 xop.vbp 0 1
xreadp_op readp_op gbp_op vdd_op_read vdd_op_read sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
vmeterp_op readp_op meterp_op 0
rloadp_op meterp_op 0 10k

.control
set num_threads=1
save i(vmetern_ramp) i(vmetern_op) i(vmeterp_ramp) i(vmeterp_op) i(vramp) i(vop) v(vdd_op)
tran 10n 12u

* A failed meas keeps its old value, so each result starts at a sentinel that no reading gives. An
* unstarted line reads a leakage current of either sign.
let inramp = -1
let inop = -1
let ipramp = -1
let ipop = -1
let iddramp = -1
let iddop = -1
let vddop = -1
meas tran inramp find i(vmetern_ramp) at=11u
meas tran inop find i(vmetern_op) at=11u
meas tran ipramp find i(vmeterp_ramp) at=11u
meas tran ipop find i(vmeterp_op) at=11u
meas tran iddramp find i(vramp) at=11u
meas tran iddop find i(vop) at=11u
meas tran vddop find v(vdd_op) at=11u
if (inramp eq -1) | (inop eq -1) | (ipramp eq -1) | (ipop eq -1) | (iddramp eq -1) | (iddop eq -1) | (vddop eq -1)
  echo "startup: a measure found no event"
  quit 1
end
if (inop <= 0) | (ipop <= 0) | (iddop >= 0)
  echo "startup: the copy at its operating point carries no bias current"
  quit 1
end

let vbn_error_pct = 100 * abs(inramp - inop) / inop
let vbp_error_pct = 100 * abs(ipramp - ipop) / ipop
let bias_error_pct = vbn_error_pct
if vbp_error_pct > vbn_error_pct
  let bias_error_pct = vbp_error_pct
end
let supply_error_pct = 100 * abs(iddramp - iddop) / abs(iddop)
let vbn_current_ua = 1e6 * inop
let vbp_current_ua = 1e6 * ipop
let supply_ma = -1e3 * iddop
let supply_v = vddop
echo "bias_error_pct = $&bias_error_pct"
echo "vbn_error_pct = $&vbn_error_pct"
echo "vbp_error_pct = $&vbp_error_pct"
echo "supply_error_pct = $&supply_error_pct"
echo "vbn_current_ua = $&vbn_current_ua"
echo "vbp_current_ua = $&vbp_current_ua"
echo "supply_ma = $&supply_ma"
echo "supply_v = $&supply_v"
rusage time
.endc
.end
