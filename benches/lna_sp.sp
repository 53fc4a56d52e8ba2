Aqunel lna_sp: single-ended four-port AC at each AGC setting

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice
.include $ROOT/spice/aqunel17.spice

* band centre in GHz: 24, or 17 for the 17 GHz top level, whose corners set band = 17
.param band=24

* supply, reference and AGC pins
* lvdd is the supply lead, raised to 1 nH in the crossings run
.param lvdd=1p
vdd vdd_source 0 {vdd}
ldd vdd_source vdd_lead {lvdd}
rdd vdd_lead vdd 0.5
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
* agc0 is maximum gain; each later setting switches in one more segment
let setting = 0
while setting <= 3
  if setting >= 1
    alter vstep1 dc = 0
  end
  if setting >= 2
    alter vstep2 dc = 0
  end
  if setting >= 3
    alter vstep3 dc = 0
  end
  foreach port in_p in_n out_p out_n
    alter v$port ac = 1
    ac lin 591 1G 60G
    set name = ac_agc{$&setting}_{$port}.txt
    wrdata $name v(in_p) v(in_n) v(out_p) v(out_n)
    alter v$port ac = 0
    destroy
  end
  let setting = setting + 1
end
.endc
.end
