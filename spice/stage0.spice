.subckt stage0_preamp VDD VSS INP REFP INN REFN VBN OUTP OUTN

* INPUT PAIRS
* Each preamplifier compares through four input devices, so their threshold mismatch enters four times.
* Twice the area of 20/0.5 at the same W/L. Four times the area (40/1) halved this term but loaded the
* T/H outputs and ladder taps enough to double the rms code error of sine64.
xinp OUTN INP sinp VSS sky130_fd_pr__nfet_01v8 w=28 l=0.7 nf=4 as=6.09 ad=4.06 ps=43.74 pd=29.16   $ gm/Id near 20 at 14 uA
xrefp OUTP REFP srefp VSS sky130_fd_pr__nfet_01v8 w=28 l=0.7 nf=4 as=6.09 ad=4.06 ps=43.74 pd=29.16   $ matches xinp
xinn OUTP INN sinn VSS sky130_fd_pr__nfet_01v8 w=28 l=0.7 nf=4 as=6.09 ad=4.06 ps=43.74 pd=29.16   $ matches xinp
xrefn OUTN REFN srefn VSS sky130_fd_pr__nfet_01v8 w=28 l=0.7 nf=4 as=6.09 ad=4.06 ps=43.74 pd=29.16   $ matches xinp

* DEGENERATION
xdegp sinp srefp VSS sky130_fd_pr__res_high_po_0p69 l=5.9   $ 3.3 kohm holds the gain near 2.6 with the larger pairs, linear past 170 mV of x
xdegn sinn srefn VSS sky130_fd_pr__res_high_po_0p69 l=5.9   $ matches xdegp

* SPLIT TAILS
* A tail difference needs half of it through the degeneration, an offset of half the difference times 3.3 kohm.
xtailinp sinp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=2 as=2.44 ad=2.44 ps=17.38 pd=17.38   $ 14 uA as the 6/1 copy of release 0.1 at tt, 2.8 times its area; Vdsat 22 mV higher
xtailrefp srefp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=2 as=2.44 ad=2.44 ps=17.38 pd=17.38   $ matches xtailinp
xtailinn sinn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=2 as=2.44 ad=2.44 ps=17.38 pd=17.38   $ matches xtailinp
xtailrefn srefn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=2 as=2.44 ad=2.44 ps=17.38 pd=17.38   $ matches xtailinp

* LOADS
xloadp VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 l=63.4   $ 14.9 kohm, 29 uA puts the output near 1.37 V; the wider body and smaller head halve the 0.5 % mismatch of a 0.69 um load
xloadn VDD OUTN VSS sky130_fd_pr__res_high_po_1p41 l=63.4   $ matches xloadp
.ends

.subckt stage0_foldpair VSS GP GN DP DN VBN

* PAIR
xleft DP GP sleft VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58   $ regular Vt keeps the on device out of deep triode with its gate near VDD; twice the area of 8/0.35 at the same gm, fingered for a light preamplifier load
xright DN GN sright VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58   $ matches xleft
xdeg sleft sright VSS sky130_fd_pr__res_high_po_0p69 l=13.4   $ 6.8 kohm sets the fold gain near 0.97 and keeps it linear to 74 mV of x

* SPLIT TAILS
xtailleft sleft VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 m=3 mult=3 as=3.48 ad=3.48 ps=24.58 pd=24.58   $ three 12/3 units, 30 uA, nine times the area of the 12/1 tail of release 0.1
xtailright sright VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 m=3 mult=3 as=3.48 ad=3.48 ps=24.58 pd=24.58   $ matches xtailleft
.ends

.subckt stage0 VDD VSS THP THN PM1 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 NM1 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 VBN VBP TRK TRKB EQB
+ F0P F0N F1P F1N F2P F2N A1P A1N A4P A4N A7P A7N H0P H0N H1P H1N H2P H2N H3P H3N H4P H4N H5P H5N H6P H6N H7P H7N H8P H8N

