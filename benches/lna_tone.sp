Aqunel lna_tone: a 24 GHz tone at -40 dBm through the whole LNA

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice

* -40 dBm available from 100 ohm differential is 8.94 mV of EMF, split over the two sides
.param tone_dbm=-40
.param emf={sqrt(8*100*10**((tone_dbm-30)/10))/2}

vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
iref vdd iref 250u
rref vdd iref 1meg
vstep1 step1_drive 0 {vdd}
rstep1 step1_drive step1_n 1k
vstep2 step2_drive 0 {vdd}
rstep2 step2_drive step2_n 1k
vstep3 step3_drive 0 {vdd}
rstep3 step3_drive step3_n 1k

vsrc_p src_p 0 dc 0 sin(0 {emf} 24G)
rsrc_p src_p in_p 50
vsrc_n src_n 0 dc 0 sin(0 {-emf} 24G)
rsrc_n src_n in_n 50
rload_p out_p 0 50
rload_n out_n 0 50

xdut in_p in_n out_p out_n iref step1_n step2_n step3_n vdd 0 aqunel

.options method=gear
.control
save v(out_p) v(out_n) v(src_p) v(src_n) v(vdd) v(iref) vdd#branch l.xdut.xll1p.l1#branch l.xdut.xll1n.l1#branch l.xdut.xll2p.l1#branch l.xdut.xll2n.l1#branch
tran 0.5p 3n
let vdd_current = -vdd#branch
let i_stage1 = l.xdut.xll1p.l1#branch + l.xdut.xll1n.l1#branch
let i_stage2 = l.xdut.xll2p.l1#branch + l.xdut.xll2n.l1#branch
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(out_p) v(out_n) v(src_p) v(src_n) vdd_current v(vdd) v(iref) i_stage1 i_stage2
.endc
.end
