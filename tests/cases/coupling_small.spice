* foldpair, extracted by Magic
.subckt foldpair VDD VSS TRK TRKB EQB F0P F0N A1P A1N
X0 F0P A1P xfold1_sleft VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=3.48 ps=25.16 w=6 l=0.5
X1 F0N A1N xfold1_sright VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=3.48 ps=25.16
+ w=6 l=0.5
X2 xfold1_sleft xfold1_sright VSS sky130_fd_pr__res_high_po_0p69 l=13.4
C0 TRK F0P 2.5f
C1 F0N TRK 0.4f
C2 TRK f0p 1e-15
C3 TRKB F0P 0.3f
C4 TRKB F0N 0.3f
C5 EQB a1n 1.2f
C6 F0P VSS 40f
C7 F0N VSS 38f
C8 A1P VSS 20f
C9 A1N VSS 20f
C10 xfold1_sleft TRK 0.2f
C11 TRK VSS 10f
C12 F0P F0N 5f
C13 xfold1_sright VSS 3f
.ends
