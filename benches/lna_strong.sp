Aqunel lna_strong: a tone at the band centre stepped from -30 to 0 dBm, terminal voltages of the signal-path devices

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level, whose corners set band = 17
.param band=24

* available power from 100 ohm differential, one level per segment
.param start=-30 stop=0 step=2 seg=16n ramp=0.2n
.param levels={floor((stop-start)/step+1.5)}
.csparam start={start}
.csparam stop={stop}
.csparam step={step}
.csparam seg={seg}
.csparam ramp={ramp}
.csparam tstop={levels*seg}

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

* The level in dBm ramps up over the first 0.2 ns of each segment and is held to its end.
* min() holds the last level, so nothing runs on past stop. The first level starts at t = 0
* from the operating point, as in lna_tone.
blevel level 0 v = min({stop}, {start} + {step}*max(0, floor(time/{seg}) - 1 + min(1, (time - floor(time/{seg})*{seg})/{ramp})))
benv envelope 0 v = sqrt(8*100*pow(10, (v(level)-30)/10))/2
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

* the model cards' own limit check prints its first 20 excesses in run.log, a cross-check of the post
.options method=gear warn=1 maxwarns=20
.control
set wr_singlescale
set wr_vecnames
echo "start_dbm $&start" > schedule.txt
echo "stop_dbm $&stop" >> schedule.txt
echo "step_db $&step" >> schedule.txt
echo "segment_s $&seg" >> schedule.txt
echo "ramp_s $&ramp" >> schedule.txt

* terminals of Q1 to Q4 of both halves and of the AGC devices, by the nets of the schematics
save v(src_p) v(src_n) v(vdd)
+ v(xdut.xfront.col1_p) v(xdut.xfront.xs1.cas_p) v(xdut.xfront.xs1.mid_p) v(xdut.xfront.xs1.base_p) v(xdut.xfront.emit1_p)
+ v(xdut.xfront.col1_n) v(xdut.xfront.xs1.cas_n) v(xdut.xfront.xs1.mid_n) v(xdut.xfront.xs1.base_n) v(xdut.xfront.emit1_n)
+ v(xdut.xback.col2_p) v(xdut.xback.xs2.cas_p) v(xdut.xback.xs2.mid_p) v(xdut.xback.xs2.base_p) v(xdut.xback.xs2.ee_p)
+ v(xdut.xback.col2_n) v(xdut.xback.xs2.cas_n) v(xdut.xback.xs2.mid_n) v(xdut.xback.xs2.base_n) v(xdut.xback.xs2.ee_n)
+ v(xdut.xback.xagc.g1) v(xdut.xback.xagc.g2) v(xdut.xback.xagc.g3)
tran 0.5p $&tstop
wrdata strong.txt v(src_p) v(src_n) v(vdd)
+ v(xdut.xfront.col1_p) v(xdut.xfront.xs1.cas_p) v(xdut.xfront.xs1.mid_p) v(xdut.xfront.xs1.base_p) v(xdut.xfront.emit1_p)
+ v(xdut.xfront.col1_n) v(xdut.xfront.xs1.cas_n) v(xdut.xfront.xs1.mid_n) v(xdut.xfront.xs1.base_n) v(xdut.xfront.emit1_n)
+ v(xdut.xback.col2_p) v(xdut.xback.xs2.cas_p) v(xdut.xback.xs2.mid_p) v(xdut.xback.xs2.base_p) v(xdut.xback.xs2.ee_p)
+ v(xdut.xback.col2_n) v(xdut.xback.xs2.cas_n) v(xdut.xback.xs2.mid_n) v(xdut.xback.xs2.base_n) v(xdut.xback.xs2.ee_n)
+ v(xdut.xback.xagc.g1) v(xdut.xback.xagc.g2) v(xdut.xback.xagc.g3)
.endc
.end
