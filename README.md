# Aqunel

Aqunel is a fully differential two-stage 24 GHz low-noise amplifier on IHP SG13G2, delivered as IP for the receive front end of a short-range radio. Each stage is a pair of npn13G2 cascodes with 25 pH of emitter inductance. Each stage-1 input transistor is a row of five two-emitter instances. The kit draws the area mismatch of each instance apart, so the split matches the halves better in its model, and less of a common-mode input is turned into a differential output. The input match is deliberately backed off from the device's NFmin match: Trans1, a 75 Ω line between the pad capacitor C1 and the first stage, is kept shorter than the length that would present the optimum source impedance, because every extra length of a Q = 7 line costs more noise than the device gains. Stage 2 carries 70 Ω of emitter degeneration, which sets the gain near 21 dB and keeps a -25 dBm input within 1 dB of small-signal gain at typical. Each pair of load inductors is joined at a centre tap, fed from vdd through 200 pH and taken to vss through a cmim, which resonates in series with the loads at 24 GHz. The common mode then finds a short at the collectors, while the difference sees a virtual ground at the tap, so the LNA rejects the common mode by more than 40 dB. About 3.9 kΩ of rppd across the stage-2 input pins trims the gain. A three-segment sg13_hv PMOS shunt across the second-stage collectors sets the gain in steps. Two antiparallel diodes across the first-stage collectors keep its cascodes within their Vce limit up to a 0 dBm input. An HBT mirror with an MOS base-current buffer biases stage 1 from a 250 µA reference, and a second leg, a copy of that reference with the stage-2 emitter replica, biases stage 2.

All inductors and lines are lumped models with Q = 7 at 24 GHz (spice/passives.spice) and stay outside the transistor cells. The core (stage1, stage2 and agc) and the bias cell are drawn in Magic and extracted, and every row of the specification is judged on the extracted cells.

## Block diagram

One half is drawn. The other half is its mirror image, and the AGC sits across the two.

```
             Trans1            stage1             Trans2            stage2
rfin_p --+---[line]--||--+-- Q1/Q2 --+-----------[line]--||--+-- Q3/Q4 --+--||-- rfout_p
         C1   75 ohm     base          col1                   base        col2
         |                |             |                      |           |
        vss              Le1       Lload1 to tap1        RE (70 ohm)  Lload2 to tap2,
                          |                                    |         AGC to col2 of
                         vss                                  Le2        the other half

tap1, tap2: centre taps shared by both halves, 200 pH to vdd and a cmim to vss
                                                               |
                                                              vss

iref --> bias --> vbias (rppd feeds to the Q1 bases), vbias2 (rppd feeds to the Q3 bases),
                  vcas (Q2 and Q4 bases)
step1_n, step2_n, step3_n --> AGC segment gates, each through 10.4 kΩ of rppd
```

| Cell | Source | Contents |
|---|---|---|
| aqunel | spice/aqunel.spice | C1, Trans1, Le, Lload and Trans2 of each half, the load centre taps, the drawn leads to the emitter and collector ports, the gain trim across the stage-2 pins, and the four leaves |
| stage1 | cells/stage1.sch, layout/stage1.tcl | Q1 (five instances of two emitters) and Q2 (ten emitters), 2.5 mA per half, input DC blocks, 5 kΩ base feeds, damped cascode-base and vdd decoupling, antiparallel clamp diodes across the collectors |
| stage2 | cells/stage2.sch, layout/stage2.tcl | Q3/Q4 (seven emitters, 2.1 mA per half), 70 Ω emitter degeneration, interstage DC blocks, 7.1 kΩ feeds, output series capacitors |
| agc | cells/agc.sch, layout/agc.tcl | Three hv PMOS segments (30, 40 and 90 µm), each split into two mirrored halves |
| bias | cells/bias.sch, layout/bias.tcl | One-emitter reference with a 49.9 kΩ feed, degenerated NMOS/PMOS buffer, the stage-2 leg with its own buffer, vcas generator |

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | 24 GHz differential input, 100 Ω differential, DC blocked inside |
| rfout_p, rfout_n | output | Differential output into 100 Ω, DC blocked inside |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | |
| iref | input | 250 µA sourced into the pin, which sits 0.69 V or more below vdd at every corner |
| step1_n, step2_n, step3_n | input | AGC steps in thermometer order, active low (0 V switches a segment in) |

