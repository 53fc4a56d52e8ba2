Aqunel two_tone: tones 0.1 GHz under and over the band centre in four steps, for the third-order products

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level, whose corners set band = 17
.param band=24

* EMF per side of each tone for a power per tone available from 100 ohm differential.
* Each step is 13 ns, read over its last 10 ns, which holds whole periods of every product.
.param seg=13n ramp=0.2n
.param amp40={sqrt(8*100*10**((-40-30)/10))/2}
.param amp35={sqrt(8*100*10**((-35-30)/10))/2}
.param amp30={sqrt(8*100*10**((-30-30)/10))/2}
.param amp25={sqrt(8*100*10**((-25-30)/10))/2}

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
benv envelope 0 v = pwl(time, 0, {amp40}, {seg}, {amp40}, {seg+ramp}, {amp35}, {2*seg}, {amp35},
+ {2*seg+ramp}, {amp30}, {3*seg}, {amp30}, {3*seg+ramp}, {amp25}, {4*seg}, {amp25})
* the frequency is written out in the B sources: a .param holding it would come back from its printed
* value, one rounding off the 24e9 that the 24 GHz deck always had
bsrc_p src_p 0 v = v(envelope) * (sin(2*pi*(band*1e9-0.1e9)*time) + sin(2*pi*(band*1e9+0.1e9)*time))
rsrc_p src_p in_p 50
bsrc_n src_n 0 v = -v(envelope) * (sin(2*pi*(band*1e9-0.1e9)*time) + sin(2*pi*(band*1e9+0.1e9)*time))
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
.tran 0.5p {4*seg}
.control
save v(src_p) v(src_n) v(out_p) v(out_n)
run
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt v(src_p) v(src_n) v(out_p) v(out_n)
.endc
.end
