* 24 GHz tone through the DUT, with a resistive stand-in for the supply side
.include tpad.inc
.include dut.inc

vsrc_p src_p 0 sin(0 50m 24G)
vsrc_n src_n 0 sin(0 -50m 24G)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
rload_p out_p 0 50
rload_n out_n 0 50

vdd vdd 0 dc 1.2
riref_top vdd iref 400
riref_bottom iref 0 800
vsense1 vdd stage1 0
rstage1 stage1 0 600
vsense2 vdd stage2 0
rstage2 stage2 0 400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 2n 0 0.5p
let i_stage1 = i(vsense1)
let i_stage2 = i(vsense2)
let vdd_current = -i(vdd)
wrdata tone.txt v(out_p) v(out_n) v(src_p) v(src_n) vdd_current v(vdd) v(iref) i_stage1 i_stage2
.endc
.end
