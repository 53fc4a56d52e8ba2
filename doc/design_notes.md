# Aqunel design notes

These are the design failures we met, each with its cause and fix. Figures are from `signoff run signoff/aqunel.toml`, `signoff sim` on one of its benches, `make backoff` or `make corners`. Up to the note on the stage-2 degeneration they are schematic figures. From the note on the extracted stage 1 on, they are from the extracted core (stage1, stage2 and agc from their layouts, the bias cell as its schematic until the note on the bias cell drawn, and from its layout after it) unless the note says schematic. Where a figure comes from a development deck rather than a committed bench, the note says so.

## Cascode oscillated with a resistive base decoupling

The first stage cells decoupled each cascode base with 0.6 pF in series with 82 Ω of rppd. In the development four-port run at typical, |S11| rose above 1 near 19.5 GHz and |Δ| reached about 2000. The cause is the classic one: an impedance with a real part at the cascode base shows up as negative resistance at its emitter and collector. We cut the series resistor to 3.3 Ω (rppd 60 µm wide, 0.5 µm long). That keeps some damping of the decoupling resonance, and K is now above 20 everywhere.

## Common-mode K below 1 through vdd

With one 1.35 pF cap_cmim on vdd in each stage cell, the common-mode K fell to 0.95 near 18.8 GHz, and below zero when Lload1 was tuned higher. The differential mode was fine. Both loads return to the same vdd net, so the common-mode output current of stage 2 modulates the stage-1 load supply. Ideal vdd decoupling in a development run removed the problem, which confirmed the path. Each stage cell now carries four 30 × 30 µm cap_cmim (5.4 pF), and the least common-mode K over the corners is 21.8 at fast_cold.

## AGC off-state unbalanced the two outputs

A single even-finger PMOS per segment has unequal drain and source junctions, so col_p and col_n saw different capacitance with the AGC off. A differential drive gave 0.19 dB of output imbalance with no mismatch at all. Each segment is now two mirrored halves, one with its drain on col_p and one on col_n, and the imbalance without mismatch is below 1e-9 dB.

## The Q = 7 input line costs more noise than budgeted

The plan expected about 0.9 dB of line loss at the full match. At the match, the line carries a large standing wave, and the back-off sweep shows 1.9 dB between the lossless and Q = 7 lines at 1600 µm (3.45 against 1.59 dB at typical). NF at typical is therefore 3.45 dB, not the 2.7 dB of the budget, and slow_hot reads 4.45 dB, which leaves 0.55 dB for extraction. The noise breakdown at typical (development run) gives about half of the added noise to Q1 and most of the rest to the eight Trans1 sections. No cheap fix exists inside the plan, since Q, the line impedance and the 25 pH are all fixed. A shorter line loses more on mismatch than it saves on loss, as the sweep shows.

## Gain far above budget, and stage 2 rectifies a -40 dBm tone

The gain is 30 dB at typical and 35 dB at fast_cold, against 17 dB in the budget. At fast_cold the -40 dBm tone of lna_tone drives stage 2 far enough into large signal that its mean current rose from 3.45 to 4.33 mA, so the stage-current row, taken under the tone, failed there. The row is about bias, so the stage currents are now read from the operating point at the start of the transient, and the currents under the tone are printed apart (stage1_tone_ma, stage2_tone_ma). The gain itself is unchanged for now. Loading the stage-1 collector to cut gain cost 0.2 dB of NF for 5 dB of gain, and loading col2 cost AGC range, so neither was taken. Input compression near -38 dBm at fast_cold is a real limitation of this cut, and the strong-tone run and the IIP3 figure of the model will quantify it.

## Bias loop peaked with a plain Miller capacitor

A Miller capacitor from the reference collector to its base alone gave about 7 dB of closed-loop peaking at fast_cold. The buffer NMOS now has 30 kΩ of source degeneration, and the Miller capacitor has 30 kΩ in series. The phase margin bound from bias_loop is 59° or more at every corner. A development deck that opened the loop gave 87 to 96°. The price is a slow loop: it crosses over near 1 MHz and settles in about a microsecond at slow_hot, so bias_step runs for 3 µs.

## The back-off sweep ignored its own lengths

The first version of the sweep put its `.param len1` ahead of the deck's default, and ngspice keeps the last definition. Every length gave the same result, and the sweep failed its own check that the chosen length beats the NFmin-matched one. The swept values then went just before `.end`. The sweep now runs through `signoff sim --at`, which sets each point's parameters itself.

## AGC off-state capacitance above the plan's limit

The plan asked for under 40 fF per side with the AGC off. The segments that give 11.2 dB of range at slow_hot present 48 fF per side (development run at typical, one side driven). Lload2 was tuned with the AGC in place, so the capacitance is absorbed and the maximum gain is met. Shrinking the segments to meet 40 fF would leave about 10.5 dB at slow_hot, too close to the 10 dB limit.

## Stage-2 degeneration starved the stage on the shared bias line

