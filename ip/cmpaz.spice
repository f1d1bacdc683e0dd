* placeholder
.subckt cmpaz in out vdd vss det_en az cmp_clk
.ends cmpaz
