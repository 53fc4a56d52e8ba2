# Aqunel datasheet

Aqunel is a fully differential two-stage low-noise amplifier for 24 GHz on IHP SG13G2, delivered as IP for the receive front end of a short-range radio. It takes a 100 Ω differential input and drives a 100 Ω differential load. Each stage is a pair of npn13G2 cascodes with 25 pH of emitter inductance. The input match is backed off from the NFmin match of the first stage, so that the lossy input line is shorter than the length that would present the optimum source impedance. Stage 2 carries 70 Ω of emitter degeneration, and about 3.9 kΩ across the stage-2 input pins trims the gain to near 21 dB. Each pair of load inductors is joined at a centre tap that resonates in series with them at 24 GHz, so the common mode meets a short at the collectors and is rejected by more than 40 dB. A three-segment sg13_hv PMOS shunt across the stage-2 collectors sets the gain in steps, and an HBT mirror biases both stages from a 250 µA reference. Two antiparallel diodes across the stage-1 collectors hold the stage-1 cascodes within their Vce limit under a strong input.

The four cells (stage1, stage2, agc and bias) are drawn and extracted (capacitance only). Every inductor and line is a lumped model with Q = 7 at 24 GHz, outside the core. The chip designer places these passives (Trans1, Le1, Lload1, Trans2, Le2, Lload2, the centre-tap feeds) and the top-level capacitors and resistors (C1, the centre-tap cmims, the gain trim) as the top level spice/aqunel.spice shows.

```
             Trans1            stage1             Trans2            stage2
rfin_p --+---[line]--||--+-- Q1/Q2 --+-----------[line]--||--+-- Q3/Q4 --+--||-- rfout_p
         C1   75 ohm     base          col1                   base        col2
         |                |             |                      |           |
        vss              Le1       Lload1 to tap1        RE (70 ohm)  Lload2 to tap2,
                          |                                    |         AGC to col2 of
                         vss                                  Le2        the other half
                                                               |
                                                              vss
```

One half is drawn. The other half is its mirror image.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | 24 GHz differential input, 100 Ω differential, DC blocked inside |
| rfout_p, rfout_n | output | Differential output into 100 Ω, DC blocked inside |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | |
| iref | input | 250 µA sourced into the pin from vdd |
| step1_n, step2_n, step3_n | input | AGC segments in thermometer order, active low (0 V switches a segment in, vdd switches it out) |

## Absolute maximum ratings

These are the levels up to which every device stays within the kit's safe operating limits in simulation, under the conditions of the runs that set them. They come from the strong-input run of `make strong` (a 24 GHz tone stepped from -30 to 0 dBm at fast_cold and slow_cold on the extracted core, at maximum gain) and the power-up run of `make corners`. Each row names the conditions of its run and the cases outside them that take a device past its limit. Those cases come from development runs on the extracted core, with changed copies of the power_up and lna_strong decks that no make target runs. Nothing else was simulated.

| Parameter | Rating | Set by |
|---|---|---|
| Supply vdd | 1.89 V | the top of the operating range. The power-up run at 1.89 V (vdd ramped in 1 µs, 1 MΩ from vdd to iref, the reference 1 µs late with a 10 ns edge or never) keeps every HBT under its 1.6 V Vce limit at all four corners (1.56 V at most). Without that 1 MΩ, or with vdd and the reference ramped up together in 10 ns, the reference transistor passes 1.6 V as the reference current arrives (1.86 V at tt in both cases). With no reference and no leak, the stage-1 input transistors settle above 1.6 V at 85 °C and 1.89 V (1.65 V at slow_hot, 1.67 V with ff devices). |
| RF input power at 24 GHz, 100 Ω differential, available, maximum gain | 0 dBm | the top of the run, for a tone raised from -30 dBm in 2 dB steps of 16 ns, each read over its last 4 ns. No device reaches its limit up to 0 dBm at either corner. The least margin to any device limit over the last 4 ns of each step is 0.117 V (fast_cold, at -16 dBm) and 0.119 V (slow_cold, at -8 dBm). A tone that arrives at 0 dBm from no signal takes the stage-1 cascode past its 1.6 V Vce limit at slow_cold for a few nanoseconds (1.64 V for a tone that rises from rest in 1 ns). From rest, -2 dBm reaches 1.61 V and -6 dBm 1.58 V at slow_cold, and 0 dBm reaches 1.56 V at fast_cold. |
| Temperature | -40 to 85 °C | the specification's range, which is the range simulated |

