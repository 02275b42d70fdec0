.subckt foldlast_folder VDD VSS AP AN BP BN CP CN VBN VBP OUTP OUTN

* PAIR A, POSITIVE SIGN
* Each pair sits in its own isolated p-well in deep n-well with its body on the tail, because the
* body effect would cost up to 50 mV of tail headroom at ss and -40 C.
xap OUTN AP tail_a tail_a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ weak inversion for a low Vgs, L=0.25 for output resistance at 85 C, two fingers share the drain
xan OUTP AN tail_a tail_a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ matches xap
xat tail_a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ four unit copies, 40 uA

* PAIR B, NEGATIVE SIGN
xbp OUTP BP tail_b tail_b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ same as pair A
xbn OUTN BN tail_b tail_b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ same as pair A
xbt tail_b VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ four unit copies, 40 uA

* PAIR C, POSITIVE SIGN
xcp OUTN CP tail_c tail_c sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ same as pair A
xcn OUTP CN tail_c tail_c sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ same as pair A
xct tail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ four unit copies, 40 uA

* LOADS AND BLEED SOURCES
xrp VDD OUTP VSS sky130_fd_pr__res_high_po_0p69 l=24.4   $ 12 kohm, gain near 3 with the pair output conductance
xrn VDD OUTN VSS sky130_fd_pr__res_high_po_0p69 l=24.4   $ matches xrp
xbleedp OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=3 mult=3 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ three unit copies, half of the 60 uA static side current keeps the outputs near 1.45 V
xbleedn OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=3 mult=3 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ matches xbleedp
.ends

.subckt foldlast VDD VSS I0P I0N I1P I1N I2P I2N I3P I3N I4P I4N I5P I5N I6P I6N I7P I7N I8P I8N VBN VBP F0P F0N F1P F1N F2P F2N

* FOLDERS
xfold0 VDD VSS I0P I0N I3P I3N I6P I6N VBN VBP F0P F0N foldlast_folder
xfold1 VDD VSS I1P I1N I4P I4N I7P I7N VBN VBP F1P F1N foldlast_folder
xfold2 VDD VSS I2P I2N I5P I5N I8P I8N VBN VBP F2P F2N foldlast_folder

* COMPARATOR ROUTES
cwf0p F0P VSS 20f   $ about 20 fF of route to the comparator
cwf0n F0N VSS 20f   $ about 20 fF of route to the comparator
cwf1p F1P VSS 20f   $ about 20 fF of route to the comparator
cwf1n F1N VSS 20f   $ about 20 fF of route to the comparator
cwf2p F2P VSS 20f   $ about 20 fF of route to the comparator
cwf2n F2N VSS 20f   $ about 20 fF of route to the comparator
.ends
