* Lumped passives of the top level: ind_q7 alone, and line_q7 between 50 ohm ends
.include passives.spice

* inductor driven by a 1 A AC current, so v(ind) is its impedance
iind 0 ind dc 0 ac 1
xind ind 0 ind_q7 l=100p

* the same at a 17 GHz band centre, read at 17 GHz
iind17 0 ind17 dc 0 ac 1
xind17 ind17 0 ind_q7 l=100p f0=17e9
vline17 src_c 0 dc 0 ac 1
rsrc_c src_c in_c 50
xline_c in_c out_c 0 line_q7 len=1000u f0=17e9
rload_c out_c 0 50

* 1 mm lines, lossless and at Q = 7, each fed from 50 ohm and loaded with 50 ohm
vlossless src_a 0 dc 0 ac 1
rsrc_a src_a in_a 50
xline_a in_a out_a 0 line_q7 len=1000u q=1e9
rload_a out_a 0 50
vlossy src_b 0 dc 0 ac 1
rsrc_b src_b in_b 50
xline_b in_b out_b 0 line_q7 len=1000u
rload_b out_b 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 24G 24G
wrdata passives.txt v(ind) v(in_a) v(out_a) v(out_b)
ac lin 1 17G 17G
wrdata passives17.txt v(ind17) v(out_c)
.endc
.end