* PREAMPLIFIERS
xprem1 VDD VSS THP PM1 THN N9 VBN AM1P AM1N stage0_preamp
xpre0 VDD VSS THP P0 THN N8 VBN A0P A0N stage0_preamp
xpre1 VDD VSS THP P1 THN N7 VBN A1P A1N stage0_preamp
xpre2 VDD VSS THP P2 THN N6 VBN A2P A2N stage0_preamp
xpre3 VDD VSS THP P3 THN N5 VBN A3P A3N stage0_preamp
xpre4 VDD VSS THP P4 THN N4 VBN A4P A4N stage0_preamp
xpre5 VDD VSS THP P5 THN N3 VBN A5P A5N stage0_preamp
xpre6 VDD VSS THP P6 THN N2 VBN A6P A6N stage0_preamp
xpre7 VDD VSS THP P7 THN N1 VBN A7P A7N stage0_preamp
xpre8 VDD VSS THP P8 THN N0 VBN A8P A8N stage0_preamp
xpre9 VDD VSS THP P9 THN NM1 VBN A9P A9N stage0_preamp

* FOLDING PAIRS
xfoldm1 VSS AM1P AM1N F2N F2P foldbias stage0_foldpair   $ folder 2, sign +
xfold0 VSS A0P A0N F0P F0N foldbias stage0_foldpair   $ folder 0, sign -
xfold1 VSS A1P A1N F1P F1N foldbias stage0_foldpair   $ folder 1, sign -
xfold2 VSS A2P A2N F2P F2N foldbias stage0_foldpair   $ folder 2, sign -
xfold3 VSS A3P A3N F0N F0P foldbias stage0_foldpair   $ folder 0, sign +
xfold4 VSS A4P A4N F1N F1P foldbias stage0_foldpair   $ folder 1, sign +
xfold5 VSS A5P A5N F2N F2P foldbias stage0_foldpair   $ folder 2, sign +
xfold6 VSS A6P A6N F0P F0N foldbias stage0_foldpair   $ folder 0, sign -
xfold7 VSS A7P A7N F1P F1N foldbias stage0_foldpair   $ folder 1, sign -
xfold8 VSS A8P A8N F2P F2N foldbias stage0_foldpair   $ folder 2, sign -
xfold9 VSS A9P A9N F0N F0P foldbias stage0_foldpair   $ folder 0, sign +

* BALANCING PAIRS
xbalance0 VSS VDD VSS F0N F0P foldbias stage0_foldpair   $ full current into F0N raises F0
xbalance2 VSS VDD VSS F2P F2N foldbias stage0_foldpair   $ full current into F2P lowers F2

* FOLD TAIL BIAS
* The folding tails are drawn at L = 3 um for matching and mirror a diode of their own unit. The diode
* takes two copies of the release 0.1 tail (12/1 on VBN) through a pfet mirror, because a 12/3 tail on
* VBN itself carries 4 % less at fast and 6 % more at slow, and the folder common mode, set by the
* tails against the bleed sources, would move with that error.
xfoldsink foldmirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 m=2 mult=2 as=3.48 ad=3.48 ps=24.58 pd=24.58   $ two 30 uA tails of release 0.1
xfoldmirror foldmirror foldmirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=6 mult=6 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ six unit diodes
xfoldsource foldbias foldmirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=6 mult=6 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ matches xfoldmirror, 60 uA
xfolddiode foldbias foldbias VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 m=6 mult=6 as=3.48 ad=3.48 ps=24.58 pd=24.58   $ six tail units, so each three-unit tail carries 30 uA

