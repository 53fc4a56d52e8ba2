Aqunel design review
====================

The plan was reviewed before any design work by reading and hand calculation, and again later by a
second reading of the plan and the specification. Each finding below is a concrete failing case. The
table gives what we did about it and the row, bench or make target that covers it now. Where the
part is not built yet, the cover is a key of signoff/pending. Figures in the fix column come from
``signoff run signoff/aqunel.toml`` and ``make backoff`` on the schematic, unless they name a
development run or the extracted core. The third review's figures are from the extracted core.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - C1 and the DC block at the far end of Trans1 leave the first stage facing only capacitance, so
       S11 stays between -1.3 and -4.3 dB, and a 50 Ω line fed from 50 Ω makes the back-off sweep
       flat.
     - blocks s11
     - C1 sits at the pad end of Trans1 in spice/aqunel.spice. Trans1 rotates the stage impedance and
       C1 (a 9 µm cap_cmim) pulls it onto 50 Ω. line_q7 has eight sections, and only Trans1 is made lossless
       for the NFmin reference.
     - row s11; ``make backoff`` with its lossless and Q = 7 columns
   * - R2
     - A length chosen for -8 dB at typical gives -6.2 to -6.5 dB at the slow and fast corners.
     - risks s11
     - The sweep prints the worst in-band S11 at all four corners. At the chosen 1100 µm of the 75 Ω
       line the worst on the extracted core is -9.9 dB at fast_cold.
     - row s11 at every corner; corner columns of build/backoff/backoff.csv
   * - R3
     - The output DC block straight into 50 Ω leaves about 92 Ω at col2, so segments sized for
       300 Ω give about 6 dB of range.
     - blocks agc_range
     - The output series capacitor (97 fF) and Lload2 (300 pH) form an L-match, and the segments
       were sized in the whole LNA.
     - row agc_range
   * - R4
     - 12 dB of range at typical shrinks to about 9.5 dB at slow_hot as the PMOS on-resistance grows.
     - risks agc_range
     - Segments of 30, 40 and 90 µm give 4.8, 8.7 and 13.9 dB at typical and 11.2 dB at slow_hot.
       The off-state capacitance is 48 fF per side, above the 40 fF that the plan allowed. Lload2 is
       tuned with it in place, so we accepted it.
     - row agc_range at slow_hot
   * - R5
     - A 100 µA reference forces 50 µA per emitter, and the slow_hot NF of stage 1 alone reaches
       about 4.1 dB.
     - blocks nf
     - 0.25 mA per emitter in every RF device, ten emitters in Q1/Q2, seven in Q3/Q4, 250 µA into a
       one-emitter reference.
     - rows nf, power, stage1_current, stage2_current
   * - R6
     - An unscaled 5 kΩ feed drops Ib·R that the reference does not see, leaving 60% of the stage
       current at high β.
     - risks nf, s21
     - Feeds scaled to the emitter counts: 5 kΩ, 7.1 kΩ and 49.9 kΩ at the reference. The stage
       currents hold within 4% of design at every corner.
     - rows stage1_current and stage2_current, from lna_tone at rest
   * - R7
     - An emitter-follower buffer holds the reference collector at two Vbe, about 1.70 V at -40 °C,
       against a 1.71 V supply.
     - blocks every row at slow_cold
     - The reference collector sits at one Vgs of an hv NMOS. The headroom is 0.55 V or more.
     - row iref_headroom
   * - R8
     - A thin-oxide buffer device sees up to 1.89 V with the reference absent.
     - reliability
     - Every MOS on the supply is sg13_hv. The power-up run of ``make corners`` (vdd ramped to
       1.89 V in 1 µs at fast_cold and slow_cold, the reference 1 µs late or absent) keeps every
       gate and drain-source voltage under the 3.0 V of the sg13_hv card. Drain-to-bulk reaches
       1.89 V against the card's 1.6 V VDB_MAX, which the sg13_hv card shares with the thin-oxide
       one. That stays listed.
     - ``make corners`` (build/corners/table.md); pending key hv_junction_limit
   * - R9
     - A common-mode emitter resistor drops voltage that the reference does not see.
     - blocks s21 if used
     - No such resistor is used. K > 1 in the common mode comes from the vdd decoupling and the
       damped cascode bases instead.
     - rows stage1_current, stage2_current, stability_k
   * - R10
     - Q4 at 1.34 V at 1.89 V swings past vce_max under a -23 dBm input.
     - reliability
     - vcas follows vdd (vdd - 0.27 V), so Q2 and Q4 stay between 1.08 and 1.16 V at every corner.
       The strong-tone run is not done yet, and the gain is higher than the plan assumed.
     - pending key strong_tone_run
   * - R11
     - A 10% iref step moves vbias by about 2.5 mV, below the default tolerance, and self-heating
       reads as overshoot.
     - risks bias_stability
     - bias_step judges the vdd current with reltol 1e-5 and takes the final value from 2.4 µs after
       the edge, since this loop settles in about a microsecond. It prints the thermal drift apart.
     - row bias_stability
   * - R12
     - Stage 2 swept from 50 Ω gives a transducer gain, which misses the cascade by 4 to 8 dB.
     - blocks model_agreement
     - The model bench cuts the LNA at the stage-2 input pins, with Trans2 on the stage-1 side, and
       takes the voltage gains A1 and A2 there. Stage 2 is driven from the stage-1 output
       impedance, held as a parallel R and C at 24 GHz. The model's Sdd21 is within 0.07 to 0.12 dB
       of the transistors' at every corner on the extracted core.
     - row model_agreement; ``make model``
   * - R13
     - The agc cell had no vss port for the rppd bulk.
     - blocks agc LVS
     - agc has a vss port, and every rppd body is on vss.
     - LVS in signoff/agc.toml
   * - R14
     - Kind models runs no DRC or LVS.
     - plan clarified
     - Each drawn cell has its own configuration of kind analog with DRC, LVS and one block row.
     - signoff/stage1.toml, signoff/stage2.toml, signoff/agc.toml
   * - R15
     - A 100 kΩ shunt on the bench reference moved its current by about 10%.
     - minor
     - Every bench puts 1 MΩ across the 250 µA source.
     - every bench deck
   * - R16
     - The planted fault that moves a model figure reruns the model at four corners.
     - cost
     - The model's decks use the same aqunel_front and aqunel_back as the whole LNA, so a slip in
       either moves the model and the transistors together, and the model's own row cannot catch
       it (Lload2 at 30 pH leaves the agreement at 0.11 to 0.13 dB). The fault is aimed at the short
       lna_sp bench instead. In a development run it took the model's stage-2 gain from -4.2 to -29.8 dB at tt. s21
       fails at every corner (-6.8 to -2.8 dB). Only a slip in the wiring of aqunel itself reaches
       the transistors alone. Stage 2 wired to vbias in place of vbias2 (development run before the
       stage-1 clamp) moved the transistors' Sdd21 by 2.9 dB at tt and left the model, so
       model_agreement would fail by 2.8 to 3.0 dB on it.
     - fault stage2_load_30p in signoff/aqunel.toml

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - bias_step reads the vdd current, which follows the RF bases through the 5 kΩ and 7.1 kΩ feeds.
       Those feeds low-pass the bias line, so a buffer loop that rings fast with little phase margin
       can still show no overshoot.
     - risks bias_stability
     - bias_loop injects an AC current at iref and reads vbias, ahead of the feeds. Its peak bounds
       the phase margin from below, and a project row holds that bound at 45° or more. bias_step also
       prints the overshoot of vbias itself. A planted fault that shorts the buffer degeneration
       drops the bound to 40° at fast_cold.
     - row bias_loop_margin; fault bias_rdeg_short
   * - 2
     - Emitter leads from the axis to the cell edge add about 15 pH to Le1 that extraction does not
       see.
     - risks s11 after layout
     - The drawn stage 1 labels emit_p and emit_n on a TopMetal2 landing straight over each Q1
       emitter, so no lateral lead is left. Stage 2 reaches its degeneration resistor through 3.7 µm
       of Metal2 (about 0.8 pH), which comes off the lumped Le2 (24.2 pH).
     - layout/stage1.tcl, layout/stage2.tcl; rows s11 and nf on the extracted core

