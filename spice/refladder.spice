.subckt refladder VDD VSS VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBP PM1 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 NM1 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9

* P LADDER
xrp0 P0 pbottom VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp1 psegment1 P0 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp2 P1 psegment1 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp3 psegment2 P1 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp4 P2 psegment2 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp5 psegment3 P2 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp6 P3 psegment3 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp7 psegment4 P3 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp8 P4 psegment4 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp9 psegment5 P4 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp10 P5 psegment5 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp11 psegment6 P5 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp12 P6 psegment6 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp13 psegment7 P6 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp14 P7 psegment7 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp15 psegment8 P7 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp16 P8 psegment8 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrp17 ptop P8 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrpover P9 ptop VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment beyond the top point
xrpunder pbottom PM1 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment below the bottom point

* P REPLICA FOLLOWERS
xfptop VSS VREFP ptop ptop sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=8 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ a quarter of the T/H follower at its density
xfpbottom VSS VREFN pbottom pbottom sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=8 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ a quarter of the T/H follower at its density
xiptop ptop VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 80 uA, the T/H source scaled by a quarter
xipbottom pbottom VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 80 uA, the T/H source scaled by a quarter

* P LADDER CURRENT
xlpsource P9 looptop VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 m=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ twice the dummy current, 50 uA
xlpsink PM1 loopbottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice the dummy current, 50 uA

* P TAP WIRING
cwpm1 PM1 VSS 20f $ tap route to its preamplifier
cwp0 P0 VSS 20f $ tap route to its preamplifier
cwp1 P1 VSS 20f $ tap route to its preamplifier
cwp2 P2 VSS 20f $ tap route to its preamplifier
cwp3 P3 VSS 20f $ tap route to its preamplifier
cwp4 P4 VSS 20f $ tap route to its preamplifier
cwp5 P5 VSS 20f $ tap route to its preamplifier
cwp6 P6 VSS 20f $ tap route to its preamplifier
cwp7 P7 VSS 20f $ tap route to its preamplifier
cwp8 P8 VSS 20f $ tap route to its preamplifier
cwp9 P9 VSS 20f $ tap route to its preamplifier

* N LADDER
xrn0 N0 nbottom VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn1 nsegment1 N0 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn2 N1 nsegment1 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn3 nsegment2 N1 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn4 N2 nsegment2 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn5 nsegment3 N2 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn6 N3 nsegment3 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn7 nsegment4 N3 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn8 N4 nsegment4 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn9 nsegment5 N4 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn10 N5 nsegment5 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn11 nsegment6 N5 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn12 N6 nsegment6 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn13 nsegment7 N6 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn14 N7 nsegment7 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn15 nsegment8 N7 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn16 N8 nsegment8 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrn17 ntop N8 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment, 555 ohm
xrnover N9 ntop VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment beyond the top point
xrnunder nbottom NM1 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ half segment below the bottom point

* N REPLICA FOLLOWERS
xfntop VSS VREFP ntop ntop sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=8 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ a quarter of the T/H follower at its density
xfnbottom VSS VREFN nbottom nbottom sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=8 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ a quarter of the T/H follower at its density
xintop ntop VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 80 uA, the T/H source scaled by a quarter
xinbottom nbottom VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 80 uA, the T/H source scaled by a quarter

* N LADDER CURRENT
xlnsource N9 looptop VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 m=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ twice the dummy current, 50 uA
xlnsink NM1 loopbottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice the dummy current, 50 uA

* N TAP WIRING
cwnm1 NM1 VSS 20f $ tap route to its preamplifier
cwn0 N0 VSS 20f $ tap route to its preamplifier
cwn1 N1 VSS 20f $ tap route to its preamplifier
cwn2 N2 VSS 20f $ tap route to its preamplifier
cwn3 N3 VSS 20f $ tap route to its preamplifier
cwn4 N4 VSS 20f $ tap route to its preamplifier
cwn5 N5 VSS 20f $ tap route to its preamplifier
cwn6 N6 VSS 20f $ tap route to its preamplifier
cwn7 N7 VSS 20f $ tap route to its preamplifier
cwn8 N8 VSS 20f $ tap route to its preamplifier
cwn9 N9 VSS 20f $ tap route to its preamplifier

* DUMMY LADDER
* Twice the ladder resistance between two flipped followers, so its current is exactly the span over the resistance.
xrd0 dummytop dummy1 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd1 dummy1 dummy2 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd2 dummy2 dummy3 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd3 dummy3 dummy4 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd4 dummy4 dummy5 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd5 dummy5 dummy6 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd6 dummy6 dummy7 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd7 dummy7 dummy8 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd8 dummy8 dummy9 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd9 dummy9 dummy10 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd10 dummy10 dummy11 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd11 dummy11 dummy12 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd12 dummy12 dummy13 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd13 dummy13 dummy14 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd14 dummy14 dummy15 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd15 dummy15 dummy16 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd16 dummy16 dummy17 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd17 dummy17 dummy18 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd18 dummy18 dummy19 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd19 dummy19 dummy20 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd20 dummy20 dummy21 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd21 dummy21 dummy22 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd22 dummy22 dummy23 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd23 dummy23 dummy24 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd24 dummy24 dummy25 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd25 dummy25 dummy26 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd26 dummy26 dummy27 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd27 dummy27 dummy28 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd28 dummy28 dummy29 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd29 dummy29 dummy30 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd30 dummy30 dummy31 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd31 dummy31 dummy32 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd32 dummy32 dummy33 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd33 dummy33 dummy34 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd34 dummy34 dummy35 VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders
xrd35 dummy35 dummybottom VSS sky130_fd_pr__res_high_po_1p41 l=1.2 $ same half segment as the ladders

