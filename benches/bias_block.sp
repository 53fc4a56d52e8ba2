Aqunel bias_block: stage currents that the bias cell sets in DC replicas of the two stages

.include $ROOT/spice/passives.spice

* supply and reference
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
iref vdd iref 250u
rref vdd iref 1meg
xbias iref vbias vcas vdd 0 vbias2 bias

* The load is each stage's DC path as drawn in its schematic: the kit's transistors on their own feeds,
* with the DC loss of Le1, Le2 and the collector loads, so every base current comes from the cell.
xq2p col1p cas1p mid1p 0 npn13G2 Nx=10
xq1p mid1p base1p e1p 0 npn13G2 Nx=10
xrcp vcas cas1p 0 rppd w=2e-6 l=1e-6 m=1 b=0
xrfp vbias base1p 0 rppd w=0.5e-6 l=9.44e-6 m=1 b=0
xq2n col1n cas1n mid1n 0 npn13G2 Nx=10
xq1n mid1n base1n e1n 0 npn13G2 Nx=10
xrcn vcas cas1n 0 rppd w=2e-6 l=1e-6 m=1 b=0
xrfn vbias base1n 0 rppd w=0.5e-6 l=9.44e-6 m=1 b=0
xle1p e1p s1p ind_q7 l=25p
xle1n e1n s1n ind_q7 l=25p
xll1p vdd col1p ind_q7 l=228p
xll1n vdd col1n ind_q7 l=228p
vs1p s1p 0 0
vs1n s1n 0 0

xq4p col2p cas2p mid2p 0 npn13G2 Nx=7
xq3p mid2p base2p ee2p 0 npn13G2 Nx=7
xrc2p vcas cas2p 0 rppd w=2e-6 l=1e-6 m=1 b=0
xrf2p vbias2 base2p 0 rppd w=0.5e-6 l=13.52e-6 m=1 b=0
xre2p ee2p e2p 0 rppd w=6e-6 l=1.35e-6 m=1 b=0
xq4n col2n cas2n mid2n 0 npn13G2 Nx=7
xq3n mid2n base2n ee2n 0 npn13G2 Nx=7
xrc2n vcas cas2n 0 rppd w=2e-6 l=1e-6 m=1 b=0
xrf2n vbias2 base2n 0 rppd w=0.5e-6 l=13.52e-6 m=1 b=0
xre2n ee2n e2n 0 rppd w=6e-6 l=1.35e-6 m=1 b=0
xle2p e2p s2p ind_q7 l=24.2p
xle2n e2n s2n ind_q7 l=24.2p
xll2p vdd col2p ind_q7 l=300p
xll2n vdd col2n ind_q7 l=300p
vs2p s2p 0 0
vs2n s2n 0 0

.control
op
let stage1_ma = 1e3 * (i(vs1p) + i(vs1n))
let stage2_ma = 1e3 * (i(vs2p) + i(vs2n))
let vbias_v = v(vbias)
let vbias2_v = v(vbias2)
let vcas_v = v(vcas)
print stage1_ma stage2_ma vbias_v vbias2_v vcas_v
.endc
.end
