Aqunel bias_step: vdd current after a 10% step of the reference current

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level, whose corners set band = 17
.param band=24

vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
* 250 to 275 uA at 100 ns, 1 ns edge
iref vdd iref pwl(0 250u 100n 250u 101n 275u)
rref vdd iref 1meg
vstep1 step1_drive 0 {vdd}
rstep1 step1_drive step1_n 1k
vstep2 step2_drive 0 {vdd}
rstep2 step2_drive step2_n 1k
vstep3 step3_drive 0 {vdd}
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

* The step is 0.9 mA in about 9 mA, so the default tolerance would hide a 10% band.
* The loop settles in about a microsecond at slow_hot, so the record runs to 3 us.
.options reltol=1e-5 method=gear
.control
save vdd#branch v(xdut.vbias)
tran 1n 3u 0 2n
let vdd_current = -vdd#branch
set wr_singlescale
set wr_vecnames
wrdata step.txt vdd_current v(xdut.vbias)
.endc
.end
