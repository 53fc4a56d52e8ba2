Aqunel stage1_block: differential voltage gain of stage 1 alone at 24 GHz

.include $ROOT/spice/passives.spice
.include $ROOT/build/netlist/bias.spice

* supply and reference
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
iref vdd iref 250u
rref vdd iref 1meg
xbias iref vbias vcas vdd 0 vbias2 bias

* Without a starting point the operating point of the two bias loops is not found at slow_hot.
.nodeset v(vbias)=0.85 v(vcas)=1.4 v(xbias.ncopy)=1.0 v(xbias.iref2)=0.8 v(vbias2)=0.9

* 100 ohm differential source
vsrc src_p src_n dc 0 ac 1
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
rsrc_dc src_n 0 1g

xdut in_p in_n emit_p emit_n col_p col_n vbias vcas vdd 0 stage1

* lumped Le1 and Lload1
xle_p emit_p 0 ind_q7 l=25p
xle_n emit_n 0 ind_q7 l=25p
xload_p vdd col_p ind_q7 l=228p
xload_n vdd col_n ind_q7 l=228p

* 100 ohm differential load through DC blocks
cblock_p col_p out_p 10p
cblock_n col_n out_n 10p
rload_p out_p 0 50
rload_n out_n 0 50

.control
* gain over the open-circuit source voltage
ac lin 1 24G 24G
let gain_db = db(v(col_p) - v(col_n))
print gain_db
.endc
.end