The gain was cut by 55 Ω of rppd in each Q3 emitter, which takes Sdd21 at typical from 30.1 to about 21 dB (schematic, `signoff sim signoff/aqunel.toml lna_sp`). On the shared vbias line that resistor drops 115 mV which the one-emitter reference does not see, so stage 2 would sit far below its 3.15 mA floor. Stage 2 now has its own reference leg. Qcopy, a replica of the reference on vbias, sinks 250 µA from a PMOS mirror of ratio 1.2, and Qref2 takes those 300 µA with 388 Ω in its emitter, seven times the Q3 emitter resistance plus the Le2 loss. Its own buffer drives vbias2, which only the Q3 base feeds load. Stage 2 runs at 0.3 mA per emitter (4.1 mA for both halves), which keeps the -25 dBm tone within 0.4 to 0.6 dB of the -40 dBm gain at every corner of the schematic.

## The second bias loop peaked by 5.3 dB at fast_cold

A copy of the leg-1 buffer for vbias2 gave 5.3 dB of closed-loop peaking at fast_cold, and bias_step read 23% of overshoot in the vdd current. A development run that injected the AC current straight into the leg-2 collector node gave 4.7 dB, so the peaking was the loop's own and not the cascade through vbias. vbias2 feeds only the two degenerated Q3 bases, which makes it a higher impedance than vbias, and its second pole sits lower. A larger Miller capacitor or a smaller Cbias2 barely helped. Raising the compensation resistor from 30 kΩ to 240 kΩ put the zero under the second pole and took the peaking to 1.2 dB (bound 51.6°). The same change on leg 1, whose line lost the Q3 bases, took it from 0.95 to 0.1 dB. A first attempt with 120 kΩ of buffer degeneration and a 50 kΩ pull-down did flatten the response, but only because the buffer could no longer source the line, which left stage 2 at 1.7 mA at slow_hot. It was dropped.

## A 75 Ω Trans1 wins back the noise of the line

With 25 pH of Le and Q = 7 everywhere, the first cut's NF was set by the 50 Ω Trans1 (32% of the amplifier's own noise at slow_hot) and Q1 (45%). A grid over the line impedance, its length and C1 at slow_hot (`signoff sim ... --at`) showed that a higher impedance line does the same rotation with less standing-wave current. At 75 Ω, 1200 µm and an 8 × 8 µm C1, NF is 3.07 dB at typical and 4.12 dB at slow_hot on the schematic without wire loads, against 3.45 and 4.45 dB before, and the worst S11 is -10.6 dB. 90 Ω gave a further 0.1 dB but would be a narrow top-metal line, so we stayed at 75 Ω. `make backoff` puts the NFmin-matched length at 1400 µm (3.16 dB) and the chosen 1200 µm at 3.07 dB.

## Bias mirror transistors at 1.89 V of Vce without a reference

The power-up run (`make corners`, vdd ramped to 1.89 V in 1 µs) put the vcas mirror transistor at 1.89 V of Vce with the reference absent, and the two new mirror transistors of leg 2 at 1.82 and 1.79 V while the reference was still 1 µs away. With no current their collectors float up to the supply. Each now sits under an sg13_hv NMOS whose gate is vcas, which holds the collector a threshold under vcas and costs nothing in operation. The worst HBT Vce in the power-up run is now 1.50 V (slow_cold, reference late), under the 1.6 V vce_max.

## The sg13_hv model card gives its junctions 1.6 V

The same run puts the drain-to-bulk voltage of five sg13_hv devices between 1.61 and 1.89 V, against a VDB_MAX of 1.6 V on the sg13_hv card. The card carries 3.0 V for VDS, VGS, VGD and VGB but the 1.6 V of the thin-oxide card for VDB and VSB. The vcas diode Mcas has its drain at vcas, which is 1.62 V at a 1.89 V supply even in operation. We have not mended this, because any sg13_hv NMOS drain or PMOS drain near the opposite rail at 1.89 V exceeds that figure. It stays listed in signoff/pending.

## The tone envelope ran away after its last point

The stepped-tone bench drives its sources from a `pwl()` envelope in a B-source. ngspice extrapolates such a table with its last slope, so the last level, which ended on a 0.2 ns ramp, kept rising and the -25 dBm segment read a 1.7 V source. The envelope now ends on a flat point, and the tone post checks the source power of each window against its level within 0.1 dB.

## Dropping the estimated wire loads detuned the loads

The drawn cells lost their estimated wire loads (8 to 10 fF per node) ahead of layout. The schematic Sdd21 at slow_hot fell from 18.4 to 16.5 dB and NF rose by 0.1 dB, because Lload1 and Lload2 were tuned with those loads in place. The extracted netlists put real capacitance back, and the loads are retuned on the extracted core.

## The extracted stage 1 lost the input match

With stage 1 extracted, the worst S11 went from -10.6 to -7.5 dB (slow_cold), outside the -8 dB row at every corner. The drawn base node carries about 17 fF per half, 11.7 fF of it the bottom plate of the input DC block to the substrate, which the schematic puts on the base side. A grid over C1 and the Trans1 length on the extracted core moved the match to C1 of 9 µm and 1100 µm, where the worst S11 is -9.7 dB (fast_cold). The price is 0.14 dB of NF at slow_hot (4.25 dB extracted). Turning the DC block over, so that its bottom plate hangs on the line side, would win some of that back and is left for a later revision.