## Results

Every figure below comes from `signoff run signoff/aqunel.toml` (run by `make check`) on the commit that carries this README, with all four cells extracted from their layouts (capacitance only). NF comes from ngspice .noise, whose npn13G2 model has uncorrelated base and collector shot noise.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| NF at 24 GHz (dB) | ≤ 5.0 | 3.27 | 4.36 | 2.94 | 2.29 |
| Sdd21 at 24 GHz, maximum gain (dB) | ≥ 13 | 20.8 | 17.0 | 20.6 | 24.0 |
| Worst Sdd11, 23.5 to 24.5 GHz, every AGC setting (dB) | ≤ -8 | -13.4 | -12.6 | -12.5 | -11.2 |
| Sdd12 at 24 GHz (dB) | ≤ -30 | -72.6 | -69.9 | -71.5 | -75.5 |
| Least K, 1 to 60 GHz, dd and cc | > 1 | 62.8 | 103.5 | 71.3 | 36.8 |
| Greatest \|Δ\|, 1 to 60 GHz, dd and cc | < 1 | 0.977 | 0.971 | 0.977 | 0.979 |
| AGC range at 24 GHz (dB) | ≥ 10 | 13.8 | 11.3 | 12.5 | 16.7 |
| Common-mode rejection, Sdd21 less Scc21 at 24 GHz (dB) | ≥ 20 | 47.5 | 41.2 | 41.6 | 42.6 |
| Rejection under mismatch, Sdd21 less Sdc21, worst of ten samples (dB) | ≥ 20 at tt | 22.0 | | | |
| Tone gain, -40 dBm at 24 GHz (dB) | ≥ 13 | 20.8 | 16.9 | 20.6 | 24.0 |
| Gain drop of a -30 dBm tone (dB) | ≤ 1 | 0.21 | 0.11 | 0.20 | 0.32 |
| Gain drop of a -25 dBm tone (dB) | ≤ 1 at tt | 0.90 | 0.44 | 0.99 | 1.53 |
| Power (mW) | ≤ 20 at tt | 18.4 | | | |
| Overshoot of the vdd current after a 10% iref step (%) | ≤ 10 | 0.0 | 0.0 | 0.0 | 4.4 |
| Bias loop phase margin, lower bound, both lines (deg) | ≥ 45 | 60 | 60 | 60 | 51.2 |
| iref headroom (V) | ≥ 0.3 | 0.96 | 0.69 | 0.77 | 1.12 |
| Stage-1 current, both halves (mA) | 4.5 to 5.5 | 5.02 | 4.98 | 4.96 | 5.08 |
| Stage-2 current, both halves (mA) | 3.78 to 4.62 | 4.11 | 4.09 | 4.04 | 4.14 |
| Friis model against the transistors, Sdd21 at 24 GHz (dB) | ≤ 0.5 | 0.02 | 0.02 | 0.00 | 0.09 |
| IIP3, Friis model (dBm) | ≥ -10 (stretch) | -16.3 | -13.1 | -17.0 | -18.5 |
| Worst Sdd22 in band, maximum gain (dB) | ≤ -10 (pending) | -9.4 | -8.6 | -8.4 | -8.3 |

