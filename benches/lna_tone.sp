Aqunel lna_tone: a tone at the band centre at -40, -30 and -25 dBm through the whole LNA

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level, whose corners set band = 17
.param band=24

* EMF per side for a power available from 100 ohm differential
.param seg=16n ramp=0.2n
.param emf40={sqrt(8*100*10**((-40-30)/10))/2}
.param emf30={sqrt(8*100*10**((-30-30)/10))/2}
.param emf25={sqrt(8*100*10**((-25-30)/10))/2}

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

* one level per 16 ns segment, so each is read after 15 ns of settled bias.
* pwl() extrapolates its last slope, so the envelope ends on a flat point.
benv envelope 0 v = pwl(time, 0, {emf40}, {seg}, {emf40}, {seg+ramp}, {emf30}, {2*seg}, {emf30}, {2*seg+ramp}, {emf25}, {3*seg}, {emf25})
* the frequency is written out in the B sources: a .param holding it would come back from its printed
* value, one rounding off the 24e9 that the 24 GHz deck always had
bsrc_p src_p 0 v = v(envelope) * sin(2*pi*band*1e9*time)
rsrc_p src_p in_p 50
bsrc_n src_n 0 v = -v(envelope) * sin(2*pi*band*1e9*time)
rsrc_n src_n in_n 50
rload_p out_p 0 50
rload_n out_n 0 50

* the 24 GHz instance stands first: ngspice expands both branches of a .if, and the kit's mismatch
* draws follow that order, so the 24 GHz samples keep the draws they had before the band was a parameter
.if (band != 17)
xdut in_p in_n out_p out_n iref step1_n step2_n step3_n vdd 0 aqunel
.else
xdut in_p in_n out_p out_n iref step1_n step2_n step3_n vdd 0 aqunel17
.endif

.options method=gear
.control
save v(out_p) v(out_n) v(src_p) v(src_n) v(vdd) v(iref) vdd#branch l.xdut.xfront.xll1p.l1#branch l.xdut.xfront.xll1n.l1#branch l.xdut.xback.xll2p.l1#branch l.xdut.xback.xll2n.l1#branch
tran 0.5p 48n
let vdd_current = -vdd#branch
let i_stage1 = l.xdut.xfront.xll1p.l1#branch + l.xdut.xfront.xll1n.l1#branch
let i_stage2 = l.xdut.xback.xll2p.l1#branch + l.xdut.xback.xll2n.l1#branch
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(out_p) v(out_n) v(src_p) v(src_n) vdd_current v(vdd) v(iref) i_stage1 i_stage2
.endc
.end
