+timescale+1ps/1ps
rtl/docfin_decode.sv
rtl/docfin_align.sv
rtl/docfin_digital.sv