The -25 dBm row is a project row at typical only. The other corners are printed from the same runs and hold no limit. The stretch row for NF at typical (4.0 dB) is met at 3.27 dB. The IIP3 stretch row is missed at every corner after three more recorded attempts and stays listed in signoff/pending. The worst Sdd22 at maximum gain misses the project's -10 dB row at every corner and is listed in signoff/pending, with the three attempts in the design notes. Every bench finds its operating point at every corner with one simulator option, a 100 GΩ shunt from every node to ground, which the design notes explain (the operating point).

The nominal rejection holds only for a symmetric circuit. Each stage-1 input transistor is drawn as five instances, because the kit draws each instance's area mismatch separately and the Q1 pair was found to set the rejection under mismatch. signoff's extraction merges those instances back into one device per half, so the extracted netlist draws one mismatch for all five and cannot show the split. The project row cmrr_mismatch holds Sdd21 less Sdc21 to 20 dB in each of CI's ten fixed-seed samples at tt (22.0 dB at worst, extracted). Over 100 samples at tt, `make mismatch` gives 18.2 dB at worst, 23.8 dB at the tenth percentile and 31.1 dB median on the extracted core, with 2 samples under 20 dB, and 23.5, 28.7 and 35.9 dB with none under 20 dB on the schematic, where each instance keeps its own draw. The extracted figure stays listed in signoff/pending as a tool item. Over the first 30 seeds at slow_hot (extracted), Sdd21 spans 16.2 to 17.5 dB and NF 4.28 to 4.49 dB, and every sample finds its operating point. What is still open is listed in signoff/pending, which CI prints.

The Friis model (aqunel/model.py) cascades the two stages at each corner from block sweeps that the model bench makes on the extracted core. It cuts the LNA at the stage-2 input pins, with Trans2 on the stage-1 side. Each stage's voltage gain and cubic coefficient come from five tone steps between -50 and -25 dBm, fitted on the same voltages, and each stage's noise from .noise. Stage 1 is swept with stage 2 attached, and stage 2 from the stage-1 output impedance into the AGC and 100 Ω. The cascade gives Sdd21 = 2 A1 A2, F = F1 + (F2 - 1) / G1 and the input intercept. Its NF matches the .noise of the whole LNA within 0.01 dB at every corner. `make model` writes the per-stage figures and the comparison to build/model/summary.md.

The strong-input run (`make strong`, a 24 GHz tone stepped from -30 to 0 dBm in 2 dB steps of 16 ns at fast_cold and slow_cold, each step read over its last 4 ns, all four cells extracted, maximum gain) sets the absolute maximum input. No device reaches the kit's limit up to 0 dBm at either corner, and the least margin to any limit over the last 4 ns of each step is 0.12 V. A tone that arrives at 0 dBm from no signal takes the stage-1 cascode past its 1.6 V Vce limit at slow_cold for a few nanoseconds. The datasheet's absolute maximum ratings give the figures of that case and of weaker tones from rest, from development runs. Before the collector clamp, the stage-1 cascode Q2 reached its limit at -17.2 dBm (fast_cold).

`make corners` is `signoff run corners/crossings.toml`. That configuration holds every row of signoff/aqunel.toml at the four sign-off corners and at four crossings of the ranges (ff at 85 °C and 1.71 V, ss at -40 °C and 1.89 V, and the transistors against the passives), and adds rows of its own. The run at the commit that carries this README took about 15 minutes with four cores on the extracted core, all four cells from their layouts. Every row holds at the crossings except Sdd22 at maximum gain, which misses there as at the sign-off corners (-8.1 dB at worst). NF is at most 3.51 dB and S11 at most -11.2 dB at the crossings, and the common-mode rejection at least 41.2 dB anywhere. With 1 nH in series with vdd at fast_cold, K stays at 13.1 or more and |Δ| at 0.979 or less. In the power-up rows, with vdd ramped to 1.89 V in 1 µs at fast_cold and slow_cold, no HBT passes 1.58 V of Vce whether the reference comes 1 µs late or never (the reference transistor as the reference arrives, slow_cold), and the supply settles at 10.3 mA once it comes. That run judged the power-up rows at the cold corners only. At tt and slow_hot, also at 1.89 V and now part of the configuration, a 10 ns reference edge first took the reference transistor to 1.64 V and 1.83 V of Vce. A PMOS clamp from iref to vss, gated by vbias and off in operation, now holds every HBT at 1.56 V or less at all four corners (`signoff sim corners/crossings.toml power_up`, extracted), with vdd ramped in 1 µs and the 1 MΩ from vdd to iref that every bench puts across the reference. Without that 1 MΩ, or with vdd and the reference ramped up together in 10 ns, the reference transistor passes 1.6 V as the reference current arrives, and with no reference and no leak the stage-1 input transistors settle above 1.6 V at 85 °C and 1.89 V. The datasheet's supply rating gives the figures of these development runs. Drain-to-bulk on the sg13_hv devices of the bias cell reaches 1.88 V against the 1.6 V that the sg13_hv card gives its junctions, which stays listed as open.

