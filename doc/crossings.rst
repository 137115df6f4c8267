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

Every figure below comes from one run of ``make crossings`` on commit 3dece62,
with the quad and the LO buffer simulated from their merged extracted
netlists. The model rows come from a run of the model bench of commit
7cb744e at the same crossings, whose linearity part is newer and which
re-solves a frozen gate phase that leaves the idle bias. Its other figures
equal those of the first run at the four crossings where that run finished. Rows with ``at = {vdd = 1.08, temp = 85}`` also ran at 1.08 V and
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
     - 10.28
     - 11.32
     - 14.58
     - 13.16
     - 12.00
   * - gain drop, 300 to 150 mV LO (dB)
     - at most 1.5
     - 0.92
     - 1.23
     - 0.22
     - 0.31
     - 0.62
   * - input 1 dB compression (dBm)
     - at least -18
     - -10.19
     - -12.08
     - -13.53
     - -12.08
     - -12.23
   * - power (mW)
     - at most 12 at tt
     - 8.01
     - 10.78
     - 14.21
     - 8.56
     - 13.13
   * - transient transfer
     - at least 0.6
     - 0.685
     - 0.799
     - 0.756
     - 0.724
     - 0.718
   * - transfer peak (GHz)
     - 2.3 to 2.6
     - 2.36
     - 2.59
     - 2.59
     - 2.58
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
     - 0.115
     - 0.031
     - 0.091
     - 0.157
     - 0.051
   * - the same at 1.08 V and 85 C (V)
     - at least 0
     - 0.115
     - 0.031
     - 0.031
     - 0.123
     - 0.022
   * - switch noise, LO frozen (nV per root Hz)
     - at most 3.4
     - 2.06
     - 1.99
     - 1.41
     - 1.33
     - 2.23
   * - IF pair margin at 1.08 V and 85 C (V)
     - at least 0.19
     - 0.258
     - 0.226
     - 0.226
     - 0.272
     - 0.211
   * - quad switch margin, 300 mV LO, RF -18 dBm (V, node reading)
     -
     - 0.009
     - **-0.051**
     - 0.170
     - 0.189
     - 0.072
   * - tail sink margin, same stimulus (V)
     -
     - 0.203
     - 0.148
     - 0.312
     - 0.233
     - 0.206
   * - DSB noise figure, model estimate (dB)
     - at most 15
     - 12.87
     - 12.30
     - 8.58
     - 9.01
     - 11.97
   * - model against transistors (dB)
     - at most 1
     - 0.59
     - 0.09
     - 0.23
     - 0.18
     - 0.48
   * - input 1 dB compression, model (dBm)
     -
     - -10.15
     - -11.85
     - -13.01
     - -11.71
     - -12.42
   * - IIP3, model (dBm)
     - at least -8 (stretch)
     - 2.12
     - 2.91
     - 0.47
     - -0.35
     - 1.92

Start-up (every ratio 1.000, held time at most 0.38 us), the stability and
loop-sign rows of the common-mode loop, the gate over pin ratio (at least
0.964) and the transfer peak count are met at every crossing. The gain at
ff_high_cold (14.58 dB) is above the architecture's 13.5 dB target for the
corners, and the gain drop at ff_low_hot (1.23 dB) is above its 1.2 dB
target; both stay within their rows.

Misses
------

The figures in bold miss a row. They are listed in signoff/pending with
these figures.

- The transconductor's gm leaves its 10 % window where the process and the
  resistor case are crossed (14.26 mS at ff and -40 C with rppd bcs, 10.15 mS
  at ss and 85 C with rppd wcs). The threshold-over-R share of the bias
  centres the locked corners, where process, temperature and resistor case
  move together, but it adds to the spread when they move apart. The gain
  still holds (10.28 dB at the worst crossing).
- The quad switch margin at ff, 1.08 V, 85 C reads -0.051 V from node
  voltages, a reading that errs low by 34 to 38 mV against the device's own
  Vds - Vdsat. The wide LO buffer puts a larger LO on the quad gates than
  the buffer of commit af0527b, where the same reading was -0.030 V.
- Mended: on commit 3dece62 the model bench stopped at ss_passives_bcs. At
  the frozen gate offsets of 0.7 and 0.9 V its operating point fell into a
  latched state with the quad and its tail sinks off, and the bench's own
  check stopped it rather than report a figure. The bench now re-solves such
  a phase from a DC sweep along the gate offset, and reads 0.18 dB of
  agreement there.

Every block drawn
-----------------

``make crossings`` on commit 7c3510d ran the same benches on the drawn core,
with every block but the transformer extracted. Every locked row that it
measures holds at every crossing, and the two project rows above still miss:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_low_hot
     - ff_low_hot
     - ff_high_cold
     - ss_passives_bcs
     - ff_passives_wcs
   * - conversion gain
     - 10.35 dB
     - 11.28 dB
     - 14.51 dB
     - 13.10 dB
     - 12.04 dB
   * - gain drop, 300 to 150 mV LO
     - 0.92 dB
     - 1.23 dB
     - 0.16 dB
     - 0.29 dB
     - 0.58 dB
   * - input 1 dB compression
     - -10.17 dBm
     - -12.02 dBm
     - -13.33 dBm
     - -12.04 dBm
     - -12.20 dBm
   * - DSB noise figure, model estimate
     - 12.77 dB
     - 12.32 dB
     - 8.60 dB
     - 9.03 dB
     - 11.89 dB
   * - model against transistors
     - 0.61 dB
     - 0.08 dB
     - 0.20 dB
     - 0.17 dB
     - 0.51 dB
   * - common-mode loop phase margin, -40 C
     - 68.4 degrees
     - 63.9 degrees
     - 58.5 degrees
     - 67.8 degrees
     - 58.6 degrees
   * - transconductor gm per side
     - **10.15 mS**
     - 11.38 mS
     - **14.26 mS**
     - **13.92 mS**
     - **10.75 mS**
   * - on-switch saturation margin, 300 mV LO, RF -18 dBm
     - 0.027 V
     - **-0.030 V**
     - 0.201 V
     - 0.208 V
     - 0.101 V

