.subckt swfollower VDD VSS IN TRK TRKB VBN OUT

* PASS SWITCH AND GATE CLAMP
xpass gate TRKB IN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ few kohm at 1.4 V, small kick into the ring
xclamp gate TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ only discharges the follower gate

* FOLLOWER
* The body is tied to the source in an isolated p-well in deep n-well. That removes the body effect,
* which cost about 70 mV of Vgs at ss and -40 C, and raises the gain there from about 0.88 to 0.95.
xfollow VDD gate OUT OUT sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58   $ weak inversion at 30 uA, Vgs near 0.65 V at ss and -40 C

* SWITCHED SINK
* The sink is switched in its drain, not its gate, so the VBN line sees no gate kick every half period.
xstop OUT TRK sink VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ 50 mV drop at 30 uA
xsink sink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=3 mult=3 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ three unit copies, 30 uA

* HOLD CAPACITOR
xhold OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5   $ about 40 fF, swamps the next pair's Miller kick
.ends
