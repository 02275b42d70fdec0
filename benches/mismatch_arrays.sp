docfin mismatch_arrays: T/H follower unit written three ways, each against a copy of itself
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* SUPPLY AND GATE
vdd vdd 0 {vdd}
vgate gatesource 0 0.3
rgate gatesource gate 25

* M=32 MULT=32
xmulta 0 gate multa multa sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=32 mult=32 as=3.48 ad=3.48 ps=24.58 pd=24.58
imulta vdd multa 320u
xmultb 0 gate multb multb sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=32 mult=32 as=3.48 ad=3.48 ps=24.58 pd=24.58
imultb vdd multb 320u

* 32 SEPARATE INSTANCES
xinsta0 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta1 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta2 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta3 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta4 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta5 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta6 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta7 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta8 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta9 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta10 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta11 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta12 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta13 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta14 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta15 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta16 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta17 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta18 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta19 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta20 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta21 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta22 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta23 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta24 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta25 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta26 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta27 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta28 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta29 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta30 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinsta31 0 gate insta insta sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
iinsta vdd insta 320u
xinstb0 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb1 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb2 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb3 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb4 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb5 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb6 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb7 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb8 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb9 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb10 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb11 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb12 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb13 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb14 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb15 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb16 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb17 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb18 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb19 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb20 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb21 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb22 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb23 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb24 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb25 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb26 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb27 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb28 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb29 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb30 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinstb31 0 gate instb instb sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
iinstb vdd instb 320u

* M=32 ALONE
* Written as the netlists of release 0.1 were. The 32 copies share one draw of one unit.
xmonlya 0 gate monlya monlya sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=32 as=3.48 ad=3.48 ps=24.58 pd=24.58
imonlya vdd monlya 320u
xmonlyb 0 gate monlyb monlyb sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=32 as=3.48 ad=3.48 ps=24.58 pd=24.58
imonlyb vdd monlyb 320u

.control
set num_threads=1
save v(multa) v(multb) v(insta) v(instb) v(monlya) v(monlyb)
op
let pair_mult_mv = 1000 * (v(multa) - v(multb))
let pair_instances_mv = 1000 * (v(insta) - v(instb))
let pair_m_only_mv = 1000 * (v(monlya) - v(monlyb))
let follower_vsg_v = v(multa) - 0.3
echo "pair_mult_mv = $&pair_mult_mv"
echo "pair_instances_mv = $&pair_instances_mv"
echo "pair_m_only_mv = $&pair_m_only_mv"
echo "follower_vsg_v = $&follower_vsg_v"
rusage time
.endc
.end
