# Okemira

Okemira is a 2.45 GHz double-balanced active downconversion mixer on IHP SG13G2 for a low-power radio SoC. A common-source transconductor drives an NMOS switching quad through a DC-decoupling transformer, tuned at 2.45 GHz, so the quad runs at half the transconductor's current and its switches commutate at low overdrive. The conversion gain (at least 8 dB by the specification) then holds with a small sinusoidal LO of 150 to 300 mV peak. The secondary's centre tap is split, each half with its own 0.6 mA tail sink, so the two switch pairs never share one tail at the IF. The tail sinks are servoed to the mean tail voltage, so the LO does not lift their current. The transconductor's gate bias comes from a constant-gm loop of its own device, which holds its gm within 3 % over the corners. The LO buffer's bias holds its drain voltage, so it stays saturated at the LO trough. A resistively loaded IF amplifier with common-mode feedback drives the 2 MHz IF output, and a constant-gm reference with a start-up circuit biases every block. Every block but the transformer, a lumped model, is drawn in KLayout and simulated from its extracted netlist, in both versions. A Python model (model/) gives the gain against LO amplitude, the noise figure and the linearity from block simulations at the same corner, and the sign-off holds its gain to the transistors'. A quadrature version, okemira_iq, puts two of the mixer's chains on shared RF pins under one bias, for an image-reject receiver with I and Q outputs.

```
 rfp,rfn ──> [gm] ──dp,dn──> [xfmr  Q=10] ──sp,sn──> [quad] ──op,on──> [ifamp] ──> ifp,ifn
                              pct=vdd  sctp,sctn       ^                 |  ^
 lop,lon ──> [lobuf] ─────────────── gp,gn ────────────┘          cmc <-[cmfb]
 [bias: constant-gm reference, start-up, mirrors] ──> vbgm vblo vbqg vbif cmref itailp itailn
```

## Results

Unless the text names another run, every figure below comes from the CI run of commit f52465a (`bash .ci/run` on a clean clone, `signoff run` on each configuration), at the corners of the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs). The view is the drawn core: every block but the transformer, a lumped model by the specification, is simulated from its extracted netlist (capacitance only, by `make extract`), with estimated wire loads between blocks. signoff prints these rows as "met on the schematic" because of the transformer. The model rows come from the Python model, which takes its parameters from block simulations at the same corner. The margin is the worst figure less the limit, in the limit's unit. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure at each corner and at the crossings of the ranges, with its plots.

| Row | Limit | View | Worst figure | Margin |
|---|---|---|---|---|
| conversion gain, typical | at least 8 dB | drawn core | 13.04 dB at tt | 5.04 dB |
| conversion gain, every corner | at least 8 dB | drawn core | 12.16 dB at slow (12.78 at fast) | 4.16 dB |
| gain drop, 300 to 150 mV LO | at most 1.5 dB | drawn core | 0.85 dB at fast | 0.65 dB |
| supply rejection at 1 MHz, nominal | at least 40 dB | drawn core | 72.9 dB at slow | 32.9 dB |
| supply rejection at 1 MHz, 16 mismatch seeds per corner | at least 40 dB | drawn core | 46.42 dB at slow | 6.42 dB |
| input 1 dB compression | at least -18 dBm | drawn core | -12.56 dBm at fast | 5.44 dB |
| DSB noise figure at 1 MHz | at most 15 dB | model estimate | 11.42 dB at fast | 3.58 dB |
| power, typical | at most 12 mW | drawn core | 10.80 mW | 1.20 mW |
| model against transistors | within 1 dB | model | 0.24 dB at slow | 0.76 dB |
| IIP3 (stretch) | at least -8 dBm | model | -2.05 dBm at slow | 5.95 dB |
| CMFB phase margin, -40 and 85 C | at least 45 degrees | drawn core | 58.5 degrees at fast, -40 C | 13.5 degrees |
| bias start-up, -40 and 85 C | 0.98 to 1.02 | drawn core | 1.000 | 0.02 |

With every block drawn the gain moved by -0.03, +0.04 and -0.04 dB at tt, slow and fast against the extracted core of the sign-off run of commit 3dece62, after the primary MIM was retuned for the transconductor's drain wiring (doc/design_notes.rst). The nominal supply rejection now reads the small asymmetries of the drawn cells instead of the solver's floor. The CMFB margin at fast and -40 C fell from 61.9 to 58.5 degrees with the wiring of the drawn CMFB and IF amplifier.

