* A tone at the band centre through the band's resonant stand-in, with a resistive stand-in for the
* supply side. The band is a parameter as in benches/: 24 by default, and a later .param band=17
* picks the 17 GHz instance and tone.
.include tpad.inc
.include resonant.inc

.param band=24

bsrc_p src_p 0 v = 50m * sin(2*pi*band*1e9*time)
bsrc_n src_n 0 v = -50m * sin(2*pi*band*1e9*time)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
rload_p out_p 0 50
rload_n out_n 0 50

.if (band != 17)
xdut in_p in_n out_p out_n resonant24
.else
xdut in_p in_n out_p out_n resonant17
.endif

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
