.subckt clockgen_inv VDD VSS IN OUT wn=1 wp=2
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ width set per instance
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ twice the nfet for equal edges
.ends

.subckt clockgen_nor VDD VSS A B OUT wn=1 wp=4
xna OUT A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ width set per instance
xnb OUT B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ matches xna
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ two in series, four times the nfet
xpb OUT B mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ matches xpa
.ends

.subckt clockgen_nand VDD VSS A B OUT wn=2 wp=2
xna OUT A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ two in series, twice the inverter's nfet
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}   $ matches xna
xpa OUT A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ width set per instance
xpb OUT B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}   $ matches xpa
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
* EQB is low while PB is high and PA low, which is the clocked hold phase of stage 0 after its
* comparators have decided. TRACK holds PA high, so EQB stays high in track mode.
xeq1 VDD VSS PB PAB eq_pre clockgen_nand wn=1 wp=1   $ light load on the phase lines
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