Note that the sg13_hv card gives its drain and source junctions 1.6 V (VDB_MAX, VSB_MAX), the thin-oxide figure. At a 1.89 V supply sg13_hv devices of the bias cell see up to 1.89 V from drain to bulk in the power-up run of `make corners`, with the reference and without it. The kit's process specification (HV-NMOS and HV-PMOS sections) rates these devices for 3.3 V with a junction breakdown of 12 V. The card's figure is listed as open in signoff/pending.

Note that the 1 MΩ, which every bench puts across the reference source, leaks about 1 µA into iref while vdd comes up. That current runs the mirror, so vbias already sits near 0.68 V (tt) when the reference arrives, and the loop takes the reference within about 20 ns. A reference that leaks nothing into iref before it comes, such as a source that is switched off, leaves vbias near 0 V. The iref clamp then holds iref only about one Vsg (1.3 V at 250 µA) over a vbias that is still rising, and the collector of the reference transistor rises with it until the loop takes over. With no reference and no leak, Q1 and Q3 carry no current, and the collectors of Q1 float up under the cascodes. The figures of this paragraph come from the development runs at tt on the extracted core.

The RF input rating comes from `make strong` on the four extracted cells as this file describes them, with the split Q1 and the iref clamp.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | °C |
| Reference current into iref | | 250 | | µA |
| Voltage across the reference source, vdd to iref | 0.69 | | | V |
| Source and load impedance, differential | | 100 | | Ω |
| AGC pin, segment in | | 0 | | V |
| AGC pin, segment out | | vdd | | V |

## Electrical characteristics

