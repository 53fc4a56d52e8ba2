Aqunel lna_noise: differential noise figure at the band centre, maximum gain

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level, whose corners set band = 17
.param band=24
.csparam band={band}

* Bench resistors are noiseless, so vn below is the amplifier's own noise
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5 noisy=0
iref vdd iref 250u
rref vdd iref 1meg noisy=0
vstep1 step1_drive 0 {vdd}
rstep1 step1_drive step1_n 1k noisy=0
vstep2 step2_drive 0 {vdd}
rstep2 step2_drive step2_n 1k noisy=0
vstep3 step3_drive 0 {vdd}
rstep3 step3_drive step3_n 1k noisy=0

* 100 ohm differential source and load
vsrc src_p src_n dc 0 ac 1
rsrc_p src_p in_p 50 noisy=0
rsrc_n src_n in_n 50 noisy=0
rsrc_dc src_n 0 1g noisy=0
rload_p out_p 0 50 noisy=0
rload_n out_n 0 50 noisy=0

* the 24 GHz instance stands first: ngspice expands both branches of a .if, and the kit's mismatch
* draws follow that order, so the 24 GHz samples keep the draws they had before the band was a parameter
.if (band != 17)
xdut in_p in_n out_p out_n iref step1_n step2_n step3_n vdd 0 aqunel
.else
xdut in_p in_n out_p out_n iref step1_n step2_n step3_n vdd 0 aqunel17
.endif

.control
set wr_singlescale
set wr_vecnames
let f0 = band*1e9
noise v(out_p,out_n) vsrc lin 1 $&f0 $&f0
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