The LO buffer's margin at the LO trough stays positive (0.023 V at worst, at
ff_passives_wcs with 1.08 V and 85 C), and so does the IF pair's headroom
(0.210 V at worst against 0.19 V). The power at ff_high_cold, 14.20 mW, is
above the 12 mW that the specification sets at the typical corner only.

Quadrature version
------------------

The quadrature version is run at the same five crossings with
``make iq-crossings``, which uses benches/iq_extra.toml, a configuration that
includes the quadrature one and copies the crossings of benches/crossings.toml.
It is not part of CI. The stepped bench iq_convert runs at ss_low_hot and
ff_low_hot only, because one run costs about 10 minutes of CPU and the
mixer's thinnest figure, the gain drop, sits at ff_low_hot (1.23 dB above).
The quadrature bias benches (iq_tailloop and iq_startup, both short) run at
all five crossings. Their rows ask for -40 and 85 C, so each crossing runs at
both temperatures, one of which is its own.

The stepped figures come from the bench iq_convert of commit 7928d65, run by
the second command of ``make iq-crossings``. Each output's gain is read from
the sidebands of I - jQ, and the power is that of the whole quadrature
circuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ss_low_hot, I
     - ss_low_hot, Q
     - ff_low_hot, I
     - ff_low_hot, Q
   * - gain, LO 200 mV (dB)
     - at least 8
     - 10.28
     - 10.28
     - 11.31
     - 11.31
   * - gain, LO 300 mV (dB)
     -
     - 10.61
     - 10.61
     - 11.72
     - 11.74
   * - gain, LO 150 mV (dB)
     -
     - 9.63
     - 9.62
     - 10.44
     - 10.43
   * - gain drop, 300 to 150 mV LO (dB)
     - at most 1.5
     - 0.98
     - 0.98
     - 1.28
     - 1.31
   * - input 1 dB compression (dBm)
     - at least -18
     - above -10.43
     - above -10.43
     - -12.10
     - -12.13
   * - power (mW)
     - at most 24 at tt
     - 15.46
     -
     - 20.81
     -

Each output's gain equals the mixer's at the same crossing within 0.02 dB,
and the two outputs agree within 0.03 dB. The gain drop reads 0.06 dB
(ss_low_hot) and 0.08 dB (ff_low_hot) above the mixer's, which leaves 0.19 dB
to its row at ff_low_hot. At ss_low_hot the last step of the RF ladder
(-10.43 dBm at the pins) compresses both outputs by only 0.76 dB, so the
compression point lies above it and the bench prints that level as a lower
bound. The mixer compresses at -10.19 dBm there.

The waveforms were read before the figures. At every step I - jQ rotates at
+2 MHz, the wanted tone, and its magnitude holds within 0.3 % over each
window at -30 dBm. After the LO steps to 150 mV, the supply current recovers
over about 0.15 us and is within 0.1 % of its final value when the window
opens. The bench saves no quad gate
waveforms, so the gates were read only in the sensitivity runs at tt, slow
and fast (see the quadrature rejection record).

Every figure of the bias benches below comes from the benches of commit
842ae3e, run by the first command of ``make iq-crossings``. The table gives
each crossing at its own temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ss_low_hot
     - ff_low_hot
     - ff_high_cold
     - ss_passives_bcs
     - ff_passives_wcs
   * - tail servo phase margin (degrees)
     - at least 45
     - 75.9
     - 75.9
     - 69.1
     - 70.6
     - 76.0
   * - tail servo loop gain at 10 Hz (dB)
     - at least 20
     - 47.5
     - 46.4
     - 50.8
     - 50.6
     - 47.1
   * - tail servo crossover (MHz)
     -
     - 17.3
     - 22.3
     - 31.7
     - 25.4
     - 20.2
   * - each tail sink (uA)
     -
     - 583
     - 840
     - 643
     - 490
     - 727
   * - start-up, held time (us)
     - at most 5
     - 0.29
     - 0.14
     - 0.13
     - 0.37
     - 0.11
   * - start-up, first point of the held run
     - at most 0.01
     - 3.4e-4
     - 3.7e-3
     - 1.4e-5
     - 2.1e-7
     - 4.9e-3
   * - start-up leg over the reference current
     - at most 0.01
     - 4.6e-12
     - 5.9e-10
     - 4.7e-15
     - 5.7e-19
     - 1.5e-9

The loop phase at 10 Hz lies within 0.01 degree of zero, and the reference,
gm loop and threshold currents after start-up are 1.000 of their
operating-point values, at every crossing. At the other temperature of each
crossing the figures stay within the same rows: the phase margin is at least
69.1 degrees, the loop gain at least 46.4 dB and the held time at most
0.38 us.

.. list-table:: Runs of the quadrature version at the crossings
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU in all
   * - iq_startup
     - 10 (five crossings at -40 and 85 C)
     - 6 to 9 s
     - 74 s
   * - iq_tailloop
     - 10 (five crossings at -40 and 85 C)
     - 1.4 to 2.0 s
     - 17 s
   * - iq_convert
     - 2 (ss_low_hot, ff_low_hot), 1.61 us each
     - about 625 and 710 s
     - 1,340 s

The machine ran about 12 simulations on its 8 cores while iq_convert ran,
which is why its runs took more CPU than the 500 s of a quiet machine.
