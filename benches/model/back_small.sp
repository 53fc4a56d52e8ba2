Aqunel model: stage 2 and the AGC from the stage-1 output impedance into 100 ohm

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level; aqunel.model_bench sets it from SIGNOFF_BAND
.param band=24
.csparam band={band}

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

* stage 1 stays for its share of the bias lines, with its input terminated and its output left open
rterm_p in_p 0 50 noisy=0
rterm_n in_n 0 50 noisy=0
* the 24 GHz instance stands first: ngspice expands both branches of a .if, and the kit's mismatch
* draws follow that order. This deck has two such pairs, so under mismatch sampling xback would draw
* after the unused xfront; the model bench runs without samples, where the order changes nothing.
.if (band != 17)
xfront in_p in_n open_p open_n vbias vcas vdd 0 aqunel_front
.else
xfront in_p in_n open_p open_n vbias vcas vdd 0 aqunel17_front
.endif

* differential EMF of 1 V behind the stage-1 output impedance (zsource.spice, written with the run)
.include zsource.spice
vsrc src_p src_n dc 0 ac 1
vsrc_dc src_n 0 {vdd}
xzp src_p in2_p zsource
xzn src_n in2_n zsource
rload_p out_p 0 50 noisy=0
rload_n out_n 0 50 noisy=0

.if (band != 17)
xback in2_p in2_n out_p out_n vbias2 vcas step1_n step2_n step3_n vdd 0 aqunel_back
.else
xback in2_p in2_n out_p out_n vbias2 vcas step1_n step2_n step3_n vdd 0 aqunel17_back
.endif
xbias iref vbias vcas vdd 0 vbias2 bias

.control
set wr_singlescale
set wr_vecnames
let f0 = band*1e9
noise v(out_p,out_n) vsrc lin 1 $&f0 $&f0
setplot noise1
wrdata back_noise.txt inoise_spectrum onoise_spectrum
setplot const
ac lin 1 $&f0 $&f0
wrdata back_ac.txt v(in2_p) v(in2_n) v(out_p) v(out_n)
.endc
.end