The specification bounds power at the typical corner only. At fast the mixer draws 12.2 mA (16.05 mW at 1.32 V) with the LO and RF applied, and at slow 6.5 mA (7.00 mW).

The noise figure is an estimate, because ngspice has no periodic noise analysis: the model adds the .noise of each block with the quad frozen at one LO phase. The model's IIP3 comes from the third-order terms of the transconductor, the quad and the IF amplifier, measured at the same corner. Its 1 dB compression point agrees with the transistors' within 0.3 dB (see the datasheet).

The project adds rows of its own, all met in the same run: the transconductor's gm within 10 % of 12 mS (12.00 to 12.35 mS), the LO buffer's saturation margin at the LO trough with a 300 mV LO (worst 0.032 V at fast, 1.08 V, 85 C), the transient transformer transfer (at least 0.6, 0.617 at slow) and the .ac transfer with its single peak within 2.3 to 2.6 GHz, the gate over pin ratio (worst 0.972), the switch noise with the LO frozen (worst 2.18 nV per root Hz against 3.4), the IF pair's headroom (worst 0.225 V), and the loop gain, sign and phase margin of the common-mode loop, the quad tail servo and the threshold current loop, and the start-up of the reference, the gm loop and the threshold loop. Six planted faults are caught, each drawn in the layout as well where it touches a drawn cell: the quad LO swap, a stuck and an open start-up leg, an open gm-loop start-up leg, a swapped CMFB sense and a swapped gate bias resistor of the transconductor, which the model's noise estimate catches.

Each drawn cell passes its own configuration of kind analog, with zero DRC errors, an LVS match and one row on the cell alone met at every corner (CI run of commit f52465a): the quad's switching factor (0.543 at fast against at least 0.5), the LO buffer's gain into the quad gates (2.54 at slow against 2.5), the transconductor's gate over pin ratio (0.971 at fast against 0.95), the IF amplifier's gain (1.82 at fast against 1.75), the common-mode loop's phase margin with the drawn IF amplifier (69.2 degrees at slow against 45) and the start-up of both bias cells (1.000 against 0.98 to 1.02). The quad's planted layout fault is caught by LVS. The datasheet's Layout section gives sizes, matching and every corner.

| Quad (28.6 by 31.5 um) | LO buffer (111.2 by 132.7 um) | Transconductor (99.2 by 84.4 um) |
|---|---|---|
| ![quad layout](doc/plots/layout_okemira_quad.png) | ![LO buffer layout](doc/plots/layout_okemira_lobuf.png) | ![transconductor layout](doc/plots/layout_okemira_gm.png) |
| **IF amplifier (112.9 by 151.1 um)** | **CMFB (55.2 by 147.5 um)** | **Bias (339.2 by 104.1 um)** |
| ![IF amplifier layout](doc/plots/layout_okemira_ifamp.png) | ![CMFB layout](doc/plots/layout_okemira_cmfb.png) | ![bias layout](doc/plots/layout_okemira_bias.png) |

![gain against LO amplitude](doc/plots/gain_vs_lo.png)

The plot is made by doc/plots/plot_datasheet.py (`make plots`) from `make model-sweep` on commit 3dece62: the model's gain against LO amplitude at the three corners, with the transistors' gain at five LO amplitudes.

The CI run of commit f52465a (`bash .ci/run` on a clean clone with an empty HOME) ends SIGNOFF PASS on all nine configurations, with every planted fault caught. It took 10,976 s of CPU and 27.8 minutes, within the 30 minutes that CI aims at, but the same netlists and benches took 26.9 to 30.3 minutes in three CI runs, as the machine's speed varied by 13 %, and the last run, of commit 9589598, was 0.3 minutes over. Run alone, the mixer's configuration took 7,890 s of CPU and the quadrature version's 2,967 s, against their 8,000 and 4,000 s, so the mixer's share has 1.4 % to spare (doc/cpu_time.rst). signoff/pending keeps the CI time with its runs. The gain benches read half an IF period, the IF tone fitted with its odd harmonics, which moved every gain, drop and compression figure by at most 0.022 dB against the whole-period benches of the CI run of commit 8a9e2b1.