The back-off sweep (`make backoff` at the commit that carries this README, extracted core, every length at all four corners) is plotted below. With C1 at 9 µm, the lossless Trans1 gives its least NF at 1200 µm, and the chosen 1100 µm gives 3.27 dB against 3.32 dB there, with a worst S11 of -11.2 dB over the corners where 1200 µm would give -8.5 dB.

![Back-off sweep](doc/backoff.png)

## The 17 GHz variant

spice/aqunel17.spice builds a 17 GHz Aqunel from the same four drawn cells. Only the top-level passives change. Every inductor and line has Q = 7 at 17 GHz, the emitter inductors scale as 1/f so that their DC resistance and the bias replicas stay as they are, and the loads and centre-tap feeds roughly double. At 17 GHz Lload1 has more parallel resistance, so a 650 Ω trim across the stage-2 pins (3.9 kΩ at 24 GHz) holds the gain near 21.5 dB and a -25 dBm tone within 1 dB. The design notes give the tuning runs.

signoff/aqunel17.toml holds it to the specification's rows at 17 GHz, as project rows with the same names and limits, at the same four corners and on the same extracted cells (S11 over 16.5 to 17.5 GHz). Its planted fault leaves Lload1 at the 24 GHz value, and the s21 row catches it. Every figure below comes from `signoff run signoff/aqunel17.toml` (run by `make check`) on the commit that carries this README, which ends SIGNOFF PASS.

| Row at 17 GHz | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| NF (dB) | ≤ 5.0 | 3.09 | 4.02 | 2.74 | 2.20 |
| Sdd21, maximum gain (dB) | ≥ 13 | 21.5 | 18.6 | 21.8 | 24.2 |
| Worst Sdd11, 16.5 to 17.5 GHz, every AGC setting (dB) | ≤ -8 | -13.0 | -12.5 | -12.9 | -10.8 |
| Sdd12 (dB) | ≤ -30 | -79.5 | -76.6 | -78.2 | -82.4 |
| Least K, 1 to 60 GHz, dd and cc | > 1 | 44.2 | 72.7 | 50.3 | 26.0 |
| Greatest \|Δ\|, 1 to 60 GHz, dd and cc | < 1 | 0.976 | 0.970 | 0.977 | 0.979 |
| AGC range (dB) | ≥ 10 | 16.6 | 13.8 | 15.2 | 19.7 |
| Common-mode rejection, Sdd21 less Scc21 (dB) | ≥ 20 | 42.4 | 37.7 | 37.9 | 39.0 |
| Tone gain, -40 dBm (dB) | ≥ 13 | 21.5 | 18.6 | 21.8 | 24.2 |
| Gain drop of a -30 dBm tone (dB) | ≤ 1 | 0.15 | 0.10 | 0.16 | 0.21 |
| Gain drop of a -25 dBm tone (dB) | ≤ 1 at tt | 0.64 | 0.41 | 0.79 | 1.03 |
| Power (mW) | ≤ 20 at tt | 18.4 | | | |
| Overshoot of the vdd current after a 10% iref step (%) | ≤ 10 | 0.0 | 0.0 | 0.0 | 4.5 |
| Stage-1 current, both halves (mA) | 4.5 to 5.5 | 5.02 | 4.98 | 4.96 | 5.08 |
| Stage-2 current, both halves (mA) | 3.78 to 4.62 | 4.11 | 4.08 | 4.04 | 4.14 |
| Friis model against the transistors, Sdd21 (dB) | ≤ 0.5 | 0.01 | 0.02 | 0.01 | 0.04 |
| Worst Sdd22, 16.5 to 17.5 GHz, maximum gain (dB) | (no row) | -11.1 | -8.8 | -9.1 | -8.3 |

