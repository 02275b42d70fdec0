.subckt th VDD VSS INP INN PB PBB VBP THP THN

* SAMPLING SWITCHES
xsnp INP PB holdp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 140 ps with the hold capacitor at 0.55 V input
xsnn INN PB holdn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 140 ps with the hold capacitor at 0.55 V input
xspp INP PBB holdp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nearly off at 0.3 V, kept small
xspn INN PBB holdn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nearly off at 0.3 V, kept small

* DUMMY SWITCHES
xdnp holdp PBB holdp VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ half of xsnp
xdnn holdn PBB holdn VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ half of xsnn
xdpp holdp PB holdp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ half of xspp
xdpn holdn PB holdn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ half of xspn

* HOLD CAPACITORS
xchp holdp VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 300 fF
xchn holdn VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 300 fF

* FOLLOWERS
xfp VSS holdp THP THP sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=64 mult=64 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 64 units of 10 uA, twice the 32 of release 0.1 for 0.7 mV of pair mismatch; the replicas keep the unit
xfn VSS holdn THN THN sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=64 mult=64 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ matches xfp
xip THP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=64 mult=64 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 640 uA from VBP
xin THN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=64 mult=64 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 640 uA from VBP

* WIRE LOAD
cwp THP VSS 50f $ route to 22 preamplifier gates
cwn THN VSS 50f $ route to 22 preamplifier gates

.ends th