## Extraction raised the gain, and the -25 dBm tone sat on its limit

The drawn collectors pulled Lload1 and Lload2 closer to 24 GHz, and the tone gain at typical rose from 19.0 dB (schematic without wire loads) to 22.0 dB. The -25 dBm tone then lost 0.99 dB against its 1 dB row. The stage-2 degeneration went from 55 to 70 Ω (the rppd grows from 1 to 1.35 µm, the leg-2 replica to 494 Ω), which brings the tone gain to 20.9 dB and the drop to 0.69 dB. The stage-2 block row was set again from the new schematic figure.

The first stage-2 block bench left the AGC out, so Lload2 resonated near 35 GHz and extra collector capacitance raised the 24 GHz figure. The bench now switches the AGC schematic off across the collectors, where the extracted stage reads 0.33 dB under the schematic and the row can catch a heavy collector.

## Stage-1 block bench lost its operating point at slow_hot

The block bench of stage 1 includes the bias cell, whose stage-2 leg then drives nothing but Cbias2. After the leg-2 cascodes went in, the operating point at slow_hot failed with and without gmin and source stepping. A nodeset on the leg-2 nodes, next to the one the bench already had for vbias and vcas, brings it back. The whole-LNA benches converge without one at every corner.

## A collector on Metal1 made no layout fault

The first candidate for the planted layout fault was the stage-1 collectors routed on Metal1 over the vss plane. On the block bench the gain at 24 GHz rises with collector capacitance up to about 150 fF per side, because Lload1 resonates above 24 GHz, and in the whole LNA it rose too up to about 40 fF. Such a slip could only raise the figure. The fault that is planted is a Metal4 vss shield under the input DC blocks, which puts about 45 fF on each Q1 base and costs 1.2 dB of block gain.

## AGC off-state capacitance

The extracted agc presents 52.6 fF per side in the differential mode at typical (56.5 fF at slow_hot) and 24 fF in the common mode, against the 40 fF per side of the plan (development bench at 24 GHz, one side driven). The differential figure counts twice the coupling between col_p and col_n through the floating gates. Lload2 absorbs it, and the range row holds at 11.4 dB at slow_hot. Interleaving the drain and source stripes had first put 12.1 fF between col_p and col_n on Metal1. Each stripe now has its contacts and Metal1 only under its own bar, which takes that to 2.4 fF.

## The model's stage-1 deck found no operating point at slow_hot

The model bench drives stage 1 on its own, open at the stage-2 input pins, to read its output impedance, open gain and noise. Without stage 2 and its share of the bias lines, the operating point at slow_hot failed with NaN node voltages. The stage-1 and stage-2 decks of the model now start from a nodeset on vbias, vcas, vbias2 and the leg-2 nodes, as the stage-1 block bench does, and converge at every corner. Those nodesets were later dropped, when the stage-1 deck got stage 2 back on its bias lines (the operating point rested on a simulator option).

## The stage-1 cascodes passed their Vce limit under a strong input

The strong-input run (`make strong`, a 24 GHz tone stepped from -30 to 0 dBm in 2 dB steps of 16 ns, fast_cold and slow_cold, extracted core) put Q2 over the 1.6 V vce_max of the npn13G2 card at -17.2 dBm (fast_cold) and -14.4 dBm (slow_cold). Q2 sits at 1.10 V of Vce at fast_cold, and the tuned Lload1 lets the collector crest rise above vdd by as much as the trough falls, even once Q2 saturates at the trough. Moving the DC point would buy only about 1.3 dB of input per 0.1 V, and vcas is shared with stage 2, whose -25 dBm compression would suffer.

The stage-1 cell now carries two antiparallel diode-connected npn13G2 (Nx=1) across its collectors, drawn on the axis between the halves. They add 10.3 fF to each collector (extracted), which raised Sdd21 at tt from 20.9 to 22.5 dB with Lload1 left at 250 pH, so Lload1 went to 228 pH, where Sdd21 is 21.0 dB at tt again. With the clamp no device reaches its limit up to 0 dBm, the top of the run, at either corner. Q2 comes within 7 mV of it at 0 dBm at slow_cold, and the least margin at fast_cold is 59 mV (at -2 dBm). NF moved by under 0.01 dB and Sdd21 by under 0.15 dB at every corner, and the -25 dBm tone at tt now loses 0.78 dB.

## The clamp raised the gain imbalance

The untrimmed gain imbalance went from 0.67 to 0.98 dB (sigma of ten fixed-seed samples at tt, extracted) with the clamp. Development runs on the schematic at the same seeds give 0.69 dB with the clamp and 0.38 dB without it at the same 228 pH, and 0.41 dB without it at 250 pH, so the rise comes with the clamp diodes themselves. A likely cause, not separated by a run, is that each diode hangs its substrate junction on one collector only, so that their mismatch loads the two halves unequally. The row is a report without a limit, and we kept the clamp for the 14 dB or more of input overload that it buys (from -14.4 dBm at slow_cold to beyond 0 dBm).

## IIP3 stays 4 to 8 dB under its stretch target

