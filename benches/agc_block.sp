Aqunel agc_block: attenuation of the fully switched-on AGC at 24 GHz across a 300 ohm differential node

* n-well supply and the step drives
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vstep step_drive 0 {vdd}
rstep1 step_drive step1_n 1k
rstep2 step_drive step2_n 1k
rstep3 step_drive step3_n 1k

* 150 ohm per side from the source and to the load.
* Both return to a node at vdd, so the switches see the collector bias of the LNA.
vcol col_bias 0 {vdd}
vsrc_p src_p col_bias dc 0 ac 0.5
vsrc_n src_n col_bias dc 0 ac 0.5 180
rsrc_p src_p col_p 150
rsrc_n src_n col_n 150
rload_p col_p col_bias 150
rload_n col_n col_bias 150

xdut col_p col_n step1_n step2_n step3_n vdd 0 agc

.control
ac lin 1 24G 24G
let off_db = db(v(col_p) - v(col_n))
alter vstep dc = 0
ac lin 1 24G 24G
let on_db = db(v(col_p) - v(col_n))
let attenuation_db = ac1.off_db - on_db
print attenuation_db
.endc
.end