As at 24 GHz, the -25 dBm row holds at typical only and the other corners are printed without a limit. `make typ BAND=17` writes build/typ/aqunel17_tt.s4p, and the datasheet has a 17 GHz section.

## Layout

Each drawn cell is one Magic Tcl script in layout/. The RF cells have their two halves mirrored about the vertical axis. The npn13G2 devices come from IHP's KLayout PCell (layout/npn.py), and cap_cmim and rppd from Magic's generators. `make layout` draws the cells, extracts them with `signoff extract` and writes the pictures below, which are committed. Each cell also has its own configuration (signoff/stage1.toml, signoff/stage2.toml, signoff/agc.toml, signoff/bias.toml) that runs the kit's DRC deck, LVS and one row on the block alone. That deck marks no M1.e or Mn.e space between two lines that are both wider than the rule's width, so `make linespace`, which `make check` runs, holds the four cells to the wide-line space rules M1.e, M1.f and M2.e to M5.f as the kit's rules word them (aqunel/linespace.py).

| Cell | Size (µm) | Block row, extracted, worst corner |
|---|---|---|
| stage1 | 233.6 × 65.7 | gain to the collectors 0.85 dB at slow_hot (≥ 0.76) |
| stage2 | 147.0 × 79.1 | gain into 100 Ω with the AGC off, -0.16 dB at slow_hot (≥ -0.25) |
| agc | 33.0 × 33.5 | full-on attenuation across 300 Ω, 9.2 dB at slow_hot (≥ 8) |
| bias | 102.0 × 134.0 | stage-1 current in a DC replica of stage 1, 5.01 mA at slow_hot and 5.09 mA at fast_cold (4.9 to 5.2) |

RF inputs and outputs sit on TopMetal2 at the outer edges. The stage-2 collector ports are on the axis side of its bottom edge, 31 µm apart, and the agc abuts them there with no lead between the cells. Their 14.5 µm TopMetal2 strip from the collectors (about 6.5 pH) is modelled at the top level. emit_p and emit_n of stage 1 sit on its bottom edge at the end of 20 µm of TopMetal2 as wide as the row of Q1 instances (about 3.9 pH), which the top level models and takes off Le1. Those of stage 2 are at the far ends of its degeneration resistors, whose 0.8 pH lead comes off the lumped Le2. Every npn13G2 substrate ring is contacted and tied to vss, the stage-1 input blocks sit inside contacted vss rings, and the agc's collector crossing swaps between Metal3 and Metal4 halfway.

![stage1](doc/stage1_layout.png)

![stage2](doc/stage2_layout.png)

![agc](doc/agc_layout.png)

The five 30 µm capacitors of the bias cell fill its lower half. Cbias, Ccas and Cbias2 stand along the bottom edge on a shared vss plate, and Cmiller and Cmiller2 sit above them in tapped rings, with the two 240 kΩ zero resistors snaked between them. Qref, Qcas, Qref2 and Qcopy are placed side by side in the same orientation over their four equal 49.9 kΩ feeds, and the 40 µm emitter resistors Rrefe and Rcopye stand on either side of the row. The buffers, the cascodes Mcx and Mcx2 and the PMOS mirrors are in rows above, each mirror pair on one n-well, and Mcas with Rcas is on the right. vbias, vcas and vbias2 leave on TopMetal2 at the bottom edge, each over its own decoupling capacitor, beside the vss strap. vdd is a strap along the top edge and iref a TopMetal1 tab on the left edge.