What is not met or not built yet is listed in signoff/pending, which CI prints. The figures at the crossings of the ranges are in doc/crossings.rst, and the CPU time of the sign-off in doc/cpu_time.rst.

## Quadrature version

The quadrature version, okemira_iq, gives I and Q outputs for an image-reject receiver. It is two of the mixer's signal chains, each with its own transconductor, transformer, quad, LO buffer, IF amplifier and CMFB, whose transconductor inputs share the RF pins. One bias serves both chains: one vbgm feeds both transconductors, so their gm replicas cannot differ, and four tail sinks sit under one tail servo that senses the mean of all four tails. The chains keep the mixer's cells and sizes, so each output has the mixer's gain, gain drop and compression. The top level is ip/okemira_iq_top.spice and its bias ip/okemira_iq_bias.spice. The wire loads come from a floorplan of the quadrature version, described in the document Quadrature floorplan, with the chains mirrored about the RF input and the four LO pins together at the top edge, so each chain has its own loads.

```
 rfp,rfn ─┬─> [gm I] ──> [xfmr I] ──> [quad I] ──> [ifamp I] ──> ifip,ifin
          │                              ^ gip,gin     [cmfb I]
          │     loip,loin ──> [lobuf I] ─┘
          └─> [gm Q] ──> [xfmr Q] ──> [quad Q] ──> [ifamp Q] ──> ifqp,ifqn
                                         ^ gqp,gqn     [cmfb Q]
                loqp,loqn ──> [lobuf Q] ─┘          [iq bias] ──> both chains, four tail sinks
```

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply, ground | 1.08 to 1.32 V, as the mixer |
| rfp, rfn | input | RF at 2.45 GHz from 100 ohm differential, into both transconductors |
| loip, loin | input | I LO at 2.448 GHz, 150 to 300 mV differential peak, 100 ohm differential |
| loqp, loqn | input | Q LO, as the I LO but lagging it by 90 degrees |
| ifip, ifin | output | I output at 2 MHz, into 10 kohm and 1 pF |
| ifqp, ifqn | output | Q output at 2 MHz, into 10 kohm and 1 pF |

With the RF above the LO and Q's LO lagging I's, Q's output leads I's by 90 degrees for the wanted tone and lags it for the image. The image rejection is the one that an ideal 90 degree combination of the two outputs gives, IRR = (1 + 2g cos theta + g^2) / (1 - 2g cos theta + g^2) from the Q over I amplitude ratio g and the phase error theta of the tone. The rejection bench drives the image tone (2.446 GHz) and takes theta against Q lagging by 90 degrees, because errors in the RF and LO paths change sign between the sidebands. Read on the wanted tone, the figure missed the directly measured image response by up to 1.9 dB, and read on the image tone it agrees within 0.09 dB (Quadrature benches and their checks, section Image response measured directly). A circuit that selects the image reads a negative figure.

`signoff run signoff/okemira_iq.toml` judges the quadrature version with rows of the project's own at the mixer's three corners, with every drawn cell extracted, its bias okemira_iq_bias included. The figures come from the CI run of commit f52465a.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| conversion gain, I and Q | at least 8 dB | 13.05, 13.05 dB | 12.16, 12.16 dB | 12.80, 12.79 dB |
| gain drop, 300 to 150 mV LO, I and Q | at most 1.5 dB | 0.44, 0.44 dB | 0.31, 0.30 dB | 0.89, 0.90 dB |
| input 1 dB compression, I and Q | at least -18 dBm | -12.28, -12.28 dBm | -12.11, -12.09 dBm | -12.62, -12.62 dBm |
| power, LO and RF applied | at most 24 mW at tt | 20.93 mW | 13.56 mW | 31.09 mW |
| image rejection, nominal | at least 40 dB | 68.33 dB | 69.09 dB | 62.78 dB |
| image rejection, each of 16 mismatch samples | at least 30 dB | 38.00 dB worst | | |
| tail servo phase margin, -40 and 85 C | at least 45 degrees | 70.2, 75.3 | 71.5, 75.9 | 69.1, 74.9 |

