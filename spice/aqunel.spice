* Aqunel top level: the four leaves with the lumped lines and inductors of each half

* len1 and q1 move only for the back-off sweep
.subckt aqunel rfin_p rfin_n rfout_p rfout_n iref step1_n step2_n step3_n vdd vss
+ len1=1100u q1=7
xfront rfin_p rfin_n in2_p in2_n vbias vcas vdd vss aqunel_front len1={len1} q1={q1}
xback in2_p in2_n rfout_p rfout_n vbias2 vcas step1_n step2_n step3_n vdd vss aqunel_back
xbias iref vbias vcas vdd vss vbias2 bias
.ends aqunel

* Input network, stage 1 and Trans2, up to the stage-2 input pins
.subckt aqunel_front rfin_p rfin_n in2_p in2_n vbias vcas vdd vss len1=1100u q1=7

* input network: C1 at the pad, then Trans1.
* Trans1 is a 75 ohm line: for the same rotation it carries less standing-wave current
* than a 50 ohm one, and its Q = 7 loss costs 0.55 dB less NF at slow_hot.
xc1p rfin_p vss cap_cmim w=9u l=9u m=1
xc1n rfin_n vss cap_cmim w=9u l=9u m=1
xt1p rfin_p in1_p vss line_q7 z0=75 len={len1} q={q1}
xt1n rfin_n in1_n vss line_q7 z0=75 len={len1} q={q1}

* first stage
xs1 in1_p in1_n emit1_p emit1_n col1_p col1_n vbias vcas vdd vss stage1
* The emitter ports sit on the bottom edge of stage1, at the end of 20 um of TopMetal2 (34.65 um wide
* across the row of Q1 instances, about 3.9 pH) that the extraction does not see. The lead is modelled
* here and comes off Le1.
xlead1p emit1_p le1_p ind_q7 l=3.9p
xlead1n emit1_n le1_n ind_q7 l=3.9p
xle1p le1_p vss ind_q7 l=21.1p
xle1n le1_n vss ind_q7 l=21.1p
xll1p tap1 col1_p ind_q7 l=228p
xll1n tap1 col1_n ind_q7 l=228p

* load centre tap
* The differential mode sees a virtual ground at tap1. The common mode sees each Lload1 in series
* with twice the tap, whose 200 pH feed and 0.6 pF to vss are capacitive at 24 GHz and resonate
* with Lload1 there, so the common mode finds a short at the collectors. The feed carries the
* stage's DC, which never reaches the emitters, so the bias replicas stay as they are.
* The tap capacitor stays here, beside the lumped inductors whose centre tap it grounds, because no
* drawn cell holds that node. Its bottom plate is on vss, so the plate's substrate capacitance that an
* extraction would add is shorted, and tap1 is a virtual ground for the difference signal.
xlt1 vdd tap1 ind_q7 l=200p
xct1 tap1 vss cap_cmim w=20u l=20u m=1

* interstage
xt2p col1_p in2_p vss line_q7 len=400u
xt2n col1_n in2_n vss line_q7 len=400u

* gain trim
* The repaired cells gave 0.7 dB more gain than the core before them, which took a -25 dBm tone
* past 1 dB of compression at tt. About 3.9 kohm across the stage-2 pins takes 0.9 dB back for
* 0.05 dB of NF at slow_hot, and carries no DC, since both pins sit at the collector voltage.
* It stays at the top level, where Trans2 lands: the stage-2 in pins are on the two outer edges of
* that cell, 144 um apart, and inside it the resistor would need a lead pair across the cell. Its
* 60 um2 body puts an estimated 5 fF on the pins that no extraction here sees, where each Trans2
* line carries 53 fF.
xrin2 in2_p in2_n vss rppd w=2e-6 l=30e-6 b=0 m=1
.ends aqunel_front

* Stage 2 from its input pins, with its output L-match and the AGC
.subckt aqunel_back in2_p in2_n rfout_p rfout_n vbias2 vcas step1_n step2_n step3_n vdd vss
xs2 in2_p in2_n emit2_p emit2_n col2_p col2_n rfout_p rfout_n vbias2 vcas vdd vss stage2
* The drawn Q3 emitter reaches its degeneration resistor through 3.7 um of Metal2 (about 0.8 pH),
* which comes off the lumped Le2.
xle2p emit2_p vss ind_q7 l=24.2p
xle2n emit2_n vss ind_q7 l=24.2p
* The AGC abuts the stage-2 col ports, where Lload2 lands too. The ports are 14.5 um of 2 um TopMetal2
* (about 6.5 pH) from the Q4 collectors and the output capacitors, a lead that the extraction does not see.
xlead2p col2_p load2_p ind_q7 l=6.5p
xlead2n col2_n load2_n ind_q7 l=6.5p
xll2p tap2 load2_p ind_q7 l=290p
xll2n tap2 load2_n ind_q7 l=290p

* load centre tap, tuned as tap1 against Lload2
xlt2 vdd tap2 ind_q7 l=200p
xct2 tap2 vss cap_cmim w=18.5u l=18.5u m=1

xagc load2_p load2_n step1_n step2_n step3_n vdd vss agc
.ends aqunel_back
