.subckt strongarm VDD VSS INP INN CLK Q QB

* TAIL AND INPUT PAIR
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ narrow, so the tail falls over about 200 ps and the input kick stays near 0.2 V
xinp drain_p INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ WL = 2 um2 for an offset sigma near 3.5 mV
xinn drain_n INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ matches xinp

* CROSS-COUPLED LATCH
xlatchnp out_p out_n drain_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ regeneration near 60 ps at the latch load
xlatchnn out_n out_p drain_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xlatchnp
xlatchpp out_p out_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ holds the winning side at VDD
xlatchpn out_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xlatchpp

* PRECHARGE
* The pair drains are reset too, so no charge from the last decision is left at the input pair.
xresetop out_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ resets the output within 100 ps
xreseton out_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ matches xresetop
xresetdp drain_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ same as the output reset
xresetdn drain_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ matches xresetdp

* LATCH NODE BUFFERS
* Each latch node sees one inverter, so its load does not depend on the state of the SR latch.
xbufpn set out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58   $ light, equal load on both latch nodes
xbufpp set out_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ switches once the latch node has fallen halfway
xbufnn reset out_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58   $ matches xbufpn
xbufnp reset out_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ matches xbufpp

* SR LATCH
* Both buffered nodes rest low in precharge, so the NOR pair holds the last decision.
xqn1 QB set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls QB low within 100 ps
xqn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ matches xqn1
xqp1 QB set qb_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ two in series, twice the nfet width
xqp2 qb_mid Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xqp1
xqbn1 Q reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ mirror of xqn1
xqbn2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ mirror of xqn2
xqbp1 Q reset q_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ mirror of xqp1
xqbp2 q_mid QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ mirror of xqp2
.ends