Third review: the revision after the first cut
----------------------------------------------

The first cut was reviewed against its own netlists and waveforms, and the revised budget was read
once more by hand. Figures below are from ``signoff run signoff/aqunel.toml`` with stage1, stage2
and agc extracted from their layouts and the bias cell as its schematic, unless a line names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Gain
     - Sdd21 was 30.1 dB at typical and 35.4 dB at fast_cold. Settled, a -25 dBm tone lost 4.4 dB,
       so the input 1 dB point sat near -35 dBm.
     - blocks the compression targets
     - Stage 2 is degenerated by 70 Ω of rppd per emitter and runs at 0.3 mA per emitter. Sdd21 is
       20.9 dB at typical, 18.1 dB at slow_hot and 23.7 dB at fast_cold. A -25 dBm tone loses
       0.69 dB at typical and a -30 dBm tone at most 0.19 dB at any corner, each read after 15 ns.
     - rows s21, function, compression_tt, compression; stage currents under each tone from lna_tone
   * - NF
     - 4.45 dB at slow_hot left 0.55 dB for layout and the gain cut.
     - blocks nf after extraction
     - Trans1 became a 75 Ω line of 1100 µm with a 9 µm C1. The extracted core reads 3.20 dB at
       typical and 4.25 dB at slow_hot. On the schematic without wire loads the same network gave
       4.12 dB at slow_hot before the core was drawn.
     - rows nf, nf_tt; ``make backoff``
   * - D1
     - Degeneration that carries DC moves the stage-2 bias, since one vbias served both stages.
     - blocks stage2_current
     - Stage 2 has its own reference leg and bias line vbias2. Its reference carries 494 Ω in the
       emitter, seven times the Q3 emitter resistance with the Le2 loss. Stage 2 holds 4.06 to
       4.16 mA against its 4.2 mA design. The new loop needed its compensation zero moved down
       (Rzero2 of 240 kΩ) to stay at 51° or more at fast_cold.
     - rows stage2_current, stage1_current, power, bias_loop_margin (both lines), bias_stability
   * - D2
     - Cutting gain by loading col1 or the interstage costs about 0.2 dB of NF per 5 dB.
     - blocks nf
     - The cut is made in the stage-2 emitters only. NF rose by 0.1 dB at slow_hot for the 10 dB
       cut, which the 75 Ω Trans1 more than wins back.
     - row nf on the extracted core
   * - D3
     - A 3 ns tone reads compression about 6 dB too well, because the base feeds settle in 2.5 to
       2.9 ns.
     - risks compression
     - lna_tone steps the tone through -40, -30 and -25 dBm in 16 ns segments and reads each over
       its last nanosecond. The post checks each window's source power against its level.
     - rows compression_tt, compression
   * - D4
     - Class A at 1.75 mA into the L-match gives at most -6.8 dBm out, and Q4 reaches its 1.6 V
       vce_max near that swing.
     - risks compression targets, reliability
     - Stage 2 runs at 2.1 mA per half and the gain was cut instead of only adding current. In the
       strong-input run Q4 levels off at 1.52 V of Vce at fast_cold, and it is stage 1 that reaches
       the limit first (see the fourth review).
     - rows compression_tt, compression; ``make strong``
   * - D5
     - The DC loss of Le1 (0.54 Ω) left stage 1 5% low (4.80 mA).
     - risks stage1_current
     - The reference emitter carries 5.4 Ω of rppd, ten times the Le1 loss, and so does its copy
       for leg 2. Stage 1 holds 4.96 to 5.09 mA.
     - row stage1_current on the extracted core
   * - Power-up
     - The vcas mirror HBT sat at 1.89 V of Vce with the reference absent, over the 1.6 V
       vce_max, and the new leg-2 mirror HBTs reached 1.8 V while the reference was late.
     - reliability
     - Each sits under an sg13_hv NMOS with its gate on vcas. The worst HBT Vce in the power-up run
       is 1.50 V, and the supply settles at 10.3 mA once the reference arrives.
     - ``make corners``, power-up table
   * - Mismatch
     - The untrimmed gain imbalance was 0.68 dB (sigma of ten samples).
     - report only
     - Mismatching one class of device at a time (development runs, same seeds, schematic) gave
       0.54 dB for the HBTs alone, 0.05 dB for rppd and under 0.01 dB for cap_cmim and the MOS.
       The stage-1 and stage-2 HBTs contribute alike (0.47 and 0.53 dB). The layout keeps each
       pair mirrored about the axis at the same height. The extracted core reads 0.67 dB.
     - stretch row gain_imbalance
   * - Crossings
     - Rows checked only at the four sign-off corners could fail where the ranges pair otherwise.
     - risks every row
     - ``make corners`` runs lna_sp, lna_noise and bias_loop on the extracted core at ff with
       85 °C and 1.71 V, ss with -40 °C and 1.89 V, and the transistors against the passives. Every
       row holds there. The worst S11 is -10.2 dB (ss at 85 °C with best-case passives).
     - ``make corners`` (build/corners/table.md)
   * - Layout fault
     - A vss shield drawn under the stage-1 input DC blocks adds about 45 fF to each Q1 base.
     - risks nf, s21
     - Planted as a patch to layout/stage1.tcl. It passes DRC and LVS and costs about 1.2 dB of the
       stage-1 block gain, which the row stage1_gain catches.
     - fault stage1_base_shield in signoff/stage1.toml

