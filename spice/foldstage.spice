.subckt foldstage_folder VDD VSS AP AN BP BN CP CN VBN VBP OUTP OUTN

* PAIR A, POSITIVE SIGN
* Each pair sits in its own isolated p-well in deep n-well with its body on the tail, because the
* body effect would cost up to 50 mV of tail headroom at ss and -40 C.
xap OUTN AP tail_a tail_a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ weak inversion for a low Vgs, L=0.25 for output resistance at 85 C, two fingers share the drain
xan OUTP AN tail_a tail_a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ matches xap
xat tail_a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 mult=5 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ five unit copies, 50 uA sets gm for a gain near 3 behind the ring

* PAIR B, NEGATIVE SIGN
xbp OUTP BP tail_b tail_b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ same as pair A
xbn OUTN BN tail_b tail_b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ same as pair A
xbt tail_b VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 mult=5 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ five unit copies, 50 uA sets gm for a gain near 3 behind the ring

* PAIR C, POSITIVE SIGN
xcp OUTN CP tail_c tail_c sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ same as pair A
xcn OUTP CN tail_c tail_c sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58   $ same as pair A
xct tail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 mult=5 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ five unit copies, 50 uA sets gm for a gain near 3 behind the ring

* LOADS AND BLEED SOURCES
xrp VDD OUTP VSS sky130_fd_pr__res_high_po_0p69 l=56.2   $ 27 kohm, the ring sets most of the load
xrn VDD OUTN VSS sky130_fd_pr__res_high_po_0p69 l=56.2   $ matches xrp
xbleedp OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=6 mult=6 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ six unit copies, 60 of the 75 uA static side current
xbleedn OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=6 mult=6 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ matches xbleedp
.ends

.subckt foldstage VDD VSS I0P I0N I1P I1N I2P I2N I3P I3N I4P I4N I5P I5N I6P I6N I7P I7N I8P I8N VBN VBP TRK TRKB F0P F0N F1P F1N F2P F2N H0P H0N H1P H1N H2P H2N H3P H3N H4P H4N H5P H5N H6P H6N H7P H7N H8P H8N

* FOLDERS
xfold0 VDD VSS I0P I0N I3P I3N I6P I6N VBN VBP F0P F0N foldstage_folder
xfold1 VDD VSS I1P I1N I4P I4N I7P I7N VBN VBP F1P F1N foldstage_folder
xfold2 VDD VSS I2P I2N I5P I5N I8P I8N VBN VBP F2P F2N foldstage_folder

* INTERPOLATION RING
* The P chain runs into the N side after R8P, so the ring closes on the inverted first folder.
xseg0 F0P R1P VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ 5.34 kohm at tt beside a folder node, taps at 0.356 and 0.644 of the 15 kohm between folders, as in the stage 0 ring; equal segments pulled each tap crossing 6 % of its spacing toward the folder crossing
xseg1 R1P R2P VSS sky130_fd_pr__res_high_po_0p69 l=8.05   $ 4.32 kohm at tt in the middle, 15 kohm between folders as with three 5 kohm segments, since a 3 kohm ring halves the folder gain
xseg2 R2P F1P VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0
xseg3 F1P R4P VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0
xseg4 R4P R5P VSS sky130_fd_pr__res_high_po_0p69 l=8.05   $ matches xseg1
xseg5 R5P F2P VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0
xseg6 F2P R7P VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0
xseg7 R7P R8P VSS sky130_fd_pr__res_high_po_0p69 l=8.05   $ matches xseg1
xseg8 R8P F0N VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0
xseg9 F0N R1N VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0
xseg10 R1N R2N VSS sky130_fd_pr__res_high_po_0p69 l=8.05   $ matches xseg1
xseg11 R2N F1N VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0
xseg12 F1N R4N VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0
xseg13 R4N R5N VSS sky130_fd_pr__res_high_po_0p69 l=8.05   $ matches xseg1
xseg14 R5N F2N VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0
xseg15 F2N R7N VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0
xseg16 R7N R8N VSS sky130_fd_pr__res_high_po_0p69 l=8.05   $ matches xseg1
xseg17 R8N F0P VSS sky130_fd_pr__res_high_po_0p69 l=10.22   $ matches xseg0

* RING WIRING
cwf0p F0P VSS 20f   $ about 20 fF of route per ring node side
cwr1p R1P VSS 20f   $ about 20 fF of route per ring node side
cwr2p R2P VSS 20f   $ about 20 fF of route per ring node side
cwf1p F1P VSS 20f   $ about 20 fF of route per ring node side
cwr4p R4P VSS 20f   $ about 20 fF of route per ring node side
cwr5p R5P VSS 20f   $ about 20 fF of route per ring node side
cwf2p F2P VSS 20f   $ about 20 fF of route per ring node side
cwr7p R7P VSS 20f   $ about 20 fF of route per ring node side
cwr8p R8P VSS 20f   $ about 20 fF of route per ring node side
cwf0n F0N VSS 20f   $ about 20 fF of route per ring node side
cwr1n R1N VSS 20f   $ about 20 fF of route per ring node side
cwr2n R2N VSS 20f   $ about 20 fF of route per ring node side
cwf1n F1N VSS 20f   $ about 20 fF of route per ring node side
cwr4n R4N VSS 20f   $ about 20 fF of route per ring node side
cwr5n R5N VSS 20f   $ about 20 fF of route per ring node side
cwf2n F2N VSS 20f   $ about 20 fF of route per ring node side
cwr7n R7N VSS 20f   $ about 20 fF of route per ring node side
cwr8n R8N VSS 20f   $ about 20 fF of route per ring node side

* HELD OUTPUTS
xhold0p VDD VSS F0P TRK TRKB VBN H0P swfollower
xhold0n VDD VSS F0N TRK TRKB VBN H0N swfollower
xhold1p VDD VSS R1P TRK TRKB VBN H1P swfollower
xhold1n VDD VSS R1N TRK TRKB VBN H1N swfollower
xhold2p VDD VSS R2P TRK TRKB VBN H2P swfollower
xhold2n VDD VSS R2N TRK TRKB VBN H2N swfollower
xhold3p VDD VSS F1P TRK TRKB VBN H3P swfollower
xhold3n VDD VSS F1N TRK TRKB VBN H3N swfollower
xhold4p VDD VSS R4P TRK TRKB VBN H4P swfollower
xhold4n VDD VSS R4N TRK TRKB VBN H4N swfollower
xhold5p VDD VSS R5P TRK TRKB VBN H5P swfollower
xhold5n VDD VSS R5N TRK TRKB VBN H5N swfollower
xhold6p VDD VSS F2P TRK TRKB VBN H6P swfollower
xhold6n VDD VSS F2N TRK TRKB VBN H6N swfollower
xhold7p VDD VSS R7P TRK TRKB VBN H7P swfollower
xhold7n VDD VSS R7N TRK TRKB VBN H7N swfollower
xhold8p VDD VSS R8P TRK TRKB VBN H8P swfollower
xhold8n VDD VSS R8N TRK TRKB VBN H8N swfollower
.ends