The model puts IIP3 at -14.4 dBm (slow_hot) to -18.1 dBm (slow_cold), against the -10 dBm stretch row. Stage 1 alone gives -10.8 to -14.4 dBm. Stage 2, referred to the input through the 17 to 21 dB of stage-1 voltage gain, contributes about as much. Both would need about 6 dB more, which means more emitter degeneration in stage 1 (NF) or more current in both stages (power, 18.4 of 20 mW at tt). The row gates nothing and stays listed in signoff/pending with its figures.

The single-tone fit of the model reads the intercept low. Up to -25 dBm its five steps take in the start of compression, and the two-tone run of `make model` gives -15.1 dBm at tt against the model's -16.4 dBm. Fitting the whole LNA's tone steps at tt only up to -37.5 dBm (a development check on the same run) gives -15.1 dBm, the two-tone figure, where all five steps give -16.0 dBm.

## The two halves amplified the common mode as much as the difference

Each stage returned its emitters to vss through its own Le, so the pair was two single-ended cascodes. Sdd21 was 21.0 dB and Scc21 19.1 dB at tt (`signoff sim signoff/aqunel.toml lna_sp`, extracted core before the layout repairs), a rejection of 1.9 dB. We joined each pair of load inductors at a centre tap, fed it from vdd through 200 pH and took it to vss through a cap_cmim (0.6 pF for stage 1, 0.51 pF for stage 2). The tap is capacitive at 24 GHz and resonates in series with each Lload there, so the common mode finds a short at the collectors while the difference sees a virtual ground at the tap. A tail was not used, because a tank in the emitters turns capacitive above its resonance and makes the common-mode base resistance negative, and any tail returns the even-order currents through the emitters. The tap carries no emitter DC, so the bias replicas did not change. On the cells as they were, the tap on stage 1 alone gave a rejection of 26.2 / 24.8 / 24.9 / 23.9 dB (tt / slow_hot / slow_cold / fast_cold), and with both taps it was 47 dB at tt and 42 dB at fast_cold, with NF, Sdd21, compression_tt and the two-tone IIP3 at tt (-15.1 dBm) unchanged. On the repaired cells the rejection is 47.5 / 41.4 / 41.7 / 42.3 dB, the common-mode K stays above 35, and the two-tone IIP3 of `make model` at tt is -15.2 dBm.

## The operating point failed at slow_hot after the repairs

With the repaired cells and the centre taps, lna_sp and lna_noise found no operating point at slow_hot. Newton started from NaN ("the temperature limiting function received NaN"), and ngspice named the clamp diode QCLP, which sits at zero bias with self-heating on. A 1 Tohm shunt from every node to ground (rshunt) cured one case but not another. Going straight to gmin stepping (noopiter) with the shunt found the operating point in both, so signoff/aqunel.toml sets both for every simulation. At tt, where both runs converge, NF moved by under 0.001 dB with the options in place.

## The repaired cells raised the gain, and the -25 dBm tone passed its limit

After the repairs (rings tapped, 0.7 pF input block, emitter ports at the edge, AGC between the stage-2 collectors) the input match improved from -11.2 to -12.6 dB at tt and Sdd21 rose from 21.0 to 21.7 dB. The -25 dBm tone then lost 1.03 dB at tt against its 1 dB row (`signoff run signoff/aqunel.toml`). A shorter or longer Trans1 (900 to 1200 µm) cost NF or S11 and did not cut the gain enough. About 3.9 kΩ of rppd across the stage-2 input pins takes 0.9 dB of gain back, and the tone loses 0.86 dB. It carries no DC and adds 0.05 dB of NF at slow_hot (4.33 dB).

## The output match stays short of -10 dB

Sdd22 at maximum gain was -8.3 / -7.4 / -7.4 / -9.1 dB before the repairs. The in-cell output capacitor and Lload2 present about 144 Ω per side to the collectors, while Lload2's own loss gives them about 316 Ω, so the match is off in its real part and no choice of Lload2 alone reaches -10 dB. We made three attempts, each with `signoff sim signoff/aqunel.toml lna_sp lna_tone` on development copies of the top level with the repaired cells.

1. A series cmim after the output capacitor (67 fF in all) with Lload2 at 330 pH gave -14.9 dB at tt. The gain rose by 0.9 dB and the -25 dBm tone lost 1.07 dB at tt, which fails compression_tt.
2. The same with 1.06 kΩ of rppd across the collectors, so that the node resistance stays where it was, gave -15.0 dB at tt, -13.1 dB at slow_hot and -9.3 dB at fast_cold. The tone still lost 1.04 dB, because the collector swing for a given current did not fall.
3. The series cmim with Lload2 at 320 pH and Le2 at 160 pH gave -15.3 / -11.8 / -13.5 / -8.3 dB, and the tone lost 0.82 dB at tt. Le2 is then far from the 25 pH of the design, and fast_cold still misses, because the ±10% of the MIM corners and the collector capacitance move the centre of this higher-Q match from 23.3 GHz (slow_hot) to 25.0 GHz (fast_cold).

