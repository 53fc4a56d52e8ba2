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
xle1p emit1_p vss ind_q7 l=25p
xle1n emit1_n vss ind_q7 l=25p
xll1p vdd col1_p ind_q7 l=228p
xll1n vdd col1_n ind_q7 l=228p

* interstage
xt2p col1_p in2_p vss line_q7 len=400u
xt2n col1_n in2_n vss line_q7 len=400u
.ends aqunel_front

* Stage 2 from its input pins, with its output L-match and the AGC
.subckt aqunel_back in2_p in2_n rfout_p rfout_n vbias2 vcas step1_n step2_n step3_n vdd vss
xs2 in2_p in2_n emit2_p emit2_n col2_p col2_n rfout_p rfout_n vbias2 vcas vdd vss stage2
* The drawn Q3 emitter reaches its degeneration resistor through 3.7 um of Metal2 (about 0.8 pH),
* which comes off the lumped Le2.
xle2p emit2_p vss ind_q7 l=24.2p
xle2n emit2_n vss ind_q7 l=24.2p
xll2p vdd col2_p ind_q7 l=300p
xll2n vdd col2_n ind_q7 l=300p
xagc col2_p col2_n step1_n step2_n step3_n vdd vss agc
.ends aqunel_back
