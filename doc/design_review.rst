Aqunel design review
====================

The plan was reviewed before any design work by reading and hand calculation, and again later by a
second reading of the plan and the specification. Each finding below is a concrete failing case. The
table gives what we did about it and the row, bench or make target that covers it now. Where the
part is not built yet, the cover is a key of signoff/pending. Figures in the fix column come from
``signoff run signoff/aqunel.toml`` and ``make backoff`` on the schematic, unless they name a
development run.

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
       C1 (126 fF) pulls it onto 50 Ω. line_q7 has eight sections, and only Trans1 is made lossless
       for the NFmin reference.
     - row s11; ``make backoff`` with its lossless and Q = 7 columns
   * - R2
     - A length chosen for -8 dB at typical gives -6.2 to -6.5 dB at the slow and fast corners.
     - risks s11
     - The sweep prints the worst in-band S11 at all four corners. At the chosen 1600 µm the worst
       is -10.8 dB at fast_cold.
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
     - Every MOS on the supply is sg13_hv. A development power-up run of the schematic (vdd ramped to
       1.89 V in 1 µs, the reference 1 µs late) put no MOS terminal pair above 1.5 V, but left the
       vcas mirror transistor at 1.89 V of Vce while the reference is absent. The recorded run is
       still to be made.
     - pending key power_up_run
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
     - The model will cut at the stage-2 input pins and use voltage gains. It is not built yet.
     - pending keys model and aqunel:spec:model_agreement
   * - R13
     - The agc cell had no vss port for the rppd bulk.
     - blocks agc LVS
     - agc has a vss port, and every rppd body is on vss.
     - pending key layout_agc (its LVS)
   * - R14
     - Kind models runs no DRC or LVS.
     - plan clarified
     - Each drawn cell will get its own configuration of kind analog.
     - pending keys layout_stage1, layout_stage2, layout_agc
   * - R15
     - A 100 kΩ shunt on the bench reference moved its current by about 10%.
     - minor
     - Every bench puts 1 MΩ across the 250 µA source.
     - every bench deck
   * - R16
     - The planted fault that moves a model figure reruns the model at four corners.
     - cost
     - Accepted in the CI budget. It comes with the model.
     - pending key fault_circuit_model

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
     - Holds for the plan, since layout has not started. A development run of this schematic with
       Le1 at 40 pH in place of 25 pH moved the worst S11 from -12.1 to -14.4 dB at typical and from
       -10.8 to -12.1 dB at fast_cold, and NF by 0.03 dB, so the error is benign for this match. The layout will still put the
       emit_p and emit_n ports at the emitters and add any remaining lead as a series ind_q7.
     - pending key emitter_leads
