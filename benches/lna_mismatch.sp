Aqunel lna_mismatch: four-port AC at the band centre and maximum gain, and the split of each stage's current, one mismatch sample

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level, whose corners set band = 17
.param band=24
.csparam band={band}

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

* 50 ohm ports
vin_p in_p_drive 0 dc 0 ac 0
rin_p in_p_drive in_p 50
vin_n in_n_drive 0 dc 0 ac 0
rin_n in_n_drive in_n 50
vout_p out_p_drive 0 dc 0 ac 0
rout_p out_p_drive out_p 50
vout_n out_n_drive 0 dc 0 ac 0
rout_n out_n_drive out_n 50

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

* half currents from the DC drops across the equal load losses, as a percentage of their mean
op
let drop1_p = v(xdut.xfront.tap1) - v(xdut.xfront.col1_p)
let drop1_n = v(xdut.xfront.tap1) - v(xdut.xfront.col1_n)
let drop2_p = v(xdut.xback.tap2) - v(xdut.xback.load2_p)
let drop2_n = v(xdut.xback.tap2) - v(xdut.xback.load2_n)
let split1_pct = 200 * (drop1_p - drop1_n) / (drop1_p + drop1_n)
let split2_pct = 200 * (drop2_p - drop2_n) / (drop2_p + drop2_n)
print split1_pct split2_pct

foreach port in_p in_n out_p out_n
  alter v$port ac = 1
  ac lin 1 $&f0 $&f0
  set name = ac_agc0_{$port}.txt
  wrdata $name v(in_p) v(in_n) v(out_p) v(out_n)
  alter v$port ac = 0
  destroy
end
.endc
.end