Fourth review: the model and the strong-input run
-------------------------------------------------

The Friis model, the strong-input run and the collector clamp that it led to were reviewed the same
way. Figures are from ``signoff run signoff/aqunel.toml``, ``make model`` and ``make strong`` on the
extracted core with the bias cell as its schematic, unless a line names a development run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - A 24 GHz tone took the stage-1 cascode Q2 past the 1.6 V vce_max of the npn13G2 card at
       -17.2 dBm (fast_cold) and -14.4 dBm (slow_cold), below the -10 dBm that an absolute maximum
       input should reach.
     - reliability, datasheet
     - Two antiparallel diode-connected npn13G2 (Nx=1) across the stage-1 collectors, drawn in the
       stage-1 cell, with Lload1 retuned from 250 to 228 pH for their 10 fF. No device reaches its
       limit up to 0 dBm at either corner. Q2 comes within 7 mV of it at 0 dBm at slow_cold. NF
       and Sdd21 moved by under 0.15 dB.
     - ``make strong``; rows nf, s21, compression_tt on the extracted core
   * - M2
     - The clamp raised the untrimmed gain imbalance from 0.67 to 0.98 dB (sigma of ten samples).
     - report only
     - Accepted for the 14 dB or more of input overload. Schematic development runs give 0.69 dB with the
       clamp and 0.38 dB without it at the same Lload1.
     - stretch row gain_imbalance
   * - M3
     - The model's IIP3 is -14.4 to -18.1 dBm against the -10 dBm stretch row.
     - stretch
     - None. Stage 1 alone gives -10.8 to -14.4 dBm and stage 2 adds about as much. About 6 dB
       more in both would cost NF or the power margin (18.4 of 20 mW).
     - stretch row iip3; pending key iip3_stretch
   * - M4
     - The five-step single-tone fit up to -25 dBm reads the intercept 0.8 to 2.2 dB under the
       two-tone run, because its top steps take in compression.
     - report only
     - Kept, since it errs on the safe side. The datasheet gives both figures.
     - ``make model`` (build/model/summary.md)
   * - M5
     - Stage 1 open at the stage-2 pins, without stage 2 on its bias lines, found no operating point
       at slow_hot.
     - blocks model_agreement
     - The model's stage decks start from a nodeset on the bias lines.
     - row model_agreement at every corner