Min, typ and max are taken over the four corners of the specification: tt (1.8 V, 27 °C), slow_hot (ss, 1.71 V, 85 °C), slow_cold (ss, 1.71 V, -40 °C) and fast_cold (ff, 1.89 V, -40 °C), with worst-case passives at the slow corners and best-case at fast_cold. Typ is the tt figure. Unless the source column says otherwise, each figure comes from `signoff run signoff/aqunel.toml` at the commit that carries this file, with all four cells extracted from their layouts, at 24 GHz and maximum gain. The plots of both bands and the figures of `make model`, `make datasheet`, `make strong`, `make mismatch` and `make backoff` (with BAND=17 too, where the target has it) come from those targets at the same commit.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Noise figure at 24 GHz | 2.29 | 3.27 | 4.36 | dB | ≤ 5.0 | extracted |
| Noise figure, worst over 23.5 to 24.5 GHz | 2.30 | 3.29 | 4.38 | dB | | extracted, `make datasheet` |
| Sdd21 at 24 GHz, maximum gain | 17.0 | 20.8 | 24.0 | dB | ≥ 13 | extracted |
| Sdd21, agc1 / agc2 / agc3 at tt | | 16.1 / 12.2 / 7.0 | | dB | | extracted |
| AGC range, agc0 to agc3 | 11.3 | 13.8 | 16.7 | dB | ≥ 10 | extracted |
| Worst Sdd11, 23.5 to 24.5 GHz, every AGC setting | -13.4 | -13.4 | -11.2 | dB | ≤ -8 | extracted |
| Worst Sdd22, 23.5 to 24.5 GHz, maximum gain | -9.4 | -9.4 | -8.3 | dB | ≤ -10 (project row, pending) | extracted |
| Worst Sdd22, 23.5 to 24.5 GHz, every AGC setting (agc3) | -3.9 | -2.6 | -1.7 | dB | | extracted |
| Sdd12 at 24 GHz | -75.5 | -72.6 | -69.9 | dB | ≤ -30 | extracted |
| Scc21 at 24 GHz, maximum gain | -26.7 | -26.7 | -18.6 | dB | | extracted |
| Common-mode rejection, Sdd21 less Scc21 at 24 GHz | 41.2 | 47.5 | 47.5 | dB | ≥ 20 (project row) | extracted |
| Least K, 1 to 60 GHz, dd and cc, every setting | 36.8 | 62.8 | 103.5 | | > 1 | extracted |
| Greatest \|Δ\|, 1 to 60 GHz, dd and cc, every setting | 0.970 | 0.977 | 0.979 | | < 1 | extracted |
| Tone gain, -40 dBm at 24 GHz (transient) | 16.9 | 20.8 | 24.0 | dB | ≥ 13 | extracted |
| Gain drop of a -30 dBm tone | 0.11 | 0.21 | 0.32 | dB | ≤ 1 | extracted |
| Gain drop of a -25 dBm tone | 0.44 | 0.90 | 1.53 | dB | ≤ 1 at tt | extracted |
| IIP3, Friis model | -18.5 | -16.3 | -13.1 | dBm | ≥ -10 (stretch, unmet) | model |
| IIP3, two tones at 23.9 and 24.1 GHz, -40 dBm a tone | -17.2 | -15.4 | -12.2 | dBm | | extracted, `make model` |
| Friis model Sdd21 against the transistors | 0.00 | 0.02 | 0.09 | dB | ≤ 0.5 | model and extracted |
| Supply power | 17.2 | 18.4 | 19.5 | mW | ≤ 20 at tt | extracted |
| Supply current | 10.1 | 10.2 | 10.3 | mA | | extracted |
| Stage-1 current, both halves | 4.96 | 5.02 | 5.08 | mA | 4.5 to 5.5 | extracted |
| Stage-2 current, both halves | 4.04 | 4.11 | 4.14 | mA | 3.78 to 4.62 | extracted |
| Room from vdd to iref | 0.69 | 0.96 | 1.12 | V | ≥ 0.3 | extracted |
| Bias loop phase margin, lower bound, both lines | 51.2 | 60 | 60 | ° | ≥ 45 | extracted |
| Overshoot of the vdd current after a 10% iref step | 0.0 | 0.0 | 4.4 | % | ≤ 10 | extracted |
| Untrimmed gain imbalance, sigma of ten samples at tt | | 0.016 | | dB | none | extracted |
| Sdd21 less Sdc21 at 24 GHz, worst of ten mismatch samples at tt | | 22.0 | | dB | ≥ 20 (project row) | extracted |
| Same, worst / tenth percentile / median of 100 samples at tt | | 18.2 / 23.8 / 31.1 | | dB | | extracted, `make mismatch` |
| Same, on the schematic, where the five Q1 instances keep their own draws | | 23.5 / 28.7 / 35.9 | | dB | | schematic, `make mismatch` |

NF comes from ngspice .noise. The npn13G2 model gives uncorrelated base and collector shot noise, so the correlation between the two is not modelled. The gain imbalance is the sigma of ten fixed-seed mismatch samples at tt, untrimmed, of the difference between |out_p| and |out_n|. A gain difference between the halves is a common-mode part of the output, which the stage-2 centre tap shorts, so the figure is small.

The Friis model cascades the two stages at each corner from short block sweeps on the extracted core (the model bench of signoff/aqunel.toml). It cuts the LNA at the stage-2 input pins, takes each stage's voltage gain and cubic coefficient from five single-tone steps from -50 to -25 dBm, and its noise factor from .noise. Stage 1 is swept with stage 2 attached, and stage 2 from the stage-1 output impedance. The model IIP3 comes from those cubic coefficients. The two-tone IIP3 of the transistors (tones at 23.9 and 24.1 GHz, `make model`) reads 0.9 to 1.6 dB higher, because the single-tone fit up to -25 dBm also takes in the start of gain compression, so the model's figure is the conservative one.