The top level keeps the match of the cell and has Lload2 at 290 pH, the best worst case of a sweep from 280 to 325 pH. Sdd22 at maximum gain is now -9.3 / -8.5 / -8.4 / -8.3 dB. The row s22_max_gain stays in signoff/pending with that figure.

## The drawing hid what a capacitance-only extraction cannot see

A reading of the drawn cells with the kit's PCell code found seven faults that DRC, LVS and the extraction all passed. Each is repaired in the layout script, and the figures are from `signoff run` on the cell's own configuration.

| Fault | Repair | What it moved |
|---|---|---|
| The npn13G2 PCell draws its substrate ring as Activ and pSD without a contact, so none of the ten HBT rings in stage1 and stage2 was tied | Cont and Metal1 over every ring, tied to the vss plane (the clamp diodes by a Metal1 to Metal5 stack) | every ring contacted; the ties take 0.04 dB of stage2_gain at slow_hot |
| The 1.0 pF input block put 11.7 fF of bottom plate on the Q1 base over untapped substrate | 0.7 pF (21.55 µm square) inside a contacted vss ring | base to vss 12.7 fF, now over a tapped ring; stage1_gain 1.17 to 0.91 dB at slow_hot |
| emit_p and emit_n sat inside stage1, under the col TopMetal2 | ports on the bottom edge at the end of 20 µm of TopMetal2, modelled at the top level as 5.4 pH off Le1 | emit to vss 4.9 to 6.0 fF |
| The Q1 base bar was 0.78 µm of Metal1 fed from one end | widened to 1.38 µm and strapped on Metal2 along its length, and the Q2 bar widened to 0.98 µm; the Q3 bar is fed from both ends | about 1.9 to 0.9 Ω (Q1) and 3.7 to 0.8 Ω (Q3), hand estimates, since the extraction has no resistance |
| The AGC ports were 31 µm apart and the stage-2 collectors 147 µm | stage-2 col ports on the axis side, where the agc abuts, with the output capacitors beside the collectors | no lead between the cells; the 14.5 µm port strip is 6.5 pH at the top level; col 13.6 to 11.0 fF; with the new base feeds stage2_gain at slow_hot went from -0.08 to -0.15 dB |
| col_n crossed the agc on Metal3 and col_p on Metal4 | the layers swap halfway along each run | col to vdd 1.631 / 1.538 fF to 1.597 / 1.584 fF |
| The 0.6 pF interstage block put its bottom plate on the Q3 base over untapped substrate | turned over: the top plate reaches the base stack by a TopMetal1 strap, and the bottom plate, now on in, sits inside a contacted vss ring under its margin | base to vss 11.6 to 9.5 fF, in to vss 3.7 to 7.3 fF; stage2_gain -0.150 to -0.160 dB at slow_hot; at the top level Sdd21 20.81 to 20.91 dB (tt) and 17.24 to 17.16 dB (slow_hot), NF 3.256 to 3.252 dB and 4.332 to 4.330 dB |

The planted Metal4 shield under the input block adds 30.9 fF to each base with the smaller block, against 44.8 fF before, and costs 0.85 dB of block gain at slow_hot. The row stage1_gain was set again from the drawn 0.91 dB less 0.15 dB, to 0.76 dB, and the fault reads 0.06 dB there.

## The gain imbalance fell with the centre taps

The untrimmed imbalance, the difference of |out_p| and |out_n| at 24 GHz, went from 0.98 dB to 0.014 dB (sigma of ten fixed-seed samples at tt, extracted). A gain difference between the halves is a common-mode part of the output, and the stage-2 centre tap shorts that at the collectors. The mismatch between the halves is still there, but the output no longer shows it as an imbalance.

## Mismatch turned the common mode into a difference

With both centre taps the nominal rejection is 47.5 dB at tt, but Sdd21 less Sdc21 (a common-mode drive read at the differential output) was 18.3 dB in the worst of CI's ten fixed-seed samples and 18.3 dB worst over 100 (5 under 20 dB), extracted core, `signoff sim signoff/aqunel.toml lna_mismatch --samples 100`. Halves of gain a(1 ± δ/2) give 20 log(2/|δ|) in mixed-mode terms, so 20 dB needs |δ| ≤ 0.20.

We found the device by rerunning the worst sample with the kit's HBT mismatch library replaced by a copy that takes each instance's area draw as a parameter, so every class could be mismatched alone with the same draws (development decks). Q1 alone gave 18.0 dB, Q3 alone 45.7 dB, Q2 59.2 dB, every resistor, capacitor and MOS together 58.4 dB, the clamp diodes 85 dB and the bias devices 107 dB. In that sample the two Q1 areas were drawn 0.74 and 1.12. The kit scales each instance's area by a Gaussian of 10% sigma whatever its Nx, so the two Nx=10 devices differ by 14% sigma.

We made three attempts, each judged over 100 samples at tt (worst, tenth percentile, median, count under 20 dB):

