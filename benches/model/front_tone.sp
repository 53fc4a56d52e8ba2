Aqunel model: the whole LNA under a tone at the band centre in five steps, read at the stage-2 input pins and the output

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level; aqunel.model_bench sets it from SIGNOFF_BAND
.param band=24

* amp1 to amp5 are the EMF per side of each step, seg the length of a step
.param seg=6n ramp=0.2n amp1=1m amp2=2m amp3=3m amp4=4m amp5=5m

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

* pwl() extrapolates its last slope, so the envelope ends on a flat point
benv envelope 0 v = pwl(time, 0, {amp1}, {seg}, {amp1}, {seg+ramp}, {amp2}, {2*seg}, {amp2}, {2*seg+ramp}, {amp3},
+ {3*seg}, {amp3}, {3*seg+ramp}, {amp4}, {4*seg}, {amp4}, {4*seg+ramp}, {amp5}, {5*seg}, {amp5})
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
.tran 0.5p {5*seg}
.control
save v(src_p) v(src_n) v(xdut.in2_p) v(xdut.in2_n) v(out_p) v(out_n)
run
set wr_singlescale
set wr_vecnames
wrdata front_tone.txt v(src_p) v(src_n) v(xdut.in2_p) v(xdut.in2_n) v(out_p) v(out_n)
.endc
.end
