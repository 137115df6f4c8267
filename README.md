# Okemira

Okemira is a 2.45 GHz double-balanced active downconversion mixer on IHP SG13G2 for a low-power radio SoC. A common-source transconductor drives an NMOS switching quad through a DC-decoupling transformer, tuned at 2.45 GHz, so the quad runs at half the transconductor's current and its switches commutate at low overdrive. The conversion gain (at least 8 dB by the specification) then holds with a small sinusoidal LO of 150 to 300 mV peak. The secondary's centre tap is split, each half with its own 0.6 mA tail sink, so the two switch pairs never share one tail at the IF. A resistively loaded IF amplifier with common-mode feedback drives the 2 MHz IF output, and a constant-gm reference with a start-up circuit biases every block.

```
 rfp,rfn ──> [gm] ──dp,dn──> [xfmr  Q=10] ──sp,sn──> [quad] ──op,on──> [ifamp] ──> ifp,ifn
                              pct=vdd  sctp,sctn       ^                 |  ^
 lop,lon ──> [lobuf] ─────────────── gp,gn ────────────┘          cmc <-[cmfb]
 [bias: constant-gm reference, start-up, mirrors] ──> vbgm vblo vbqg vbif cmref itailp itailn
```

## Results

Every figure below comes from the full `signoff run signoff/okemira.toml` of commit c374bab, on the schematic with estimated wire loads, at the corners of the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs). The worst corner is the one named. The quad and the LO buffer are not drawn yet, so the gain row, which the specification binds on the extracted core, is judged on the schematic for now.

| Row | Limit | View | Figure | Run |
|---|---|---|---|---|
| conversion gain, typical | at least 8 dB | schematic | 12.21 dB | full run of c374bab |
| conversion gain, every corner | at least 8 dB | schematic (extracted not built) | 8.40 dB at slow, 13.56 dB at fast | full run of c374bab |
| gain drop, 300 to 150 mV LO | at most 1.5 dB | schematic | 1.46 dB at fast, 0.83 dB at tt | full run of c374bab |
| supply rejection at 1 MHz, 16 mismatch seeds per corner | at least 40 dB | schematic | 41.1 dB at slow, 44.4 dB at tt | full run of c374bab |
| input 1 dB compression | at least -18 dBm | schematic | -12.4 dBm at fast, -11.0 dBm at tt | full run of c374bab |
| DSB noise figure at 1 MHz | at most 15 dB | model estimate | not built | none |
| power, typical | at most 12 mW | schematic | 8.04 mW | full run of c374bab |
| model against transistors | within 1 dB | model | not built | none |
| IIP3 (stretch) | at least -8 dBm | model | not built | none |
| CMFB phase margin, -40 and 85 C | at least 45 degrees | schematic | 71.8 degrees at fast and -40 C | full run of c374bab |
| bias start-up, -40 and 85 C | 0.98 to 1.02 | schematic | 1.000 | full run of c374bab |

The project adds rows of its own, all met in the same run: start-up leg fraction (at most 0.01, worst 4e-10), held start-up ratio, start (at most 0.01, worst 0.004) and time (at most 5 us, worst 0.44 us), transformer transfer at 2.45 GHz (at least 0.6, worst 0.65 at slow) with one peak within 2.3 to 2.6 GHz, gate over pin (at least 0.95, worst 0.965), switch noise with the LO frozen (at most 3.4 nV per root Hz, worst 3.20), and the IF pair's Vds - Vdsat (at least 0.19 V, worst 0.21 V at 1.08 V and 85 C). The three planted faults (quad LO wiring, stuck start-up leg, open start-up leg) are each caught.

What is not met or not built yet is listed in signoff/pending, which CI prints. At slow with the smallest LO (150 mV) the gain reads 7.97 dB, below 8 dB, although the specification binds the gain at 200 mV.

## Use

| Command | What it does |
|---|---|
| `make convert` | runs the convert bench at the typical corner and prints gain, power and the transformer transfer |
| `make test` | what CI runs: the measurement tests, `signoff run` on each configuration in signoff/, then signoff/pending |
| `make xfmr-sweep` | the transformer transfer from 1.5 to 5 GHz at the three capacitor cases |
| `make gate-input`, `make quad-noise`, `make if-bias` | the transconductor's gate over pin ratio, the switch noise with the LO frozen, and the IF pair's headroom |

The blocks are hand-written SPICE subcircuits in ip/, one a file, and the benches are plain ngspice decks in benches/. The design notes and the design review are in doc/.

## Tools

- the IHP SG13G2 kit under PDK_ROOT
- ngspice
- KLayout
- signoff, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
- Python 3 with numpy, scipy and pytest, which .ci/run installs
