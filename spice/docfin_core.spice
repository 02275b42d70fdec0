.include bias.spice
.include clockgen.spice
.include th.spice
.include refladder.spice
.include swfollower.spice
.include stage0.spice
.include foldstage.spice
.include foldlast.spice
.include strongarm.spice

.subckt docfin_core VDD VSS INP INN VREFP VREFN CLK TRACK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14

* BIAS AND CLOCKS
xbias VDD VSS VBN VBP bias
xclock VDD VSS CLK TRACK PA PAB PB PBB STBA STBB EQB clockgen

* TRACK-AND-HOLD AND REFERENCES
xth VDD VSS INP INN PB PBB VBP THP THN th
xladder VDD VSS VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBP PM1 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 NM1 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 LOOPTOP LOOPTOP LOOPBOTTOM LOOPBOTTOM refladder
* Ladder tap routes to stage 0. They sit here rather than in refladder, because LVS of the drawn
* cell refuses ideal elements. Benches that place refladder alone go without them, which makes no
* difference in ladder_loop (AC), mismatch_ladder (DC), stage0_offset and mismatch_stage0 (slow
* ramps). The kickback transient of the refladder bench keeps only its own 20 fF gate load per tap.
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

* FOLDING STAGES
xstage0 VDD VSS THP THN PM1 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 NM1 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 VBN VBP PA PAB EQB S0F0P S0F0N S0F1P S0F1N S0F2P S0F2N A1P A1N A4P A4N A7P A7N S0H0P S0H0N S0H1P S0H1N S0H2P S0H2N S0H3P S0H3N S0H4P S0H4N S0H5P S0H5N S0H6P S0H6N S0H7P S0H7N S0H8P S0H8N stage0
xstage1 VDD VSS S0H0P S0H0N S0H1P S0H1N S0H2P S0H2N S0H3P S0H3N S0H4P S0H4N S0H5P S0H5N S0H6P S0H6N S0H7P S0H7N S0H8P S0H8N VBN VBP PB PBB S1F0P S1F0N S1F1P S1F1N S1F2P S1F2N S1H0P S1H0N S1H1P S1H1N S1H2P S1H2N S1H3P S1H3N S1H4P S1H4N S1H5P S1H5N S1H6P S1H6N S1H7P S1H7N S1H8P S1H8N foldstage
xstage2 VDD VSS S1H0P S1H0N S1H1P S1H1N S1H2P S1H2N S1H3P S1H3N S1H4P S1H4N S1H5P S1H5N S1H6P S1H6N S1H7P S1H7N S1H8P S1H8N VBN VBP PA PAB S2F0P S2F0N S2F1P S2F1N S2F2P S2F2N S2H0P S2H0N S2H1P S2H1N S2H2P S2H2N S2H3P S2H3N S2H4P S2H4N S2H5P S2H5N S2H6P S2H6N S2H7P S2H7N S2H8P S2H8N foldstage
xstage3 VDD VSS S2H0P S2H0N S2H1P S2H1N S2H2P S2H2N S2H3P S2H3N S2H4P S2H4N S2H5P S2H5N S2H6P S2H6N S2H7P S2H7N S2H8P S2H8N VBN VBP S3F0P S3F0N S3F1P S3F1N S3F2P S3F2N foldlast

* COMPARATORS
xcoarselo VDD VSS A1P A1N STBA C0 C0B strongarm
xcoarsem0 VDD VSS A4P A4N STBA C1 C1B strongarm
xcoarsehi VDD VSS A7P A7N STBA C2 C2B strongarm
xstage0t VDD VSS S0F0P S0F0N STBA C3 C3B strongarm
xstage0m VDD VSS S0F1P S0F1N STBA C4 C4B strongarm
xstage0b VDD VSS S0F2P S0F2N STBA C5 C5B strongarm
xstage1t VDD VSS S1F0P S1F0N STBB C6 C6B strongarm
xstage1m VDD VSS S1F1P S1F1N STBB C7 C7B strongarm
xstage1b VDD VSS S1F2P S1F2N STBB C8 C8B strongarm
xstage2t VDD VSS S2F0P S2F0N STBA C9 C9B strongarm
xstage2m VDD VSS S2F1P S2F1N STBA C10 C10B strongarm
xstage2b VDD VSS S2F2P S2F2N STBA C11 C11B strongarm
xstage3t VDD VSS S3F0P S3F0N STBB C12 C12B strongarm
xstage3m VDD VSS S3F1P S3F1N STBB C13 C13B strongarm
xstage3b VDD VSS S3F2P S3F2N STBB C14 C14B strongarm

* WIRE ESTIMATES
* Routing between blocks, from a floorplan of about 400 um by 300 um at 0.2 fF/um. The T/H outputs
* carry their route inside th, and the ladder taps theirs beside xladder above.
cwvbn VBN VSS 300f   $ bias line along every stage
cwvbp VBP VSS 300f
cws0h0p S0H0P VSS 5f
cws0h0n S0H0N VSS 5f
cws0h1p S0H1P VSS 5f
cws0h1n S0H1N VSS 5f
cws0h2p S0H2P VSS 5f
cws0h2n S0H2N VSS 5f
cws0h3p S0H3P VSS 5f
cws0h3n S0H3N VSS 5f
cws0h4p S0H4P VSS 5f
cws0h4n S0H4N VSS 5f
cws0h5p S0H5P VSS 5f
cws0h5n S0H5N VSS 5f
cws0h6p S0H6P VSS 5f
cws0h6n S0H6N VSS 5f
cws0h7p S0H7P VSS 5f
cws0h7n S0H7N VSS 5f
cws0h8p S0H8P VSS 5f
cws0h8n S0H8N VSS 5f
cws1h0p S1H0P VSS 5f
cws1h0n S1H0N VSS 5f
cws1h1p S1H1P VSS 5f
cws1h1n S1H1N VSS 5f
cws1h2p S1H2P VSS 5f
cws1h2n S1H2N VSS 5f
cws1h3p S1H3P VSS 5f
cws1h3n S1H3N VSS 5f
cws1h4p S1H4P VSS 5f
cws1h4n S1H4N VSS 5f
cws1h5p S1H5P VSS 5f
cws1h5n S1H5N VSS 5f
cws1h6p S1H6P VSS 5f
cws1h6n S1H6N VSS 5f
cws1h7p S1H7P VSS 5f
cws1h7n S1H7N VSS 5f
cws1h8p S1H8P VSS 5f
cws1h8n S1H8N VSS 5f
cws2h0p S2H0P VSS 5f
cws2h0n S2H0N VSS 5f
cws2h1p S2H1P VSS 5f
cws2h1n S2H1N VSS 5f
cws2h2p S2H2P VSS 5f
cws2h2n S2H2N VSS 5f
cws2h3p S2H3P VSS 5f
cws2h3n S2H3N VSS 5f
cws2h4p S2H4P VSS 5f
cws2h4n S2H4N VSS 5f
cws2h5p S2H5P VSS 5f
cws2h5n S2H5N VSS 5f
cws2h6p S2H6P VSS 5f
cws2h6n S2H6N VSS 5f
cws2h7p S2H7P VSS 5f
cws2h7n S2H7N VSS 5f
cws2h8p S2H8P VSS 5f
cws2h8n S2H8N VSS 5f
.ends