* FOLDER LOADS AND BLEEDS
xload0p VDD F0P VSS sky130_fd_pr__res_high_po_0p69 l=30.4   $ 15.9 kohm sets about 0.7 V p-p across the ring
xload0n VDD F0N VSS sky130_fd_pr__res_high_po_0p69 l=30.4   $ matches xload0p
xload1p VDD F1P VSS sky130_fd_pr__res_high_po_0p69 l=30.4   $ matches xload0p
xload1n VDD F1N VSS sky130_fd_pr__res_high_po_0p69 l=30.4   $ matches xload0p
xload2p VDD F2P VSS sky130_fd_pr__res_high_po_0p69 l=30.4   $ matches xload0p
xload2n VDD F2N VSS sky130_fd_pr__res_high_po_0p69 l=30.4   $ matches xload0p
xbleed0p F0P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 m=13 mult=13 as=4.64 ad=2.32 ps=33.16 pd=16.58   $ thirteen unit copies and a half unit take 135 of the 150 uA static side current
xbleed0phalf F0P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ one 8 um finger, the finger width of the units
xbleed0n F0N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 m=13 mult=13 as=4.64 ad=2.32 ps=33.16 pd=16.58   $ matches xbleed0p
xbleed0nhalf F0N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ matches xbleed0phalf
xbleed1p F1P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 m=7 mult=7 as=4.64 ad=2.32 ps=33.16 pd=16.58   $ seven unit copies and a half unit take 75 of the 90 uA static side current
xbleed1phalf F1P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ one 8 um finger, the finger width of the units
xbleed1n F1N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 m=7 mult=7 as=4.64 ad=2.32 ps=33.16 pd=16.58   $ matches xbleed1p
xbleed1nhalf F1N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ matches xbleed1phalf
xbleed2p F2P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 m=13 mult=13 as=4.64 ad=2.32 ps=33.16 pd=16.58   $ thirteen unit copies and a half unit take 135 of the 150 uA static side current
xbleed2phalf F2P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ one 8 um finger, the finger width of the units
xbleed2n F2N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 m=13 mult=13 as=4.64 ad=2.32 ps=33.16 pd=16.58   $ matches xbleed2p
xbleed2nhalf F2N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ matches xbleed2phalf

* RING
xring0 F0P R1P VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ 3.62 kohm at tt beside a folder node: the folder outputs are near sinusoidal, so equal segments pulled each tap crossing 0.12 to 0.15 LSB toward the folder crossing beside it; taps at 0.355 and 0.645 of the 10.2 kohm between folders put them back
xring1 R1P R2P VSS sky130_fd_pr__res_high_po_0p69 l=5.14   $ 2.95 kohm at tt in the middle, so a folder still sees 10.2 kohm to each neighbour and a segment settles in under 0.1 ns
xring2 R2P F1P VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0
xring3 F1P R4P VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0
xring4 R4P R5P VSS sky130_fd_pr__res_high_po_0p69 l=5.14   $ matches xring1
xring5 R5P F2P VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0
xring6 F2P R7P VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0
xring7 R7P R8P VSS sky130_fd_pr__res_high_po_0p69 l=5.14   $ matches xring1
xring8 R8P F0N VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0
xring9 F0N R1N VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0
xring10 R1N R2N VSS sky130_fd_pr__res_high_po_0p69 l=5.14   $ matches xring1
xring11 R2N F1N VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0
xring12 F1N R4N VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0
xring13 R4N R5N VSS sky130_fd_pr__res_high_po_0p69 l=5.14   $ matches xring1
xring14 R5N F2N VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0
xring15 F2N R7N VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0
xring16 R7N R8N VSS sky130_fd_pr__res_high_po_0p69 l=5.14   $ matches xring1
xring17 R8N F0P VSS sky130_fd_pr__res_high_po_0p69 l=6.58   $ matches xring0

* RING WIRING
cwf0p F0P VSS 20f   $ estimated ring wire, about 130 um
cwr1p R1P VSS 20f   $ estimated ring wire, about 130 um
cwr2p R2P VSS 20f   $ estimated ring wire, about 130 um
cwf1p F1P VSS 20f   $ estimated ring wire, about 130 um
cwr4p R4P VSS 20f   $ estimated ring wire, about 130 um
cwr5p R5P VSS 20f   $ estimated ring wire, about 130 um
cwf2p F2P VSS 20f   $ estimated ring wire, about 130 um
cwr7p R7P VSS 20f   $ estimated ring wire, about 130 um
cwr8p R8P VSS 20f   $ estimated ring wire, about 130 um
cwf0n F0N VSS 20f   $ estimated ring wire, about 130 um
cwr1n R1N VSS 20f   $ estimated ring wire, about 130 um
cwr2n R2N VSS 20f   $ estimated ring wire, about 130 um
cwf1n F1N VSS 20f   $ estimated ring wire, about 130 um
cwr4n R4N VSS 20f   $ estimated ring wire, about 130 um
cwr5n R5N VSS 20f   $ estimated ring wire, about 130 um
cwf2n F2N VSS 20f   $ estimated ring wire, about 130 um
cwr7n R7N VSS 20f   $ estimated ring wire, about 130 um
cwr8n R8N VSS 20f   $ estimated ring wire, about 130 um

