Aqunel lna_mismatch: output imbalance of a differential drive at 24 GHz, one mismatch sample

.include $ROOT/spice/passives.spice
.include $ROOT/spice/aqunel.spice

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

vsrc_p src_p 0 dc 0 ac 0.5
rsrc_p src_p in_p 50
vsrc_n src_n 0 dc 0 ac 0.5 180
rsrc_n src_n in_n 50
rload_p out_p 0 50
rload_n out_n 0 50

xdut in_p in_n out_p out_n iref step1_n step2_n step3_n vdd 0 aqunel

.control
ac lin 1 24G 24G
let imbalance_db = db(v(out_p)) - db(v(out_n))
let gain_db = db(v(out_p) - v(out_n))
print imbalance_db gain_db
.endc
.end
