# Aqunel

Aqunel is a fully differential two-stage 24 GHz low-noise amplifier on IHP SG13G2, delivered as IP for the receive front end of a short-range radio. Each stage is a pair of npn13G2 cascodes with 25 pH of emitter degeneration. The input match is deliberately backed off from the device's NFmin match: Trans1, the 50 Ω line between the pad capacitor C1 and the first stage, is kept shorter than the length that would present the optimum source impedance, because every extra length of a Q = 7 line costs more noise than the device gains. A three-segment sg13_hv PMOS shunt across the second-stage collectors sets the gain in steps, and an HBT mirror with an MOS base-current buffer biases every RF transistor from a 250 µA reference.

All inductors and lines are lumped models with Q = 7 at 24 GHz (spice/passives.spice) and stay outside the transistor cells.

## Block diagram

One half is drawn. The other half is its mirror image, and the AGC sits across the two.

```
             Trans1            stage1             Trans2            stage2
rfin_p --+---[line]--||--+-- Q1/Q2 --+-----------[line]--||--+-- Q3/Q4 --+--||-- rfout_p
         C1            base          col1                   base        col2
         |              |             |                      |           |
        vss            Le1         Lload1 to vdd            Le2       Lload2 to vdd,
                        |                                    |         AGC to col2 of
                       vss                                  vss        the other half

iref --> bias --> vbias (rppd feeds to the Q1 and Q3 bases), vcas (Q2 and Q4 bases)
step1_n, step2_n, step3_n --> AGC segment gates, each through 10.4 kΩ of rppd
```

| Cell | Source | Contents |
|---|---|---|
| aqunel | spice/aqunel.spice | C1, Trans1, Le, Lload and Trans2 of each half, and the four leaves |
| stage1 | cells/stage1.sch | Q1/Q2 (ten emitters, 2.5 mA per half), input DC blocks, 5 kΩ base feeds, damped cascode-base and vdd decoupling |
| stage2 | cells/stage2.sch | Q3/Q4 (seven emitters, 1.75 mA per half), interstage DC blocks, 7.1 kΩ feeds, output series capacitors |
| agc | cells/agc.sch | Three hv PMOS segments (30, 40 and 90 µm), each split into two mirrored halves |
| bias | cells/bias.sch | One-emitter reference with a 49.9 kΩ feed, degenerated NMOS/PMOS buffer, vcas generator |

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | 24 GHz differential input, 100 Ω differential, DC blocked inside |
| rfout_p, rfout_n | output | Differential output into 100 Ω, DC blocked inside |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | |
| iref | input | 250 µA sourced into the pin, which sits 0.55 V or more below vdd on the schematic at every corner |
| step1_n, step2_n, step3_n | input | AGC steps in thermometer order, active low (0 V switches a segment in) |

## Results

Every figure below comes from `signoff run signoff/aqunel.toml` on the xschem schematics, with their estimated wire loads, at the commit that carries this README. No cell is drawn yet, so none of these figures is from an extracted layout. NF comes from ngspice .noise, whose npn13G2 model has uncorrelated base and collector shot noise.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| NF at 24 GHz (dB) | ≤ 5.0 | 3.45 | 4.45 | 3.08 | 2.48 |
| Sdd21 at 24 GHz, maximum gain (dB) | ≥ 13 | 30.1 | 24.6 | 30.2 | 35.4 |
| Worst Sdd11, 23.5 to 24.5 GHz, every AGC setting (dB) | ≤ -8 | -12.1 | -11.2 | -11.7 | -10.8 |
| Sdd12 at 24 GHz (dB) | ≤ -30 | -85.2 | -83.6 | -84.5 | -87.3 |
| Least K, 1 to 60 GHz, dd and cc | > 1 | 47.7 | 90.0 | 43.3 | 21.8 |
| Greatest \|Δ\|, 1 to 60 GHz, dd and cc | < 1 | 0.974 | 0.967 | 0.975 | 0.976 |
| AGC range at 24 GHz (dB) | ≥ 10 | 13.9 | 11.2 | 12.5 | 17.2 |
| Tone gain, -40 dBm at 24 GHz (dB) | ≥ 13 | 29.9 | 24.5 | 29.9 | 35.1 |
| Power (mW) | ≤ 20 at tt | 16.4 | | | |
| Overshoot of the vdd current after a 10% iref step (%) | ≤ 10 | 0.0 | 0.0 | 0.0 | 0.0 |
| Bias loop phase margin, lower bound (deg) | ≥ 45 | 60 | 60 | 60 | 59.2 |
| iref headroom (V) | ≥ 0.3 | 0.91 | 0.55 | 0.72 | 1.11 |

The stretch row for NF at typical (4.0 dB) is met at 3.45 dB. The untrimmed differential gain imbalance is 0.68 dB (sigma of ten fixed-seed mismatch samples at tt). The Friis model, its agreement row and the IIP3 stretch row are not built yet. What is still open is listed in signoff/pending, which CI prints.

The back-off sweep (`make backoff`, schematic, every length at all four corners) is plotted below. With C1 at 126 fF, the lossless Trans1 gives its least NF at 1700 µm, and the chosen 1600 µm gives 3.45 dB against 3.50 dB there, with a worst S11 of -10.8 dB over the corners.

![Back-off sweep](doc/backoff.png)

## Running it

The project needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`, which is installed on the project's machines and judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine:

```
python3 -m pip install -e '.[test,plot]'
make typ
make check
```

`make typ` runs the whole LNA at typical and prints the mixed-mode S-parameters, K, |Δ| and NF at 24 GHz. It writes build/typ/aqunel_tt.s4p. `make check` is the test command: the Python tests, then `signoff run` on every configuration in signoff/. `make backoff` redraws doc/backoff.png and writes build/backoff/backoff.csv; its plot needs matplotlib, the `plot` extra. Every make target sets PDK=ihp-sg13g2 itself.

scikit-rf, numpy, pytest and matplotlib are taken from PyPI under their own names.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaves, netlisted into build/netlist/ by `make netlist` |
| spice/ | Top level and lumped passives |
| benches/ | Plain ngspice decks, run by signoff and by the make targets |
| aqunel/ | Python package: S-parameters, NF, tone and step figures, the back-off sweep |
| tests/ | pytest tests, their decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table, design notes and plots |
