* Aqunel 17 GHz variant: the same four cells as spice/aqunel.spice, with the lumped passives
* retuned for 17 GHz. Every inductor and line has Q = 7 at 17 GHz (f0).

.subckt aqunel17 rfin_p rfin_n rfout_p rfout_n iref step1_n step2_n step3_n vdd vss
+ len1=1750u q1=7
xfront rfin_p rfin_n in2_p in2_n vbias vcas vdd vss aqunel17_front len1={len1} q1={q1}
xback in2_p in2_n rfout_p rfout_n vbias2 vcas step1_n step2_n step3_n vdd vss aqunel17_back
xbias iref vbias vcas vdd vss vbias2 bias
.ends aqunel17

* Input network, stage 1 and Trans2, up to the stage-2 input pins
.subckt aqunel17_front rfin_p rfin_n in2_p in2_n vbias vcas vdd vss len1=1750u q1=7

* input network
* C1 and Trans1 were chosen on a grid at tt for the best NF with the worst in-band S11 near
* -13 dB, which leaves room for the fast corner and the AGC settings.
xc1p rfin_p vss cap_cmim w=10.5u l=10.5u m=1
xc1n rfin_n vss cap_cmim w=10.5u l=10.5u m=1
xt1p rfin_p in1_p vss line_q7 z0=75 len={len1} q={q1} f0=17e9
xt1n rfin_n in1_n vss line_q7 z0=75 len={len1} q={q1} f0=17e9

* first stage
* The emitter-path inductors scale as 1/f from the 24 GHz top level, which keeps their DC
* resistance, so the emitter replicas of the drawn bias cell hold for both bands.
xs1 in1_p in1_n emit1_p emit1_n col1_p col1_n vbias vcas vdd vss stage1
xlead1p emit1_p le1_p ind_q7 l=3.9p f0=17e9
xlead1n emit1_n le1_n ind_q7 l=3.9p f0=17e9
xle1p le1_p vss ind_q7 l=31.4p f0=17e9
xle1n le1_n vss ind_q7 l=31.4p f0=17e9
* The loads resonate with the fixed collector capacitance, so they scale as 1/f^2 and then a
* little more for Trans2 and the stage-2 input.
xll1p tap1 col1_p ind_q7 l=490p f0=17e9
xll1n tap1 col1_n ind_q7 l=490p f0=17e9

* load centre tap
* Twice the 24 GHz feed keeps the tap capacitive in series with Lload1 at 17 GHz.
xlt1 vdd tap1 ind_q7 l=400p f0=17e9
xct1 tap1 vss cap_cmim w=20u l=20u m=1

* interstage
xt2p col1_p in2_p vss line_q7 len=400u f0=17e9
xt2n col1_n in2_n vss line_q7 len=400u f0=17e9

* gain trim
* At 17 GHz Lload1 has 1.4 times the parallel resistance, which put Sdd21 near 26 dB at tt and a
* -25 dBm tone 2.2 dB into compression. About 650 ohm across the stage-2 pins takes the gain to
* 21.5 dB and the tone to 0.64 dB, for 0.05 dB of NF.
xrin2 in2_p in2_n vss rppd w=2e-6 l=5e-6 b=0 m=1
.ends aqunel17_front

* Stage 2 from its input pins, with its output L-match and the AGC
.subckt aqunel17_back in2_p in2_n rfout_p rfout_n vbias2 vcas step1_n step2_n step3_n vdd vss
xs2 in2_p in2_n emit2_p emit2_n col2_p col2_n rfout_p rfout_n vbias2 vcas vdd vss stage2
xle2p emit2_p vss ind_q7 l=34.5p f0=17e9
xle2n emit2_n vss ind_q7 l=34.5p f0=17e9
xlead2p col2_p load2_p ind_q7 l=6.5p f0=17e9
xlead2n col2_n load2_n ind_q7 l=6.5p f0=17e9
* 540 pH gives the best Sdd22 at tt, -11 dB
xll2p tap2 load2_p ind_q7 l=540p f0=17e9
xll2n tap2 load2_n ind_q7 l=540p f0=17e9

* load centre tap
xlt2 vdd tap2 ind_q7 l=400p f0=17e9
xct2 tap2 vss cap_cmim w=18.5u l=18.5u m=1

xagc load2_p load2_n step1_n step2_n step3_n vdd vss agc
.ends aqunel17_back