* CLOCK WIRING
cwtrk TRK VSS 50f   $ estimated line along 18 followers, about 330 um
cwtrkb TRKB VSS 50f   $ estimated line along 18 followers, about 330 um

* FOLLOWER BIAS LINE
* The followers get their own sink line, because each switched sink dumps channel charge onto its gate
* line at every phase edge, and on VBN that charge would modulate every preamplifier and folder tail.
xfollowsource followbias VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=4 mult=4 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ four unit copies, 40 uA
xfollowdiode followbias followbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ unit density, so each three-unit sink carries 30 uA
xfollowhold followbias VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ about 1.2 pF holds the line through the sink switching charge

* SWITCHED FOLLOWERS
xfollow0p VDD VSS F0P TRK TRKB followbias H0P swfollower
xfollow0n VDD VSS F0N TRK TRKB followbias H0N swfollower
xfollow1p VDD VSS R1P TRK TRKB followbias H1P swfollower
xfollow1n VDD VSS R1N TRK TRKB followbias H1N swfollower
xfollow2p VDD VSS R2P TRK TRKB followbias H2P swfollower
xfollow2n VDD VSS R2N TRK TRKB followbias H2N swfollower
xfollow3p VDD VSS F1P TRK TRKB followbias H3P swfollower
xfollow3n VDD VSS F1N TRK TRKB followbias H3N swfollower
xfollow4p VDD VSS R4P TRK TRKB followbias H4P swfollower
xfollow4n VDD VSS R4N TRK TRKB followbias H4N swfollower
xfollow5p VDD VSS R5P TRK TRKB followbias H5P swfollower
xfollow5n VDD VSS R5N TRK TRKB followbias H5N swfollower
xfollow6p VDD VSS F2P TRK TRKB followbias H6P swfollower
xfollow6n VDD VSS F2N TRK TRKB followbias H6N swfollower
xfollow7p VDD VSS R7P TRK TRKB followbias H7P swfollower
xfollow7n VDD VSS R7N TRK TRKB followbias H7N swfollower
xfollow8p VDD VSS R8P TRK TRKB followbias H8P swfollower
xfollow8n VDD VSS R8N TRK TRKB followbias H8N swfollower

* EQUALIZERS
* Each pfet shorts a preamplifier or folder output pair in the clocked hold phase of stage 0, so
* that every sample starts from zero and carries none of the previous one. A single device between
* the two sides couples its gate edges into both alike. They close the cell, because the kit draws
* mismatch in netlist order.
xeqam1 AM1P EQB AM1N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ about 1.5 kohm at the 1.37 V output level, a few fF on each output
xeqa0 A0P EQB A0N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xeqam1
xeqa1 A1P EQB A1N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xeqam1
xeqa2 A2P EQB A2N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xeqam1
xeqa3 A3P EQB A3N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xeqam1
xeqa4 A4P EQB A4N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xeqam1
xeqa5 A5P EQB A5N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xeqam1
xeqa6 A6P EQB A6N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xeqam1
xeqa7 A7P EQB A7N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xeqam1
xeqa8 A8P EQB A8N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xeqam1
xeqa9 A9P EQB A9N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ matches xeqam1
xeqf0 F0P EQB F0N VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ about 0.8 kohm against the 15.9 kohm loads and the ring
xeqf1 F1P EQB F1N VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ matches xeqf0
xeqf2 F2P EQB F2N VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ matches xeqf0
.ends
