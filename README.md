# Okemira

Okemira is a 2.45 GHz double-balanced active downconversion mixer on IHP SG13G2 for a low-power radio SoC. A common-source transconductor drives an NMOS switching quad through a DC-decoupling transformer, tuned at 2.45 GHz, so the quad runs at half the transconductor's current and its switches commutate at low overdrive. The conversion gain (at least 8 dB by the specification) then holds with a small sinusoidal LO of 150 to 300 mV peak. The secondary's centre tap is split, each half with its own 0.6 mA tail sink, so the two switch pairs never share one tail at the IF. The tail sinks are servoed to the mean tail voltage, so the LO does not lift their current. The transconductor's gate bias comes from a constant-gm loop of its own device, which holds its gm within 3 % over the corners. The LO buffer's bias holds its drain voltage, so it stays saturated at the LO trough. A resistively loaded IF amplifier with common-mode feedback drives the 2 MHz IF output, and a constant-gm reference with a start-up circuit biases every block. The quad and the LO buffer are drawn in KLayout and simulated from their extracted netlists.

```
 rfp,rfn ──> [gm] ──dp,dn──> [xfmr  Q=10] ──sp,sn──> [quad] ──op,on──> [ifamp] ──> ifp,ifn
                              pct=vdd  sctp,sctn       ^                 |  ^
 lop,lon ──> [lobuf] ─────────────── gp,gn ────────────┘          cmc <-[cmfb]
 [bias: constant-gm reference, start-up, mirrors] ──> vbgm vblo vbqg vbif cmref itailp itailn
```

## Results

Every figure below comes from the CI run of commit 5592043 on a clean clone (`bash .ci/run`, which runs `signoff run` on each configuration), at the corners of the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs). The quad and the LO buffer are simulated from their extracted netlists (capacitance only, parallel fingers merged by `make extract`), and the other blocks from their schematics with estimated wire loads between blocks. That view is called the extracted core below. The margin is the worst figure less the limit, in the limit's unit.

| Row | Limit | View | Worst figure | Margin | Run |
|---|---|---|---|---|---|
| conversion gain, typical | at least 8 dB | extracted core | 12.09 dB at tt | 4.09 dB | CI run of 5592043 |
| conversion gain, every corner | at least 8 dB | extracted core | 11.17 dB at slow (11.74 at fast) | 3.17 dB | CI run of 5592043 |
| gain drop, 300 to 150 mV LO | at most 1.5 dB | extracted core | 1.01 dB at fast | 0.49 dB | CI run of 5592043 |
| supply rejection at 1 MHz, nominal | at least 40 dB | extracted core | 99.8 dB (the solver's floor on a symmetric netlist) | | CI run of 5592043 |
| supply rejection at 1 MHz, 16 mismatch seeds per corner | at least 40 dB | extracted core | 44.53 dB at slow | 4.53 dB | CI run of 5592043 |
| input 1 dB compression | at least -18 dBm | extracted core | -11.45 dBm at slow | 6.55 dB | CI run of 5592043 |
| DSB noise figure at 1 MHz | at most 15 dB | model estimate | not built | | none |
| power, typical | at most 12 mW | extracted core | 8.92 mW | 3.08 mW | CI run of 5592043 |
| model against transistors | within 1 dB | model | not built | | none |
| IIP3 (stretch) | at least -8 dBm | model | not built | | none |
| CMFB phase margin, -40 and 85 C | at least 45 degrees | extracted core | 71.8 degrees at fast, -40 C | 26.8 degrees | CI run of 5592043 |
| bias start-up, -40 and 85 C | 0.98 to 1.02 | extracted core | 1.000 | 0.02 | CI run of 5592043 |

The specification bounds power at the typical corner only. At fast the mixer draws 10.0 mA (13.18 mW at 1.32 V) with the LO and RF applied, and at slow 5.4 mA (5.82 mW).

The project adds rows of its own, all met in the same run except where signoff/pending says otherwise: the transconductor's gm within 10 % of 12 mS (12.00 to 12.35 mS), the LO buffer's saturation margin at the LO trough with a 300 mV LO (at least 0 V, worst 0.006 V at fast, 1.08 V, 85 C), the transient transformer transfer (at least 0.6, 0.604 at slow) and the .ac transfer with its single peak within 2.3 to 2.6 GHz, the gate over pin ratio (worst 0.968), the switch noise with the LO frozen (worst 2.18 nV per root Hz against 3.4), the IF pair's headroom (worst 0.22 V), the loop gain, sign and phase margin of the common-mode loop, the quad tail servo and the threshold current loop, and the start-up of the reference, the gm loop and the threshold loop. Five planted faults are caught: the quad LO swap, a stuck and an open start-up leg, an open gm-loop start-up leg and a swapped CMFB sense.

The drawn cells pass their own configurations. `signoff run signoff/quad.toml` ends SIGNOFF PASS, with zero DRC errors, an LVS match, the quad's switching factor met at every corner and the planted layout fault caught. `signoff run signoff/lobuf.toml` passes DRC and LVS but ends SIGNOFF OPEN, because the LO buffer's gain reads 2.32 at slow against the 2.5 of its budget after three recorded attempts (see doc/design_notes.rst).

| Quad (28.6 by 28.6 um) | LO buffer (95.2 by 124.7 um) |
|---|---|
| ![quad layout](doc/plots/layout_okemira_quad.png) | ![LO buffer layout](doc/plots/layout_okemira_lobuf.png) |

![IF output and spectrum at tt](doc/plots/convert_tt.png)

The plot is made by doc/plots/plot_convert.py (`make plots`) from the convert waveforms at tt of the CI run of commit 5592043.

What is not met or not built yet is listed in signoff/pending, which CI prints. The figures at the crossings of the ranges are in doc/crossings.rst, and the CPU time of the sign-off in doc/cpu_time.rst.

## Use

| Command | What it does |
|---|---|
| `make test` | what CI runs: the measurement tests, the layouts and their merged extractions, `signoff run` on each configuration in signoff/, then signoff/pending |
| `make layout` | draws the quad and the LO buffer into build/layout from their scripts in layout/ |
| `make extract` | extracts the drawn cells and merges their parallel fingers into build/merged, the netlists that the benches simulate |
| `make convert` | runs the convert bench at the typical corner |
| `make crossings` | runs the main benches and each block's shortest bench at the five crossings of benches/crossings.toml (outside CI) |
| `make xfmr-sweep`, `make gate-input`, `make quad-noise`, `make if-bias` | the transformer transfer, the gate over pin ratio, the switch noise and the IF pair headroom at the corners |
| `make plots`, `make layout-plots` | the datasheet plots and the layout pictures |

The blocks are hand-written SPICE subcircuits in ip/, one a file, and the benches are plain ngspice decks in benches/. The design notes and the design review are in doc/.

## Tools

- the IHP SG13G2 kit under PDK_ROOT
- ngspice
- KLayout, Magic and netgen
- signoff, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
- Python 3 with numpy, scipy and pytest, which .ci/run installs
