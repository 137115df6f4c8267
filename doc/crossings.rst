Figures at the crossings
========================

The corners of the locked limits tie each process case to one supply,
temperature and passive case. Before the corners count as closed, the main
benches and each block's shortest bench are run at the crossings that the
ranges allow. You can repeat the run with ``make crossings``, which uses the
extra corners of benches/crossings.toml. It is not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - rppd, MIM
   * - ss_low_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_high_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ss_passives_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

Every figure below comes from one run of ``make crossings`` on commit af0527b,
with the quad and the LO buffer simulated from their merged extracted
netlists. Rows with ``at = {vdd = 1.08, temp = 85}`` also ran at 1.08 V and
85 C on each crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_low_hot
     - ff_low_hot
     - ff_high_cold
     - ss_passives_bcs
     - ff_passives_wcs
   * - gain (dB)
     - at least 8
     - 9.22
     - 10.19
     - 13.58
     - 12.27
     - 10.91
   * - gain drop, 300 to 150 mV LO (dB)
     - at most 1.5
     - 1.16
     - 1.44
     - 0.29
     - 0.44
     - 0.72
   * - input 1 dB compression (dBm)
     - at least -18
     - -10.20
     - -10.22
     - -12.47
     - -11.56
     - -10.20
   * - power (mW)
     - at most 12 at tt
     - 6.69
     - 8.96
     - 11.60
     - 7.16
     - 10.72
   * - transient transfer
     - at least 0.6
     - 0.683
     - 0.802
     - 0.752
     - 0.720
     - 0.715
   * - transfer peak (GHz)
     - 2.3 to 2.6
     - 2.36
     - 2.59
     - 2.59
     - 2.59
     - 2.37
   * - transconductor gm (mS)
     - 10.8 to 13.2
     - **10.15**
     - 11.38
     - **14.26**
     - **13.92**
     - **10.75**
   * - LO buffer margin at the LO trough (V)
     - at least 0
     - 0.107
     - 0.006
     - 0.034
     - 0.141
     - 0.009
   * - the same at 1.08 V and 85 C (V)
     - at least 0
     - 0.107
     - 0.006
     - 0.006
     - 0.112
     - 0.001
   * - switch noise, LO frozen (nV per root Hz)
     - at most 3.4
     - 2.06
     - 1.98
     - 1.41
     - 1.33
     - 2.23
   * - IF pair margin at 1.08 V and 85 C (V)
     - at least 0.19
     - 0.255
     - 0.224
     - 0.224
     - 0.270
     - 0.209
   * - quad switch margin, 300 mV LO, RF -18 dBm (V, node reading)
     -
     - 0.034
     - **-0.030**
     - 0.186
     - 0.208
     - 0.095
   * - quad tail current, idle and with 300 mV LO (mA)
     -
     - 0.583, 0.577
     - 0.840, 0.833
     - 0.643, 0.631
     - 0.490, 0.482
     - 0.727, 0.719

Start-up (every ratio 1.000, held time at most 0.38 us), the stability and
loop-sign rows of the common-mode loop, the gate over pin ratio (at least
0.964) and the transfer peak count are met at every crossing.

Misses
------

The figures in bold miss a row or the architecture's target. They are listed
in signoff/pending with these figures.

- The transconductor's gm leaves its 10 % window where the process and the
  resistor case are crossed (14.26 mS at ff and -40 C with rppd bcs, 10.15 mS
  at ss and 85 C with rppd wcs). The threshold-over-R share of the bias
  centres the locked corners, where process, temperature and resistor case
  move together, but it adds to the spread when they move apart. The gain
  still holds (9.22 dB at the worst crossing).
- Not a miss: the LO buffer stays saturated at the LO trough at every crossing, but
  with only 1 to 9 mV to spare on the ff crossings at 85 C.
- The quad switch margin at ff, 1.08 V, 85 C reads -0.030 V from node
  voltages, a reading that errs low by 34 to 38 mV against the device's own
  Vds - Vdsat.
