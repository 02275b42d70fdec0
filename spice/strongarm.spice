.subckt strongarm VDD VSS INP INN CLK Q QB

* TAIL AND INPUT PAIR
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ narrow, so the tail falls over about 200 ps
* The gate area is set by kickback rather than offset. As the tail falls, the pair draws channel
* charge from its inputs that grows with the area and differs between the sides with the input,
* and the 12 kohm stage 3 folders cannot return it before the decision. The offset (7 mV sigma)
* is divided by at least 2.1 ahead of stage 0's comparators and forgiven by the next stage.
xinp drain_p INP tail VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 as=0.812 ad=0.812 ps=6.18 pd=6.18   $ WL near 1 um2, half the charge of 4/0.5 at the same drive
xinn drain_n INN tail VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 as=0.812 ad=0.812 ps=6.18 pd=6.18   $ matches xinp

* NEUTRALISATION
* Each input also sees the opposite drain through a device with its drain and source tied, so a
* drain swing reaches both inputs alike, with the pair in saturation and in triode.
xneutp drain_n INP drain_n VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38   $ half of xinn, its two overlaps match the xinn drain overlap
xneutn drain_p INN drain_p VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38   $ matches xneutp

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
