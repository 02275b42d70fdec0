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

* CORE AS THE CONVERTER SEES IT
* Input through 50 ohm a side, references through 1 kohm, TRIM = 16, TRACK high, CLK held low, and
* 10 fF on every comparator output.
.subckt loaded_core vdd srcp srcn vrefps vrefns
rsrcp srcp inp 50
rsrcn srcn inn 50
rrefp vrefps vrefp 1k
rrefn vrefns vrefn 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 vdd trim4 1k
rclk 0 clk 50
rtrack vdd track 1k
xcore vdd 0 inp inn vrefp vrefn clk track trim0 trim1 trim2 trim3 trim4
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 docfin_core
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
.ends

* RAMPED COPY
* Every bench source rises with the supply, so every node starts from 0 V.
vsrcp_ramp srcp_ramp 0 pwl(0 0 10u {0.3+lsb/4})
vsrcn_ramp srcn_ramp 0 pwl(0 0 10u {0.3-lsb/4})
vrefp_ramp vrefp_ramp 0 pwl(0 0 10u 0.55)
vrefn_ramp vrefn_ramp 0 pwl(0 0 10u 0.05)
xramp vdd_ramp srcp_ramp srcn_ramp vrefp_ramp vrefn_ramp loaded_core

* COPY AT ITS OPERATING POINT
vsrcp_op srcp_op 0 {0.3+lsb/4}
vsrcn_op srcn_op 0 {0.3-lsb/4}
vrefp_op vrefp_op 0 0.55
vrefn_op vrefn_op 0 0.05
xop vdd_op srcp_op srcn_op vrefp_op vrefn_op loaded_core

* LATCH START
* The comparators' SR latches have a metastable operating point, which would add their crowbar
* current to this copy's supply, so each is held with C low for the operating point.
.ic v(xop.c0)=0 v(xop.c1)=0 v(xop.c2)=0 v(xop.c3)=0 v(xop.c4)=0 v(xop.c5)=0 v(xop.c6)=0 v(xop.c7)=0
+ v(xop.c8)=0 v(xop.c9)=0 v(xop.c10)=0 v(xop.c11)=0 v(xop.c12)=0 v(xop.c13)=0 v(xop.c14)=0
.ic v(xop.xcore.c0b)={vdd} v(xop.xcore.c1b)={vdd} v(xop.xcore.c2b)={vdd} v(xop.xcore.c3b)={vdd} v(xop.xcore.c4b)={vdd} v(xop.xcore.c5b)={vdd} v(xop.xcore.c6b)={vdd} v(xop.xcore.c7b)={vdd}
+ v(xop.xcore.c8b)={vdd} v(xop.xcore.c9b)={vdd} v(xop.xcore.c10b)={vdd} v(xop.xcore.c11b)={vdd} v(xop.xcore.c12b)={vdd} v(xop.xcore.c13b)={vdd} v(xop.xcore.c14b)={vdd}

* READOUT MIRRORS
* A unit nfet on VBN and a unit pfet on VBP, each gated by a copy of its line so that the readout
* loads neither line.
enbn_ramp gbn_ramp 0 xramp.xcore.vbn 0 1
xreadn_ramp readn_ramp gbn_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rloadn_ramp vdd_ramp_read metern_ramp 10k
vmetern_ramp metern_ramp readn_ramp 0
epbp_ramp gbp_ramp 0 xramp.xcore.vbp 0 1
xreadp_ramp readp_ramp gbp_ramp vdd_ramp_read vdd_ramp_read sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
vmeterp_ramp readp_ramp meterp_ramp 0
rloadp_ramp meterp_ramp 0 10k

enbn_op gbn_op 0 xop.xcore.vbn 0 1
xreadn_op readn_op gbn_op 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rloadn_op vdd_op_read metern_op 10k
vmetern_op metern_op readn_op 0
epbp_op gbp_op 0 xop.xcore.vbp 0 1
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
echo "bias_error_pct = $&bias_error_pct"
echo "vbn_error_pct = $&vbn_error_pct"
echo "vbp_error_pct = $&vbp_error_pct"
echo "supply_error_pct = $&supply_error_pct"
echo "vbn_current_ua = $&vbn_current_ua"
echo "vbp_current_ua = $&vbp_current_ua"
echo "supply_ma = $&supply_ma"
echo "supply_v = $&vddop"
rusage time
.endc
.end
