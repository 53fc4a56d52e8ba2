Aqunel stage2_block: differential gain of stage 2 at 24 GHz between 100 ohm terminations

.include $ROOT/spice/passives.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/agc.spice

vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
iref vdd iref 250u
rref vdd iref 1meg
xbias iref vbias vcas vdd 0 vbias2 bias

* Le2 and Lload2 of the top level, with the AGC schematic switched off across the collectors,
* so that Lload2 resonates where it does in the LNA
xlep emit_p 0 ind_q7 l=24.2p
xlen emit_n 0 ind_q7 l=24.2p
xllp vdd col_p ind_q7 l=300p
xlln vdd col_n ind_q7 l=300p
vstep step_drive 0 {vdd}
rstep step_drive step_n 1k
xagc col_p col_n step_n step_n step_n vdd 0 agc

* 100 ohm differential source and load
vsrc src_p src_n dc 0 ac 1
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
rsrc_dc src_n 0 1g
rload_p out_p 0 50
rload_n out_n 0 50

xdut in_p in_n emit_p emit_n col_p col_n out_p out_n vbias2 vcas vdd 0 stage2

.control
ac lin 1 24G 24G
let gain_db = db(2*(v(out_p) - v(out_n)))
print gain_db
.endc
.end