1. Q1 feeds raised from 5 to 20 kΩ, with the reference, Qcas and Qcopy feeds at 200 kΩ (schematic). The half-current difference fell from 9.2% to 5.2% sigma, but the rejection moved only from 17.4 / 21.4 / 29.3 dB, 7 under, to 18.2 / 22.4 / 30.1 dB, 5 under. The area draw also scales the junction capacitances and resistances, and at 24 GHz those set most of the gain difference, so DC feedback does not reach it.
2. The two Le1 joined through a shared lossless inductor to vss (extracted, development top level). 20, 40 and 80 pH gave 19.1, 19.9 and 20.9 dB worst (3, 2 and 0 under). The common-mode base voltage rises as its emitter current falls, so the gain is far below the 10 dB of the hand estimate, and 80 pH would cost more than the 1 dB of IIP3 that the plan allows.
3. Q1 split into instances (schematic): two Nx=5 gave 19.9 dB worst (1 under), five Nx=2 gave 23.5 / 28.7 / 35.9 dB (none under), with NF and Sdd21 unchanged to 0.02 dB.

Stage 1 now has five Nx=2 instances per half, drawn as a row with shared ring sides. The gain in matching comes only from splitting the device, so it rests on the kit's per-instance mismatch model. A real Nx=10 device matches better than that model says, and the split brings the model nearer to it.

The extracted rows do not see the split. signoff's extraction merges parallel devices, so each half's five drawn instances reach the extracted netlist as one npn13g2 with nx=10, which draws one area for all five, as the single device did before the split. On the extracted core the row cmrr_mismatch reads 22.0 dB at worst in CI's ten samples, and `make mismatch` gives about 18.3 dB at worst over 100 samples with 2 under 20 dB, against 5 under before the split. We take that change to be the other draws of a changed netlist, not the design; no run separated it. On the schematic, where the ten instances keep their own draws, `make mismatch` gives 23.5 dB at worst and none under 20 dB. The extraction is signoff's, so this stays open in signoff/pending as a tool item, and the schematic run of `make mismatch` stands in for the extracted one. The emitter lead across the wider row is 3.9 pH, and Le1 became 21.1 pH. NF went from 3.26 to 3.27 dB at tt and 4.33 to 4.36 dB at slow_hot, and stage1_gain from 0.91 to 0.85 dB at slow_hot.

## The operating point rested on a simulator option

At slow_hot the sign-off needed `rshunt=1e12 noopiter`, and without options 9 of 30 mismatch samples at slow_hot found no operating point (development runs). The clamp diodes were the first suspect. They are not the cause. In every failing case the first Newton step puts NaN on the thermal node of a self-heating npn13G2 ("temperature limiting function received NaN"), and ngspice's gmin and source stepping then start from it. Each self-heating HBT alone gives the message, and it is gone only with self-heating off in every HBT, which would change the circuit. Removing the clamps, turning off their self-heating or tying their substrate elsewhere each helped some samples and not others, and so did raising the 0.5 Ω supply resistance of the bench to 0.6 Ω. Once the first step has failed, the outcome turns on details far from any one node. In one failing deck gmin stepping also met a singular internal node of the 240 kΩ compensation resistor's rppd model.

No circuit change made every case converge, so the configuration keeps one option: 100 GΩ from every node to ground (`rshunt=1e11`), more than five orders of magnitude under the smallest conductance in the core (the 240 kΩ compensation resistors). With the bias read from its layout, the model bench's open stage-1 deck then still found no operating point at slow_cold, for any shunt from 1 to 1000 GΩ and with or without noopiter.

That deck was the bench's fault, not the circuit's. It drove stage 1 and the bias alone, so the vbias2 buffer of the bias cell drove nothing but Cbias2, a state that the LNA never has, and it leaned on a nodeset. The deck now keeps stage 2 and the AGC on their bias lines, terminated on their own pins and apart from the stage-1 output, as the stage-2 deck already kept stage 1. It finds its operating point at all four corners with no nodeset and no shunt, and so do the stage-2 decks, which lost their nodesets too (development run of `signoff sim signoff/aqunel.toml model` with the option removed). model_agreement reads 0.025 / 0.020 / 0.003 / 0.095 dB (tt / slow_hot / slow_cold / fast_cold) in that run.

Without the shunt, every bench of signoff/aqunel.toml finds its operating point at all four corners (development run of lna_sp, lna_noise, lna_tone, bias_step and bias_loop with the option removed), but 3 of 30 lna_mismatch and 5 of 30 lna_noise samples at slow_hot do not, each with ngspice naming the positive stage-1 cascode Q2P. For one of them (lna_noise, sample 9) we tried Q2P and Q2N with self-heating off, the clamp diodes removed, and nodesets on the cascode midpoints and on vbias and vcas: none converged. With the shunt, every bench converges at the four corners, and `make mismatch` converges in all 100 samples at tt and all 30 at slow_hot with the bias read from its layout. The option stays, for those mismatch samples.

## IIP3 stays under its stretch target after three more attempts

The model gives -16.3 / -13.5 / -17.2 / -18.3 dBm (tt / slow_hot / slow_cold / fast_cold) on the core before the Q1 split, and stage 1 alone reaches only -12.4 dBm at tt, so -10 dBm needs both a more linear stage 1 and less gain in front of stage 2. Each attempt ran the model bench at all four corners (`signoff sim signoff/aqunel.toml model` on a development copy).

