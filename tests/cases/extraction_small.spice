* pair, extracted by Magic
.subckt pair VDD VSS INP INN OUTP OUTN
X0 OUTN INP tail VSS sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.4 as=2.4 ps=16.8 w=4 l=0.5
X1 tail INP OUTN VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=8.0 as=1.2 ps=8.4 w=4 l=0.5
X2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.4 as=2.4 ps=16.8
+ w=4 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.4 as=900 ps=6000 w=4 l=0.5
X4 VDD OUTP VSS sky130_fd_pr__res_high_po_0p69 l=10
X5 VDD OUTN VSS sky130_fd_pr__res_high_po_0p69 l=10
X6 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=10.5
C0 OUTP OUTN 0.4f
C1 OUTP INP 2.5e-15
C2 OUTN VDD 0.3f
C3 tail VSS 12f
C4 INP INN 6e-16
.ends
