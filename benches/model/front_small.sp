Aqunel model: stage 1 up to the stage-2 input pins, open, for its output impedance and noise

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

vsrc src_p src_n dc 0 ac 1
rsrc_p src_p in_p 50 noisy=0
rsrc_n src_n in_n 50 noisy=0
rsrc_dc src_n 0 1g noisy=0

* test current into the open output, for the output impedance
itest in2_n in2_p dc 0 ac 0

* the 24 GHz instance stands first: ngspice expands both branches of a .if, and the kit's mismatch
* draws follow that order. This deck has two such pairs, so under mismatch sampling xback would draw
* after the unused xfront; the model bench runs without samples, where the order changes nothing.
.if (band != 17)
xfront in_p in_n in2_p in2_n vbias vcas vdd 0 aqunel_front
.else
xfront in_p in_n in2_p in2_n vbias vcas vdd 0 aqunel17_front
.endif

* stage 2 and the AGC stay for their share of the bias lines, terminated on their own pins and
* apart from the stage-1 output. Without them the vbias2 buffer drives only Cbias2, and at
* slow_cold that deck found no operating point (the design notes, the operating point).
vstep1 step1_drive 0 {vdd}
rstep1 step1_drive step1_n 1k noisy=0
vstep2 step2_drive 0 {vdd}
rstep2 step2_drive step2_n 1k noisy=0
vstep3 step3_drive 0 {vdd}
rstep3 step3_drive step3_n 1k noisy=0
rbterm_p back_in_p 0 50 noisy=0
rbterm_n back_in_n 0 50 noisy=0
rbload_p back_out_p 0 50 noisy=0
rbload_n back_out_n 0 50 noisy=0
.if (band != 17)
xback back_in_p back_in_n back_out_p back_out_n vbias2 vcas step1_n step2_n step3_n vdd 0 aqunel_back
.else
xback back_in_p back_in_n back_out_p back_out_n vbias2 vcas step1_n step2_n step3_n vdd 0 aqunel17_back
.endif
xbias iref vbias vcas vdd 0 vbias2 bias

.control
set wr_singlescale
set wr_vecnames
let f0 = band*1e9
noise v(in2_p,in2_n) vsrc lin 1 $&f0 $&f0
setplot noise1
wrdata front_noise.txt inoise_spectrum onoise_spectrum
setplot const
ac lin 1 $&f0 $&f0
wrdata front_open.txt v(in2_p) v(in2_n)
alter vsrc ac = 0
alter itest ac = 1
ac lin 1 $&f0 $&f0
wrdata front_zout.txt v(in2_p) v(in2_n)
.endc
.end