![bias](doc/bias_layout.png)

The floor plan below places the four cells as spice/aqunel.spice joins them, with straight wires between their ports and a red mark where each lumped passive lands. It is a picture drawn by layout/floorplan.py for reading, not a checked layout.

![Core floor plan](doc/core_floorplan.png)

## Running it

The project needs ngspice, xschem, Magic, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`, which is installed on the project's machines and judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine:

```
make typ
make check
```

Both targets first install the Python package with its test and plot extras (`python3 -m pip install -e '.[test,plot]'`), and install it again whenever pyproject.toml changes. `make typ` netlists and draws the cells, then runs lna_sp and lna_noise at typical through `signoff sim signoff/aqunel.toml` on the extracted cells. It prints the mixed-mode S-parameters, K, |Δ| and NF at 24 GHz, and the worst Sdd22 over 23.5 to 24.5 GHz both at maximum gain and over every AGC setting. It writes build/typ/aqunel_tt.s4p, whose header names ports 1 to 4 as in_p, in_n, out_p and out_n (single-ended, 50 Ω, maximum gain). `make check` is the test command: the Python tests, then the four layouts and `signoff run` on every configuration in signoff/. `make layout` draws and extracts the four cells and redraws their pictures in doc/, with the floor plan of the core. `make mismatch` runs lna_mismatch over 100 fixed-seed samples at tt, extracted and on the schematic, and lna_mismatch and lna_noise over the first 30 of the same seeds at slow_hot (corners/mismatch.toml), and writes the table to build/mismatch/table.md. `make corners` is `signoff run corners/crossings.toml`, and writes its table to build/corners/spec/table.md. It is not part of CI. `make backoff` runs the backoff bench of corners/sweeps.toml on the extracted core, every Trans1 length from 600 to 2000 µm at all four corners with Q = 7 and once more at typical with a lossless Trans1. It then writes build/backoff/backoff.csv and redraws doc/backoff.png. `make model` runs the model bench and a two-tone bench (tones at 23.9 and 24.1 GHz, corners/model.toml) at every corner and writes build/model/summary.md and build/model/im3.png. `make strong` runs the strong-input bench of corners/strong.toml at fast_cold and slow_cold, which takes about 15 minutes. `make datasheet` runs both, then lna_sp and a 20 to 28 GHz noise bench at every corner, and redraws the plots of doc/datasheet.md. None of these is part of CI. `make typ BAND=17`, `make backoff BAND=17` and `make datasheet BAND=17` do the same for the 17 GHz top level, with signoff/aqunel17.toml, and write build/typ/aqunel17_tt.s4p, doc/backoff17.png and the plots of doc/band17/. `make typ` goes on when a row is missed, since pending rows are missed too, and fails only when a simulation does not run through. Every make target sets PDK=ihp-sg13g2 itself.

scikit-rf, numpy, pytest and matplotlib are taken from PyPI under their own names.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaves, netlisted into build/netlist/ by `make netlist` |
| layout/ | Magic Tcl scripts of the drawn cells, the npn13G2 PCell and EXTBlock steps, the picture script |
| corners/ | Configurations outside CI: the crossing corners and power-up, the back-off sweep, the two-tone, strong-input and datasheet benches |
| spice/ | Top level and lumped passives |
| benches/ | Plain ngspice decks, run by signoff and by the make targets |
| aqunel/ | Python package: S-parameters, NF, tone and step figures, the Friis model and its bench, the back-off sweep, the datasheet plots |
| tests/ | pytest tests, their decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review table, design notes and plots |
