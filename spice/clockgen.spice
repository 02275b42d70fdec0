.subckt clockgen_inv VDD VSS IN OUT wn=1 wp=2 l=0.15
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ width set per instance
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ twice the nfet for equal edges
.ends

.subckt clockgen_nor VDD VSS A B OUT wn=1 wp=4
xna OUT A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ width set per instance
xnb OUT B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ matches xna
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ two in series, four times the nfet
xpb OUT B mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ matches xpa
.ends

.subckt clockgen_nand3 VDD VSS A B C OUT wn=3 wp=2
xna OUT A mid1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ three in series, three times the inverter's nfet
xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ matches xna
xnc mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ matches xna
xpa OUT A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ width set per instance
xpb OUT B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ matches xpa
xpc OUT C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ matches xpa
.ends

.subckt clockgen VDD VSS CLK TRACK PA PAB PB PBB STBA STBB EQB

* INPUT
* CLK goes straight into the PB gate, so the sampling edge passes three gates only.
xclkinv VDD VSS CLK clk_b clockgen_inv wn=1 wp=2   $ light load on the CLK pin

* NON-OVERLAP CORE
* Each NOR is released by the other phase taken at the far end of its driver and delayed by four
* gates, so the gap at the loads covers the strobe delay and the comparator integration.
xnora VDD VSS clk_b pb_late pa_core clockgen_nor wn=1 wp=4   $ drives one predriver
xnorb VDD VSS CLK pa_late pb_core clockgen_nor wn=2 wp=8   $ stronger, it sets the sampling edge
xpad1 VDD VSS PA pa_d1 clockgen_inv wn=0.42 wp=0.84   $ minimum gates for delay
xpad2 VDD VSS pa_d1 pa_d2 clockgen_inv wn=0.42 wp=0.84   $ same as xpad1
xpad3 VDD VSS pa_d2 pa_d3 clockgen_inv wn=0.42 wp=0.84   $ same as xpad1
xpad4 VDD VSS pa_d3 pa_late clockgen_inv wn=0.42 wp=0.84   $ same as xpad1
xpbd1 VDD VSS PB pb_d1 clockgen_inv wn=0.42 wp=0.84   $ same as xpad1
xpbd2 VDD VSS pb_d1 pb_d2 clockgen_inv wn=0.42 wp=0.84   $ same as xpad1
xpbd3 VDD VSS pb_d2 pb_d3 clockgen_inv wn=0.42 wp=0.84   $ same as xpad1
xpbd4 VDD VSS pb_d3 pb_late clockgen_inv wn=0.42 wp=0.84   $ same as xpad1

* PA DRIVERS
* TRACK high forces both phases high and both strobes low, for DC sweeps and the trim search.
xpa1 VDD VSS pa_core TRACK pa_pre clockgen_nor wn=3 wp=12   $ fanout near 5, series pfets twice the inverter's
xpa2 VDD VSS pa_pre PA clockgen_inv wn=10 wp=20   $ about 120 ps edges into 0.45 pF
xpa3 VDD VSS pa_pre pab_pre clockgen_inv wn=2 wp=4   $ one stage more for the complement
xpa4 VDD VSS pab_pre PAB clockgen_inv wn=10 wp=20   $ same as xpa2

* PB DRIVERS
xpb1 VDD VSS pb_core TRACK pb_pre clockgen_nor wn=4 wp=16   $ fanout near 4 on the sampling path, series pfets twice the inverter's
xpb2 VDD VSS pb_pre PB clockgen_inv wn=12 wp=24   $ about 120 ps edges into 0.5 pF with the T/H switch
xpb3 VDD VSS pb_pre pbb_pre clockgen_inv wn=2.5 wp=5   $ one stage more for the complement
xpb4 VDD VSS pbb_pre PBB clockgen_inv wn=12 wp=24   $ same as xpb2

* STROBES
* Taken from the predriver, so each strobe rises about one gate delay after its phase falls.
xsa1 VDD VSS pa_pre stba_pre clockgen_inv wn=1.5 wp=3   $ fanout near 4
xsa2 VDD VSS stba_pre STBA clockgen_inv wn=6 wp=12   $ 0.3 pF of comparator clocks and route
xsb1 VDD VSS pb_pre stbb_pre clockgen_inv wn=1.5 wp=3   $ same as xsa1
xsb2 VDD VSS stbb_pre STBB clockgen_inv wn=6 wp=12   $ same as xsa2

* STAGE 0 EQUALIZE
* EQB is low for about 2.4 ns while PB is high and PA low, so stage 0 is reset after its comparators
* have decided and then tracks the T/H for the rest of the phase. The delays are long-channel
* inverters, slower at slow where the comparators decide later. TRACK holds PB high, so the end
* delay keeps EQB high in track mode.
xeqstart1 VDD VSS PB eq_s1 clockgen_inv wn=0.42 wp=0.84 l=0.5   $ about 0.5 ns to eq_start at tt
xeqstart2 VDD VSS eq_s1 eq_start clockgen_inv wn=0.42 wp=0.84 l=0.5   $ matches xeqstart1
xeqend1 VDD VSS eq_start eq_e1 clockgen_inv wn=0.42 wp=0.84 l=1   $ about 2.6 ns more to eq_end_b at tt
xeqend2 VDD VSS eq_e1 eq_e2 clockgen_inv wn=0.42 wp=0.84 l=1   $ matches xeqend1
xeqend3 VDD VSS eq_e2 eq_e3 clockgen_inv wn=0.42 wp=0.84 l=1   $ matches xeqend1
xeqend4 VDD VSS eq_e3 eq_e4 clockgen_inv wn=0.42 wp=0.84 l=1   $ matches xeqend1
xeqend5 VDD VSS eq_e4 eq_end_b clockgen_inv wn=0.42 wp=0.84 l=1   $ matches xeqend1
xeq1 VDD VSS eq_start eq_end_b PAB eq_pre clockgen_nand3 wn=1.5 wp=1   $ light load on PAB
xeq2 VDD VSS eq_pre eq_mid clockgen_inv wn=1 wp=2   $ fanout near 4
xeq3 VDD VSS eq_mid EQB clockgen_inv wn=4 wp=8   $ 14 equalizer gates and their route

* CLOCK LINE WIRING
cwpa PA VSS 0.2p   $ about 0.2 pF of route per phase line
cwpab PAB VSS 0.2p
cwpb PB VSS 0.2p
cwpbb PBB VSS 0.2p
cwstba STBA VSS 0.2p
cwstbb STBB VSS 0.2p
cweqb EQB VSS 0.1p   $ stage 0 only
.ends