1. The base impedance at the difference frequency, the lever of Fong and Meyer ("High-frequency nonlinearity analysis of common-emitter and differential-pair transconductance stages", IEEE JSSC 1998). Halving the Q1 feeds to 2.5 kΩ, with the reference feeds, took the schematic model from -10.59 / -9.99 / -11.60 / -11.84 dBm to -10.40 / -9.80 / -11.46 / -11.74 dBm, 0.1 to 0.2 dB, for 0.09 dB more NF at tt. The 0.7 pF input block already puts about 1.1 kΩ at 200 MHz across the feed, so the feed sets little of the base impedance there.
2. The gain that the rows don't need, with the trim across the stage-2 pins at 1.6 kΩ in place of 3.9 kΩ (extracted): -14.5 / -12.0 / -15.1 / -16.7 dBm, with Sdd21 at 19.4 / 16.0 / 19.4 / 22.4 dB and NF 3.31 / 4.42 / 2.97 / 2.31 dB.
3. The same trim at 0.8 kΩ: -12.1 / -10.2 / -12.7 / -14.0 dBm, with Sdd21 at 17.4 / 14.2 / 17.6 / 20.3 dB and NF 3.42 / 4.58 / 3.04 / 2.37 dB. Another 4 dB of gain would be needed at fast_cold, which would take slow_hot under the 13 dB of the specification.

The split of current between the stages was not tried, because both stage currents are held to ±10% by the project's own rows. The design keeps the 3.9 kΩ trim, because the NF margin at slow_hot is worth more than a stretch row that none of the attempts meets. The row stays in signoff/pending with -13.2 dBm at best (slow_hot) and -18.5 dBm at worst (fast_cold).

## The cascode reference's NMOS diode sat at vcas above the substrate

Mcas, the diode that holds the Qcas collector one Vgs under vcas, was an sg13_hv NMOS whose drain sat at vcas, 1.62 V above the substrate at 1.89 V, against the 1.6 V that the sg13_hv card gives its junctions. It is now an sg13_hv PMOS diode, 160 µm / 0.5 µm, with its n-well on its own source, so its drain-to-bulk is one Vsg. The width puts the Qcas collector within 0.06 V of the Q1 collector at tt and slow_cold (`signoff sim` on a development probe deck). The other hv devices of the bias still reach 1.89 V in the power-up run, so that row stays listed.

## The PMOS Mcas left Qcas at the supply with the reference absent

The PMOS Mcas was first judged only in operation, and `make corners` was not run after it. Its next run put Qcas at 1.80 V of Vce in the power-up rows (slow_cold, reference 1 µs late, extracted core), against the 1.6 V vce_max of the npn13G2 card. With no reference Qcas is off, no current flows in Rcas, vcas sits at vdd, and a PMOS diode carrying no current hands nearly all of vcas to its drain, the Qcas collector. The NMOS diode before it held that node a threshold under vcas. The power-up post still described Mcas as that NMOS, with its bulk on vss, so it also read a drain-to-bulk of 1.89 V and a source-to-bulk of 1.80 V that the PMOS, with its well on vcas, does not have; its entry now names the PMOS terminals.

Rcpd, 100 kΩ of rppd (the Rpull snake) from the Qcas collector to vss, keeps about 13 µA in Mcas with the reference absent, so the collector sits one Vsg under vcas. In the power-up rows of `make corners`, with the bias extracted, Qcas then reaches 1.26 V at most (fast_cold, no reference). The worst HBT Vce is now the reference transistor's 1.58 V as the reference arrives at slow_cold, against 1.51 V with the bias as its schematic, and the source-to-bulk row is met at 1.14 V. In operation Rcpd takes about 9 µA through Rcas, which lowers vcas by about 9 mV. It is drawn on the free right side of the bias cell inside its own taps, and the bias sign-off passes DRC and LVS with it.

## The bias cell drawn

The bias cell is now drawn (layout/bias.tcl) and every row reads it extracted. Two traps of Magic's rppd snake came up on the way. The generator leaves 0.13 µm of bare field between the last finger and its head, so every snake first extracted as an open (R1 to R1, with a negative width). The script fills that gap with poly inside the generated cell. With the generator's guard ring, the pSD of a snake has a hole between its two heads, and the EXTBlock box that layout/extblock.py draws runs into it (EXTB.c). The snakes are therefore drawn without the ring and tapped by the script. Magic measures a snake along its centre line with the bends included, so the finger lengths were trimmed until the extracted l met the schematic (96.84, 463.92, 194.32 and 58.0 µm).

The generator draws Rref2e 0.86 µm wide against the schematic's 0.857 µm, the nearest width on its grid. That takes 0.35% off its resistance and sets stage 2 about 0.25% lower. The top-level figures with the bias extracted, against its schematic, from `signoff sim signoff/aqunel.toml lna_sp lna_noise lna_tone`:

