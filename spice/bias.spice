.subckt bias VDD VSS VBN VBP

* CORE
xmn1 ncore ncore VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit diode, 10 uA
xmn2 pcore ncore rtail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units, gm of xmn1 set by xr1
xr1 rtail VSS VSS sky130_fd_pr__res_high_po_1p41 l=31 $ 7.4 kohm sets IU to 10 uA
xmp3 pcore pcore VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ unit diode, 10 uA
xmp4 ncore pcore VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ unit copy, 10 uA

* OUTPUT DIODES
xmp5 VBN pcore VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 mult=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ two units feed VBN
xmn6 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two unit diodes, 20 uA
xmn7 VBP ncore VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two units feed VBP
xmp8 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 mult=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ two unit diodes, 20 uA

* START-UP
xms1a pullup VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-up, about 0.4 uA
xms1b kick VSS pullup VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ second half of the pull-up
xms2 kick ncore VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit copy overpowers the pull-up
xms3 pcore kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls pcore down until the core runs, from about 1.2 V at slow

.ends bias