Review of the drawn core
------------------------

The drawn cells were read with their extracted netlists, the GDS and the kit's npn13G2 PCell code,
and the revision that followed was checked by hand calculation. Figures are from the extracted core
with the repairs (``signoff run signoff/aqunel.toml`` and the cells' own configurations), except
where a development run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The PCell's substrate rings have no contact and no pin, and LVS passes without a tie, so none
       of the ten HBT rings in stage1 and stage2 was tied, and the clamp rings were 34 µm from a tap.
     - layout
     - Cont and Metal1 over every ring, tied to the vss plane.
     - the cells' DRC and LVS; a count of the Cont cuts over each ring in the GDS (10 of 10)
   * - W2
     - The 1.0 pF input block put 11.7 fF of bottom plate on the Q1 base over untapped substrate,
       which the extraction lumps into an ideal vss.
     - noise not seen by sign-off
     - 0.7 pF inside a contacted vss ring. The match was retuned with it, and NF at slow_hot is 4.33 dB.
     - rows nf and s11; row stage1_gain
   * - W3
     - emit_p and emit_n lay inside stage1 under the col TopMetal2, so Le1 could not reach them
       without crossing other nets.
     - layout
     - Ports on the bottom edge. The 20 µm lead (5.4 pH) is modelled at the top level and comes off Le1.
     - spice/aqunel.spice; rows s11 and nf
   * - W4
     - The AGC ports were 31 µm apart and the stage-2 collectors 147 µm, joined by an ideal wire.
     - blocks a true s21 and agc_range
     - The stage-2 collectors come to ports on the axis side, where the agc abuts with no lead. The
       14.5 µm port strip (6.5 pH) is modelled at the top level, and Lload2 went to 290 pH.
     - rows s21, agc_range and s22_max_gain
   * - W5
     - The Q1 base bar was 0.78 µm of Metal1 fed from one end, about 0.9 Ω of base resistance that
       the extraction does not see.
     - noise not seen by sign-off
     - Q1 strapped on Metal2 along the bar and Q3 fed from both ends (about 0.9 and 0.8 Ω by hand).
     - none in sign-off, which extracts capacitance only
   * - W6
     - col_n crossed the agc on Metal3 and col_p on Metal4, 1.3% apart in capacitance.
     - imbalance
     - The layers swap halfway (col to vdd 1.597 and 1.584 fF).
     - the agc extraction; row gain_imbalance
   * - E1
     - A tail tank resonant at 24 GHz is a capacitor in each emitter above resonance, so the
       common-mode base resistance turns negative and \|Scc11\| exceeds 1.
     - blocks stability_k
     - No tail. The common-mode element is a centre tap of each pair of loads (200 pH to vdd and a
       cap_cmim to vss), which the cascode isolates from the input. The common-mode K is at least 35.8.
     - rows stability_k, stability_delta and cmrr; row stability_k_supply_lead of ``make corners``
   * - E2
     - A smaller input block takes the planted Metal4 shield below its row.
     - blocks the faults check
     - stage1_gain set again from the drawn 0.91 dB at slow_hot less 0.15 dB (0.76 dB). The shield
       reads 0.06 dB.
     - faults check of signoff/stage1.toml
   * - E3
     - The 17 GHz variant from the same cells has about 7 dB more gain and fails compression.
     - blocks the variant
     - The scaled first cut gave 25.8 dB at tt. A 650 ohm trim across the stage-2 pins sets 21.5 dB,
       and a -25 dBm tone loses 0.64 dB at tt.
     - rows compression_tt and compression of signoff/aqunel17.toml
   * - E4
     - A tail's DC drop moves both stage currents.
     - blocks stage1_current
     - The centre tap carries no emitter DC, and the Le1 lead model keeps the 25 pH and its DC
       resistance, so the replicas hold.
     - rows stage1_current, stage2_current and power
   * - E5
     - Moving the AGC to the axis lengthens the collector node.
     - risks s21 and agc_range
     - The output capacitors sit beside the collectors on the axis side. col is 11.0 fF against 13.6 fF before.
     - rows s21 and agc_range
   * - E6
     - Any tail raises stage 1's third-order products by about 4 to 6 dB.
     - risks compression_tt and iip3
     - No tail. With both centre taps the two-tone IIP3 at tt stayed at -15.1 dBm (``make model``
       bench, development run on the cells before the repairs).
     - rows compression_tt and iip3
   * - E7
     - A 0.3 to 0.4 pF input block raises the input Q and costs NF that the sign-off sees.
     - risks nf
     - 0.7 pF, not less. NF at slow_hot is 4.33 dB against 4.25 dB before, of which 0.05 dB is the gain trim.
     - row nf
   * - E8
     - At 17 GHz the 24 GHz passive model has Q = 4.96.
     - blocks the variant
     - passives.spice takes the band centre, so Q = 7 at 17 GHz, and the emitter inductors scale as
       1/f (Le1 31.4 pH with its 3.9 pH lead). NF at slow_hot is 4.02 dB, and the stage currents
       are those of the 24 GHz top level within 0.01 mA.
     - row nf, stage1_current and stage2_current of signoff/aqunel17.toml

Review of the tapped core and its mismatch
------------------------------------------

The core with both centre taps was run over mismatch samples outside the project, and its revision
was read and checked by hand calculation. Figures are from the extracted core, now with all four
cells drawn, except where the design notes name a schematic or development run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The rejection held only for a symmetric circuit. Sdd21 less Sdc21 was 18.3 dB in the worst
       of 100 samples at tt, 5 under 20 dB, against 47.5 dB nominal.
     - risks cmrr under mismatch
     - Q1 was found to be the device (18.0 dB with it mismatched alone). Each Q1 is now five Nx=2
       instances, which rests on the kit's per-instance mismatch model. signoff's extraction merges
       them into one device per half, so only the schematic shows the split: 23.5 dB worst over 100
       samples, none under 20 dB. Extracted, 22.0 dB worst in CI's ten samples and 18.3 dB worst
       over 100 with 2 under 20 dB.
     - row cmrr_mismatch, ``make mismatch``, pending key mismatch_extraction_merge
   * - F2
     - The plan's rejection formula was 6 dB optimistic.
     - blocks sizing
     - 20 log(2/|δ|) in mixed-mode terms, checked by a unit test of unequal halves in both orders.
     - tests/test_mismatch_post.py
   * - F3
     - A shared emitter inductor's replica lifts vbias, and Qcas has none.
     - blocks s21, nf and compression at slow_cold
     - No shared emitter element went in, so no replica is needed.
     - rows s21, function and stage2_current at slow_cold
   * - F4
     - A shared emitter inductor large enough for 10 dB costs more than 1 dB of IIP3.
     - blocks the IIP3 condition
     - The attempt with one gave 20.9 dB worst at 80 pH, so it was dropped. The model IIP3 is
       -16.3 dBm at tt against -16.3 dBm before the split.
     - row iip3, ``make model``
   * - F5
     - A replica of an ind_q7 DC drop copies a model artefact.
     - risks stage1_current and power
     - No shared DC element.
     - rows stage1_current and power
   * - F6
     - The operating point rested on simulator options.
     - risks every row in a user's runs
     - Not the clamps. The model bench's failure was its own open deck, which left the vbias2
       buffer unloaded; stage 2 now stays on the bias lines there, and no deck has a nodeset. Without
       options a few mismatch samples at slow_hot still fail at Q2P, so one option stays
       (``rshunt=1e11``, 100 GΩ to ground). With it every corner, crossing and sample converges.
     - every bench at four corners, ``make corners``, ``make mismatch``
   * - F7
     - Kit devices in no drawn cell, and the stage-2 interstage block over untapped substrate.
     - risks nf and s21
     - The interstage block is turned over and ringed with a contacted vss tap. The tap capacitors
       and the gain trim stay at the top level, and spice/aqunel.spice says why.
     - rows nf and s21
   * - F8
     - The input rating predated the taps.
     - risks the datasheet's rating
     - Not done yet. The run was not repeated on the fully drawn core, and the rating stays that of
       the core before the taps.
     - pending key strong_input_rerun
   * - F9
     - The absolute maximum ratings omitted their runs' conditions: a 1 MΩ leak into iref, a 1 µs
       ramp, and steps read after settling.
     - datasheet
     - The ratings name them, and the cases that pass a limit.
     - ``make corners``, ``make strong``
   * - F10
     - Wide lines in stage1, stage2 and bias stood at the plain minimum space from other wide lines,
       against M1.e and Mn.e, and the kit's deck marks no such space.
     - breaks the kit's rules in three cells
     - Each keeps 0.22 µm of Metal1 or 0.24 µm of Metal2.
     - ``make linespace``, pending key kit_deck_wide_line_space