| Figure | tt, schematic | tt, drawn | slow_cold, schematic | slow_cold, drawn |
|---|---|---|---|---|
| s21_db | 20.911 | 20.907 | 20.791 | 20.788 |
| nf_db | 3.2525 | 3.2526 | 2.9232 | 2.9232 |
| stage1_ma | 5.0196 | 5.0195 | 4.9588 | 4.9586 |
| stage2_ma | 4.1171 | 4.1069 | 4.0545 | 4.0441 |
| power_mw | 18.398 | 18.379 | 17.234 | 17.217 |

NF at slow_hot stays at 4.33 dB, and the lower bound on the bias loop phase margin is 51.2° at fast_cold (bias_loop), against 51.3° with the schematic.

## The 17 GHz variant from the same cells

The variant keeps the four drawn cells and retunes only the top level (spice/aqunel17.spice). Every inductor and line there has Q = 7 at 17 GHz, since passives.spice now takes the band centre. Scaled straight from the 24 GHz top level (emitter inductors as 1/f, loads and centre-tap feeds as 1/f², C1 and Trans1 by the wavelength), the first cut gave Sdd21 of 25.8 dB at tt with its peak at 17.6 GHz, a worst in-band S11 of -8.3 dB and NF of 3.06 dB (development run of lna_sp and lna_noise at 17 GHz, extracted cells). That is the extra gain that Lload1's higher parallel resistance and the stage-2 output L-match bring at the lower frequency.

We tuned on development decks with the passives as parameters, at tt first and then at every corner:

1. Lload1 at 490 pH put the peak near 17.2 GHz, and Lload2 at 540 pH gave the best Sdd22 at tt (-11.1 dB). A series inductor at the outputs, meant to restore the 24 GHz L-match, only made Sdd22 worse (-5 dB) and was dropped.
2. A grid of C1 (8 to 12.5 µm square) and Trans1 (1350 to 2050 µm) at tt traded NF against S11 as at 24 GHz. C1 at 10.5 µm and Trans1 at 1750 µm give -13.0 dB and 3.09 dB.
3. The gain trim across the stage-2 pins set the gain. At 3.9 kΩ the -25 dBm tone lost 2.2 dB at tt, at 1.3 kΩ still 1.32 dB. 650 Ω (2 µm by 5 µm of rppd) gives Sdd21 of 21.5 dB and a 0.64 dB drop, for about 0.05 dB of NF.

At the four corners (tt / slow_hot / slow_cold / fast_cold), `signoff run signoff/aqunel17.toml` on the four extracted cells gives NF 3.09 / 4.02 / 2.74 / 2.20 dB, Sdd21 21.5 / 18.6 / 21.8 / 24.2 dB, a worst S11 of -13.0 / -12.5 / -12.9 / -10.8 dB, a common-mode rejection of 42.4 / 37.7 / 37.8 / 39.0 dB, least K 44 / 73 / 50 / 26, and a -30 dBm tone at most 0.21 dB down. Every row of that configuration is met, and the Friis model agrees with the transistors within 0.042 dB. The planted fault of the variant leaves Lload1 at its 24 GHz value (228 pH), which takes Sdd21 to about 8 dB at slow_hot and 11 dB at tt.

`make backoff BAND=17` confirms the back-off at 17 GHz. The lossless Trans1 gives its least NF at tt at 2000 µm, the NFmin-matched length, and at Q = 7 that length gives 3.21 dB against 3.09 dB at the chosen 1750 µm, whose worst S11 over the corners is -10.8 dB where 2000 µm would give -6.7 dB.

## The unused top level drew mismatch in the benches

Every bench picks its top level with `.if (band ...)`. ngspice expands the instance lines of both branches before it drops the one that does not hold, and the kit's mismatch parameters draw in that order. With the 17 GHz line first, its unused copy of the LNA drew ahead of the 24 GHz one, and every fixed-seed sample of lna_mismatch moved (25.5 dB worst of CI's ten samples at tt against 22.0 dB, development run). The 24 GHz line now stands first in every deck, and the 24 GHz samples come out bit for bit as before the band became a parameter. The 17 GHz configuration has no mismatch row, and its samples would follow other draws than the 24 GHz ones.

## The reference transistor passes vce_max when the reference arrives warm

The power-up rows were first judged at the cold corners only, on the reasoning that cold puts the most Vbe across the mirror. At 1.89 V and the warm corners the worst case is another one. Until the 250 µA reference arrives, the loop holds Qref nearly off. The reference then steps in with a 10 ns edge, and the iref pin, held only by Mbuf's gate and Qref's collector (the Miller capacitor sits behind 240 kΩ), rises before the slow loop can raise vbias. Qref reaches 1.83 V of Vce at slow_hot and 1.64 V at tt against the 1.6 V vce_max, while the cold corners stay at 1.58 V (`signoff sim corners/crossings.toml power_up`, extracted, the same at 17 GHz). The power-up rows of corners/crossings.toml now include tt and slow_hot at 1.89 V, and the row stays open in signoff/pending.

Two fixes were weighed and not yet built. Two stacked npn13G2 diodes from iref to vss clamp well at 85 °C but pass only about a microampere at 1.5 V at 27 °C. An sg13_hv NMOS cascode on vcas over Qref, like the ones over the other mirror transistors, would hold its collector a threshold under vcas, but it adds a pole inside the reference loop, whose margin and drawing would have to be done again.
