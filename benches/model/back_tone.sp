Aqunel model: stage 2 and the AGC under a tone at the band centre in five steps, from the stage-1 output impedance

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level; aqunel.model_bench sets it from SIGNOFF_BAND
.param band=24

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

rterm_p in_p 0 50
rterm_n in_n 0 50
* the 24 GHz instance stands first: ngspice expands both branches of a .if, and the kit's mismatch
* draws follow that order. This deck has two such pairs, so under mismatch sampling xback would draw
* after the unused xfront; the model bench runs without samples, where the order changes nothing.
.if (band != 17)
xfront in_p in_n open_p open_n vbias vcas vdd 0 aqunel_front
.else
xfront in_p in_n open_p open_n vbias vcas vdd 0 aqunel17_front
.endif

.include zsource.spice
benv envelope 0 v = pwl(time, 0, {amp1}, {seg}, {amp1}, {seg+ramp}, {amp2}, {2*seg}, {amp2}, {2*seg+ramp}, {amp3},
+ {3*seg}, {amp3}, {3*seg+ramp}, {amp4}, {4*seg}, {amp4}, {4*seg+ramp}, {amp5}, {5*seg}, {amp5})
* the frequency is written out in the B sources: a .param holding it would come back from its printed
* value, one rounding off the 24e9 that the 24 GHz deck always had
bsrc_p src_p 0 v = {vdd} + v(envelope) * sin(2*pi*band*1e9*time)
bsrc_n src_n 0 v = {vdd} - v(envelope) * sin(2*pi*band*1e9*time)
xzp src_p in2_p zsource
xzn src_n in2_n zsource
rload_p out_p 0 50
rload_n out_n 0 50

.if (band != 17)
xback in2_p in2_n out_p out_n vbias2 vcas step1_n step2_n step3_n vdd 0 aqunel_back
.else
xback in2_p in2_n out_p out_n vbias2 vcas step1_n step2_n step3_n vdd 0 aqunel17_back
.endif
xbias iref vbias vcas vdd 0 vbias2 bias

.options method=gear
.tran 0.5p {5*seg}
.control
save v(in2_p) v(in2_n) v(out_p) v(out_n)
run
set wr_singlescale
set wr_vecnames
wrdata back_tone.txt v(in2_p) v(in2_n) v(out_p) v(out_n)
.endc
.end