The 16 mismatch samples at tt read 38.00 to 50.94 dB, with a standard deviation of 4.2 dB. Their Q over I gain spans -0.17 to +0.21 dB and their phase error -0.51 to +0.42 degrees. The samples draw their mismatch per device instance, so they are not the samples of the runs on schematic cells, which read 35.46 dB at worst. The tail servo's loop gain at 10 Hz is at least 47.1 dB, and the bias starts at -40 and 85 C at every corner within 0.46 us. The tail servo bench breaks its loop in a copy of the bias schematic, so its rows do not see the drawn bias. The nominal rejection is high because the floorplan is symmetric but for the LO pin routes, so that row checks the sideband and the I/Q wiring rather than matching. The planted fault swaps the Q LO pins at the Q LO buffer, and its outputs select the image: the nominal rejection then reads -69.18, -69.22 and -63.12 dB at tt, slow and fast.

The transformers are ideal lumped models with no mismatch of their own, so the rejection was also run with one winding of chain Q's secondary 1 % larger and with Q's LO lagging I's by 91 and 92 degrees (`make iq-sensitivity` on commit f52465a, on the drawn core, recorded in Quadrature rejection against winding and LO phase errors):

| Corner | Nominal | Winding 1 % larger | LO lag 91 degrees | LO lag 92 degrees |
|---|---|---|---|---|
| tt | 68.33 dB | 41.32 dB | 41.34 dB | 35.38 dB |
| slow | 69.09 dB | 42.07 dB | 41.56 dB | 35.42 dB |
| fast | 62.78 dB | 44.30 dB | 40.71 dB | 35.11 dB |

A 1 % winding error is worth a little less than 1 degree of LO phase error. With 2 degrees of LO phase error alone the rejection falls below 40 dB at every corner, so the quadrature source must hold its phase within about 1 degree.

At ss and ff, 1.08 V, 85 C (`make iq-crossings` on commit 7928d65), the mixer's thinnest case, the gain drop is 0.98 and 1.31 dB and the gain 10.28 and 11.31 dB on each output. The specification bounds power at the typical corner only, and the 31.09 mW at fast is the mixer's 16.05 mW twice less the shared bias.

## Use

Start with `make convert` on a fresh clone. It draws and extracts the six drawn cells, then runs the convert bench at the typical corner and prints its gain, power and transformer transfer. CI runs it first as well. Every target that simulates builds the merged extractions when they are missing or older than their layout scripts.

| Command | What it does |
|---|---|
| `make convert` | runs the convert bench at the typical corner |
| `make test` | what CI runs after `make convert`: the measurement tests, the layouts and their merged extractions, `signoff run` on each configuration in signoff/, then signoff/pending |
| `make layout` | draws the quad, LO buffer, transconductor, IF amplifier, CMFB and both bias cells into build/layout from their scripts in layout/ |
| `make extract` | extracts the drawn cells into build/merged, the netlists that the benches simulate, with parallel fingers merged, each device named after its schematic device and floating nets folded into their neighbours |
| `make crossings` | runs the main benches and each block's shortest bench at the five crossings of benches/crossings.toml (outside CI) |
| `make xfmr-sweep`, `make gate-input`, `make quad-noise`, `make if-bias` | the transformer transfer, the gate over pin ratio, the switch noise and the IF pair headroom at the corners |
| `make model-sweep` | the model's gain against LO amplitude and RF power at the three corners, with the transistors' gain at five LO amplitudes, into build/model_sweep (outside CI) |
| `make plots`, `make layout-plots` | the datasheet plots and the layout pictures |
| `make iq-sensitivity` | the quadrature version's rejection with one winding 1 % larger and with LO phase errors of 1 and 2 degrees, at the three corners (outside CI) |
| `make iq-crossings` | the quadrature version's stepped bench at ss and ff, 1.08 V, 85 C, and its bias benches at the five crossings (outside CI) |
| `make iq-checks` | the quadrature stepped readings against separate runs, and the rejection against the image response measured directly (outside CI) |

The blocks are hand-written SPICE subcircuits in ip/, one a file, and the benches are plain ngspice decks in benches/. The design notes and the design review are in doc/.

## Tools

- the IHP SG13G2 kit under PDK_ROOT
- ngspice
- KLayout, Magic and netgen
- signoff, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
- Python 3 with numpy, scipy and pytest, which .ci/run installs, and matplotlib for `make plots`
