Aqunel power_up: vdd ramp with the reference late or absent, terminal voltages of every device

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level, whose corners set band = 17
.param band=24

* ref=1: the reference arrives 1 us after vdd is up; ref=0: it never comes
.param ramp=1u ref=1

vdd vdd_source 0 pwl(0 0 {ramp} {vdd})
rdd vdd_source vdd 0.5
iref vdd iref pwl(0 0 {2*ramp} 0 {2*ramp+10n} {250u*ref})
rref vdd iref 1meg
vstep1 step1_drive 0 pwl(0 0 {ramp} {vdd})
rstep1 step1_drive step1_n 1k
vstep2 step2_drive 0 pwl(0 0 {ramp} {vdd})
rstep2 step2_drive step2_n 1k
vstep3 step3_drive 0 pwl(0 0 {ramp} {vdd})
rstep3 step3_drive step3_n 1k
rin_p in_p 0 50
rin_n in_n 0 50
rload_p out_p 0 50
rload_n out_n 0 50

* the 24 GHz instance stands first: ngspice expands both branches of a .if, and the kit's mismatch
* draws follow that order, so the 24 GHz samples keep the draws they had before the band was a parameter
.if (band != 17)
xdut in_p in_n out_p out_n iref step1_n step2_n step3_n vdd 0 aqunel
.else
xdut in_p in_n out_p out_n iref step1_n step2_n step3_n vdd 0 aqunel17
.endif

.options method=gear reltol=1e-4
.control
save all vdd#branch
tran 1n 4u 0 2n uic
let vdd_current = -vdd#branch
set wr_singlescale
set wr_vecnames
* terminals of every transistor, by the nets of the schematics
wrdata terminals.txt vdd_current v(vdd) v(iref) v(step1_n) v(step2_n) v(step3_n)
+ v(xdut.vbias) v(xdut.vbias2) v(xdut.vcas)
+ v(xdut.xfront.col1_p) v(xdut.xfront.col1_n) v(xdut.xfront.xs1.mid_p) v(xdut.xfront.xs1.mid_n) v(xdut.xfront.xs1.cas_p) v(xdut.xfront.xs1.cas_n)
+ v(xdut.xfront.xs1.base_p) v(xdut.xfront.xs1.base_n) v(xdut.xfront.emit1_p) v(xdut.xfront.emit1_n)
+ v(xdut.xback.col2_p) v(xdut.xback.col2_n) v(xdut.xback.xs2.mid_p) v(xdut.xback.xs2.mid_n) v(xdut.xback.xs2.cas_p) v(xdut.xback.xs2.cas_n)
+ v(xdut.xback.xs2.base_p) v(xdut.xback.xs2.base_n) v(xdut.xback.xs2.ee_p) v(xdut.xback.xs2.ee_n)
+ v(xdut.xback.xagc.g1) v(xdut.xback.xagc.g2) v(xdut.xback.xagc.g3)
+ v(xdut.xbias.bref) v(xdut.xbias.eref) v(xdut.xbias.pgate) v(xdut.xbias.nsrc) v(xdut.xbias.ncol) v(xdut.xbias.bcas)
+ v(xdut.xbias.ncopy) v(xdut.xbias.ccopy) v(xdut.xbias.cref2) v(xdut.xbias.bcopy) v(xdut.xbias.ecopy) v(xdut.xbias.iref2) v(xdut.xbias.bref2) v(xdut.xbias.eref2)
+ v(xdut.xbias.pgate2) v(xdut.xbias.nsrc2)
.endc
.end
