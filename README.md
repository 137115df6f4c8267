# Okemira

Okemira is a 2.45 GHz double-balanced active downconversion mixer on IHP SG13G2 for a low-power radio SoC. A common-source transconductor drives an NMOS switching quad through a DC-decoupling transformer, tuned at 2.45 GHz, so the quad runs at half the transconductor's current and its switches commutate at low overdrive. The conversion gain (at least 8 dB by the specification) then holds with a small sinusoidal LO of 150 to 300 mV peak. A resistively loaded IF amplifier with common-mode feedback drives the 2 MHz IF output.

```
 rfp,rfn ──> [gm] ──dp,dn──> [xfmr  Q=10] ──sp,sn──> [quad] ──op,on──> [ifamp] ──> ifp,ifn
                              pct=vdd  sct=itail       ^                 |  ^
 lop,lon ──> [lobuf] ─────────────── gp,gn ────────────┘          cmc <-[cmfb]
 [bias: constant-gm reference, start-up, mirrors] ──> vbgm vblo vbqg vbif cmref itail
```

## Results

No block is built yet, so no figure has been measured. Every row of the specification stands open in signoff/pending.

| Row | Limit | View | Figure | Run |
|---|---|---|---|---|
| conversion gain, typical | at least 8 dB | schematic | not built | none |
| conversion gain, every corner | at least 8 dB | extracted | not built | none |
| gain drop, 300 to 150 mV LO | at most 1.5 dB | schematic | not built | none |
| supply rejection at 1 MHz | at least 40 dB | schematic | not built | none |
| input 1 dB compression | at least -18 dBm | schematic | not built | none |
| DSB noise figure at 1 MHz | at most 15 dB | model estimate | not built | none |
| power, typical | at most 12 mW | schematic | not built | none |

## Use

`make test` runs what CI runs: `signoff run` on each configuration in signoff/, then prints signoff/pending.

## Tools

- the IHP SG13G2 kit under PDK_ROOT
- ngspice
- KLayout
- signoff, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