## Plots

Each plot is made by `make datasheet` (the model plot by `make model` and again by `make datasheet`) from `signoff sim` runs on the extracted core, and is committed with its generator (aqunel/datasheet.py, aqunel/model_report.py).

Sdd21, Scc21, the common-mode rejection, Sdd11 and Sdd22 from 1 to 60 GHz at maximum gain. The centre taps reject the common mode over about 15 to 32 GHz. Outside that span the common-mode gain peaks near 11 and 32 GHz, where it is still stable (K of the common mode is at least 36.8):

![Mixed-mode S-parameters](sparams.png)

NF from 20 to 28 GHz:

![Noise figure](nf_band.png)

Sdd21 at every AGC setting:

![AGC steps](agc_steps.png)

Output power and third-order products against input power, from the model, with transistor points:

![Model and transistor intermodulation](model_im3.png)

K and |Δ| from 1 to 60 GHz, differential and common mode, worst over the AGC settings:

![Stability](stability.png)

The drawn cells:

![stage1](stage1_layout.png)

![stage2](stage2_layout.png)

![agc](agc_layout.png)

![bias](bias_layout.png)

## S-parameter file

`make typ` writes build/typ/aqunel_tt.s4p from the extracted core at tt and maximum gain. It is a single-ended four-port with 50 Ω references. A comment line in its header names the ports:

| Port | Pin |
|---|---|
| 1 | rfin_p |
| 2 | rfin_n |
| 3 | rfout_p |
| 4 | rfout_n |

The mixed-mode pairs are (1, 2) for the input and (3, 4) for the output.

## Input back-off

`make backoff` sweeps the Trans1 length from 600 to 2000 µm on the extracted core at every corner. With a lossless Trans1 the least NF at tt lies at 1200 µm, the NFmin-matched length. The chosen 1100 µm gives 3.27 dB against 3.32 dB there, with Trans1 at Q = 7, and its worst S11 over the corners is -11.2 dB (fast_cold) where 1200 µm would give -8.5 dB (slow_cold).

![Back-off sweep](backoff.png)

## 17 GHz variant