* DUMMY TOP LOOP
xfdtop looptop VREFP dummytop dummytop sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ one follower unit, 10 uA
xsdtop looptop VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ holds xfdtop at 10 uA
xidtop dummytop VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ feeds xfdtop, so xlooptop carries only the dummy current
xlooptop dummytop looptop VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 m=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 25 uA, mirrored twice into P9 and N9
xcdtop looptop VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 450 fF dominant pole

* DUMMY BOTTOM LOOP
xfdbottom loopbottom VREFN dummybottom dummybottom sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ one follower unit, 10 uA
xsdbottom loopbottom VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ holds xfdbottom at 10 uA
xidbottom dummybottom VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ feeds xfdbottom
xloopbottom dummybottom loopbottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 25 uA, mirrored twice out of PM1 and NM1
xcdbottom loopbottom VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 450 fF dominant pole

* TRIM INVERTERS
* Trim moves the replica currents instead of the replica gates, because no sink can pull current
* from a gate node near VREFN (0.05 V). Each unit shifts its ladder by about 0.8 mV at tt.
xtrimp0 trimbar0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static logic
xtrimn0 trimbar0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static logic
xtrimp1 trimbar1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static logic
xtrimn1 trimbar1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static logic
xtrimp2 trimbar2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static logic
xtrimn2 trimbar2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static logic
xtrimp3 trimbar3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static logic
xtrimn3 trimbar3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static logic
xtrimp4 trimbar4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static logic
xtrimn4 trimbar4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static logic

* TRIM P TOP
xtptop0 ptopbit0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 trim unit pushed
xsptop0 ptop trimbar0 ptopbit0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the source
xtptop1 ptopbit1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 trim units pushed
xsptop1 ptop trimbar1 ptopbit1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the source
xtptop2 ptopbit2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 trim units pushed
xsptop2 ptop trimbar2 ptopbit2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the source
xtptop3 ptopbit3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 trim units pushed
xsptop3 ptop trimbar3 ptopbit3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the source
xtptop4 ptopbit4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 m=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 16 trim units pushed
xsptop4 ptop trimbar4 ptopbit4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the source
xfixptop ptop VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 m=14 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mid-code return, 14 units
xfixptoppart ptop VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.49 l=3.04 as=0.1421 ad=0.1421 ps=1.56 pd=1.56 $ rest of the return, short of 16 units by the mid-code offset

* TRIM P BOTTOM
xtpbottom0 pbottombit0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 trim unit pushed
xspbottom0 pbottom trimbar0 pbottombit0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the source
xtpbottom1 pbottombit1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 trim units pushed
xspbottom1 pbottom trimbar1 pbottombit1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the source
xtpbottom2 pbottombit2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 trim units pushed
xspbottom2 pbottom trimbar2 pbottombit2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the source
xtpbottom3 pbottombit3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 trim units pushed
xspbottom3 pbottom trimbar3 pbottombit3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the source
xtpbottom4 pbottombit4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 m=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 16 trim units pushed
xspbottom4 pbottom trimbar4 pbottombit4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the source
xfixpbottom pbottom VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 m=14 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mid-code return, 14 units
xfixpbottompart pbottom VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.49 l=3.04 as=0.1421 ad=0.1421 ps=1.56 pd=1.56 $ rest of the return, short of 16 units by the mid-code offset

* TRIM N TOP
xsntop0 ntop TRIM0 ntopbit0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the sink
xtntop0 ntopbit0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 trim unit pulled
xsntop1 ntop TRIM1 ntopbit1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the sink
xtntop1 ntopbit1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 trim units pulled
xsntop2 ntop TRIM2 ntopbit2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the sink
xtntop2 ntopbit2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 4 trim units pulled
xsntop3 ntop TRIM3 ntopbit3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the sink
xtntop3 ntopbit3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 8 trim units pulled
xsntop4 ntop TRIM4 ntopbit4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the sink
xtntop4 ntopbit4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 trim units pulled
xfixntop ntop VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 m=14 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mid-code return, 14 units
xfixntoppart ntop VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.96 l=2.4 as=0.5684 ad=0.5684 ps=4.5 pd=4.5 $ rest of the return, short of 16 units by the mid-code offset

* TRIM N BOTTOM
xsnbottom0 nbottom TRIM0 nbottombit0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the sink
xtnbottom0 nbottombit0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 trim unit pulled
xsnbottom1 nbottom TRIM1 nbottombit1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the sink
xtnbottom1 nbottombit1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 trim units pulled
xsnbottom2 nbottom TRIM2 nbottombit2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the sink
xtnbottom2 nbottombit2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 4 trim units pulled
xsnbottom3 nbottom TRIM3 nbottombit3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the sink
xtnbottom3 nbottombit3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 8 trim units pulled
xsnbottom4 nbottom TRIM4 nbottombit4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, small beside the sink
xtnbottom4 nbottombit4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.04 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 trim units pulled
xfixnbottom nbottom VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 m=14 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mid-code return, 14 units
xfixnbottompart nbottom VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.96 l=2.4 as=0.5684 ad=0.5684 ps=4.5 pd=4.5 $ rest of the return, short of 16 units by the mid-code offset

.ends refladder