The same four cells under the top level of spice/aqunel17.spice make a 17 GHz LNA. Its pins, supply, bias and AGC control are those above. Only the lumped passives differ: every inductor and line has Q = 7 at 17 GHz, the loads and centre-tap feeds roughly double, Trans1 is 1750 µm, C1 is 10.5 µm square, and the gain trim across the stage-2 pins is about 650 Ω. Min, typ and max are taken over the same four corners. Each figure comes from `signoff run signoff/aqunel17.toml` at the commit that carries this file, with all four cells extracted from their layouts, at 17 GHz and maximum gain, unless the source column says otherwise. The strong-input rating and the two-tone intercept were not run at 17 GHz.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Noise figure at 17 GHz | 2.20 | 3.09 | 4.02 | dB | ≤ 5.0 | extracted |
| Noise figure, worst over 16.5 to 17.5 GHz | 2.22 | 3.11 | 4.03 | dB | | extracted, `make datasheet BAND=17` |
| Sdd21 at 17 GHz, maximum gain | 18.6 | 21.5 | 24.2 | dB | ≥ 13 | extracted |
| Sdd21, agc1 / agc2 / agc3 at tt | | 15.1 / 10.5 / 4.9 | | dB | | extracted |
| AGC range, agc0 to agc3 | 13.8 | 16.6 | 19.7 | dB | ≥ 10 | extracted |
| Worst Sdd11, 16.5 to 17.5 GHz, every AGC setting | -13.0 | -13.0 | -10.8 | dB | ≤ -8 | extracted |
| Worst Scc11, 16.5 to 17.5 GHz, every AGC setting | -15.5 | -13.5 | -11.2 | dB | | extracted, `make datasheet BAND=17` |
| Worst Sdd22, 16.5 to 17.5 GHz, maximum gain | -11.1 | -11.1 | -8.3 | dB | | extracted |
| Sdd12 at 17 GHz | -82.4 | -79.5 | -76.6 | dB | ≤ -30 | extracted |
| Common-mode rejection, Sdd21 less Scc21 at 17 GHz | 37.7 | 42.4 | 42.4 | dB | ≥ 20 | extracted |
| Least K, 1 to 60 GHz, dd and cc, every setting | 26.0 | 44.2 | 72.7 | | > 1 | extracted |
| Greatest \|Δ\|, 1 to 60 GHz, dd and cc, every setting | 0.970 | 0.976 | 0.979 | | < 1 | extracted |
| Tone gain, -40 dBm at 17 GHz (transient) | 18.6 | 21.5 | 24.2 | dB | ≥ 13 | extracted |
| Gain drop of a -30 dBm tone | 0.10 | 0.15 | 0.21 | dB | ≤ 1 | extracted |
| Gain drop of a -25 dBm tone | 0.41 | 0.64 | 1.03 | dB | ≤ 1 at tt | extracted |
| Friis model Sdd21 against the transistors | 0.01 | 0.01 | 0.04 | dB | ≤ 0.5 | model and extracted |
| Supply power | 17.2 | 18.4 | 19.5 | mW | ≤ 20 at tt | extracted |
| Stage-1 current, both halves | 4.96 | 5.02 | 5.08 | mA | 4.5 to 5.5 | extracted |
| Stage-2 current, both halves | 4.04 | 4.11 | 4.14 | mA | 3.78 to 4.62 | extracted |
| Overshoot of the vdd current after a 10% iref step | 0.0 | 0.0 | 4.5 | % | ≤ 10 | extracted |

The common-mode gain peaks at 14.8 to 23.2 dB near 8 GHz and at 12.8 to 19.6 dB near 23 GHz, where K of the common mode stays at 26 or more. `make typ BAND=17` writes build/typ/aqunel17_tt.s4p, with the ports of the 24 GHz file.

Sdd21, Scc21, the rejection, Sdd11 and Sdd22 from 1 to 60 GHz at maximum gain:

![Mixed-mode S-parameters at 17 GHz](band17/sparams.png)

NF from 13 to 21 GHz:

![Noise figure at 17 GHz](band17/nf_band.png)

Sdd21 at every AGC setting:

![AGC steps at 17 GHz](band17/agc_steps.png)

K and |Δ| from 1 to 60 GHz:

![Stability at 17 GHz](band17/stability.png)

`make backoff BAND=17` sweeps Trans1 from 1100 to 2600 µm at every corner. With a lossless Trans1 the least NF at tt lies at 2000 µm, the NFmin-matched length. The chosen 1750 µm gives 3.09 dB against 3.20 dB there with Trans1 at Q = 7, and a worst S11 over the corners of -10.8 dB (fast_cold) where 2000 µm would give -6.7 dB (slow_hot).

![Back-off sweep at 17 GHz](backoff17.png)

## What is not modelled

- Inductor and line Q is fixed at 7 at every corner and at every frequency, with its series loss set at the band centre (24 or 17 GHz).
- The npn13G2 noise sources are uncorrelated (base and collector shot noise).
- Extraction gives capacitance only, and no resistance or inductance of the drawn wiring. The stage-1 emitter leads (3.9 pH) and the stage-2 collector port strips (6.5 pH) are modelled at the top level by estimate, and the 0.8 pH Q3 emitter lead comes off the lumped Le2.
- signoff's extraction merges parallel devices, so each half's five drawn Q1 instances are one device in the extracted netlist and draw one mismatch between them. The rejection under mismatch of the extracted core is therefore the figure of one device per half; the schematic, with the five draws, gives more (`make mismatch`).
- The Friis model holds the stage-1 output impedance at its 24 GHz value for every harmonic of the tone.
