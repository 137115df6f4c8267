Okemira datasheet
=================

Okemira is a 2.45 GHz double-balanced active downconversion mixer for IHP
SG13G2, built from sg13_lv MOS devices, rppd resistors and MIM capacitors. It
converts a 2.45 GHz RF input to a 2 MHz IF output with at least 8 dB of
conversion gain, and it keeps that gain with a small sinusoidal LO of 150 to
300 mV peak. A common-source transconductor drives an NMOS switching quad
through a DC-decoupling transformer tuned at 2.45 GHz. The quad runs at half
the transconductor's current, so its switches sit at low overdrive and
commutate sharply even with a small LO. A common-source LO buffer drives the
quad gates, a resistively loaded IF amplifier with common-mode feedback drives
the output, and a constant-gm reference with a start-up circuit biases every
block.

::

 rfp,rfn ──> [gm] ──dp,dn──> [xfmr  Q=10] ──sp,sn──> [quad] ──op,on──> [ifamp] ──> ifp,ifn
                              pct=vdd  sctp,sctn       ^                 |  ^
 lop,lon ──> [lobuf] ─────────────── gp,gn ────────────┘          cmc <-[cmfb]
 [bias: constant-gm reference, start-up, mirrors] ──> vbgm vblo vbqg vbif cmref itailp itailn

The IP is delivered as hand-written SPICE subcircuits (ip/), KLayout scripts
for every drawn block (layout/), ngspice testbenches (benches/)
and a Python model (model/). The transformer is a lumped model with a Q of 10
and is not part of the drawn core.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - substrate and return
   * - rfp, rfn
     - input
     - RF at 2.45 GHz from a 100 ohm differential source, AC-coupled on chip
   * - lop, lon
     - input
     - LO sine at 2.448 GHz, 150 to 300 mV differential peak, AC-coupled on chip
   * - ifp, ifn
     - output
     - IF at 2 MHz into 10 kohm and 1 pF, both across ifp and ifn

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - rppd, MIM
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs

Unless a row says otherwise, the RF input is -30 dBm at 2.45 GHz, the LO is
200 mV differential peak at 2.448 GHz from 100 ohm differential, and the IF
is read over half a 2 MHz period after 0.1 us of settling (0.1 to 0.35 us),
the tone fitted with its odd harmonics. Runs before commit f8a4e32
read a whole period, and their gain, drop and compression figures differ by
at most 0.022 dB (CPU time of the sign-off, section Shorter gain windows). Power levels are
referred to 100 ohm differential (the pin amplitude squared over 200 ohm).
The crossings of the ranges (doc/crossings.rst) add five more cases: ss and
ff at 1.08 V and 85 C, ff at 1.32 V and -40 C, and each process with its
passives at the opposite case.

Views and runs
--------------

Each figure names its view:

- drawn core: the whole mixer on transistors, with every block but the
  transformer simulated from its extracted netlist (capacitance only,
  parallel fingers merged, floating metal folded into its neighbours) and
  estimated wire loads between blocks. signoff prints these rows as "met on
  the schematic", because the transformer is a lumped model by the
  specification.
- extracted core: the view of earlier runs, with the quad and the LO buffer
  extracted and the other blocks from their schematics.
- model: the Python model, which takes every parameter from block
  simulations at the same corner.

Unless stated otherwise, figures at the corners come from the CI run of
commit f52465a (``bash .ci/run`` on a clean clone) on the drawn core. The
figures at the crossings come from ``make crossings`` on commit 7c3510d,
also on the drawn core, whose gain benches read a whole IF period. Tables
that name another run give that run's figures.

Electrical characteristics
--------------------------

The margin is the worst figure at the three corners less the limit, in the
limit's unit. The crossings column gives the worst figure of the five
crossings on the drawn core, which no locked row binds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - View
     - tt
     - slow
     - fast
     - Crossings, worst
     - Margin
   * - conversion gain
     - at least 8 dB
     - drawn core
     - 13.04 dB
     - 12.16 dB
     - 12.78 dB
     - 10.35 dB (ss_low_hot)
     - 4.16 dB
   * - gain drop, 300 to 150 mV LO
     - at most 1.5 dB
     - drawn core
     - 0.45 dB
     - 0.32 dB
     - 0.85 dB
     - 1.23 dB (ff_low_hot)
     - 0.65 dB
   * - supply rejection at 1 MHz, nominal
     - at least 40 dB
     - drawn core
     - 73.5 dB
     - 72.9 dB
     - 75.3 dB
     - not run
     - 32.9 dB
   * - supply rejection at 1 MHz, 16 mismatch samples
     - at least 40 dB
     - drawn core
     - 48.59 dB
     - 46.42 dB
     - 48.52 dB
     - not run
     - 6.42 dB
   * - input 1 dB compression
     - at least -18 dBm
     - drawn core
     - -12.20 dBm
     - -12.03 dBm
     - -12.56 dBm
     - -13.33 dBm (ff_high_cold)
     - 5.44 dB
   * - DSB noise figure at 1 MHz IF
     - at most 15 dB
     - model estimate
     - 10.32 dB
     - 9.75 dB
     - 11.42 dB
     - 12.77 dB (ss_low_hot)
     - 3.58 dB
   * - power
     - at most 12 mW at tt
     - drawn core
     - 10.80 mW
     - 7.00 mW
     - 16.05 mW
     - 14.20 mW (ff_high_cold)
     - 1.20 mW
   * - model gain against the transistors
     - at most 1 dB
     - model
     - 0.18 dB
     - 0.24 dB
     - 0.02 dB
     - 0.61 dB (ss_low_hot)
     - 0.76 dB
   * - IIP3 (stretch)
     - at least -8 dBm
     - model
     - 1.48 dBm
     - -2.05 dBm
     - 2.76 dBm
     - -0.30 dBm (ss_passives_bcs)
     - 5.95 dB
   * - common-mode loop phase margin, -40 and 85 C
     - at least 45 degrees
     - drawn core
     - 62.8 degrees
     - 68.4 degrees
     - 58.5 degrees
     - 58.5 degrees (ff_high_cold)
     - 13.5 degrees
   * - bias start-up, -40 and 85 C
     - 0.98 to 1.02
     - drawn core
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 0.02

The nominal supply rejection no longer reads the solver's floor, because the
drawn cells are not exactly symmetric (the IF filter MIM's bottom plate is on
one input, for example), and it now reads the layout's own imbalance. The
mismatch samples draw their mismatch per device, and the drawn cells carry
their own junction areas and wiring, so they are not the samples of the
earlier runs, whose worst read 44.21 dB at fast. The common-mode loop's
margin at fast and -40 C fell from 61.9 to 58.5 degrees with the wiring of
the drawn CMFB and IF amplifier.

The supply rejection rows were not run at the crossings.

Supply rejection with mismatch
------------------------------

Ripple reaches the differential output only through mismatch, so the psrr
bench runs 16 fixed-seed mismatch samples at each corner. The spread of the
48 samples of the CI run of commit f52465a, on the drawn core, was:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least
     - Median
     - Greatest
   * - tt
     - 48.59 dB
     - 55.32 dB
     - 72.70 dB
   * - slow
     - 46.42 dB
     - 56.67 dB
     - 66.45 dB
   * - fast
     - 48.52 dB
     - 56.00 dB
     - 73.65 dB

On the extracted core, the CI run of commit 9da9b8a read 45.21, 47.31 and
44.21 dB at least (medians 53.07, 52.67 and 52.25 dB); the drawn cells'
devices draw other samples.

Power
-----

The supply power is read from the convert transient with the LO and RF
applied. The specification bounds it at the typical corner only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Current
     - Power
   * - tt
     - 1.2 V
     - 9.0 mA
     - 10.80 mW
   * - slow
     - 1.08 V
     - 6.5 mA
     - 7.00 mW
   * - fast
     - 1.32 V
     - 12.2 mA
     - 16.05 mW

Gain against LO amplitude
-------------------------

.. image:: plots/gain_vs_lo.png

The lines are the model (model sweep bench of commit 7cb744e) and the points
are the convert bench of the whole mixer at five LO amplitudes (``make
model-sweep`` on commit 3dece62). Over the
specified LO range of 150 to 300 mV the model agrees with the transistors
within 0.3 dB at every corner. At 100 mV and below the model reads high, because its
frozen-phase switching factor leaves out the switching dynamics, and the
transistors' gain falls below 8 dB at 50 mV. Above 300 mV the model's gain at
slow falls, which no transistor run checks.

.. list-table::
   :header-rows: 1

   * - LO (mV)
     - tt model
     - tt transistors
     - slow model
     - slow transistors
     - fast model
     - fast transistors
   * - 50
     - 8.28 dB
     - 5.85 dB
     - 9.03 dB
     - 6.59 dB
     - 6.79 dB
     - 4.34 dB
   * - 100
     - 12.14 dB
     - 11.28 dB
     - 11.76 dB
     - 11.05 dB
     - 11.24 dB
     - 10.17 dB
   * - 150
     - 12.95 dB
     - 12.71 dB
     - 12.16 dB
     - 11.88 dB
     - 12.43 dB
     - 12.24 dB
   * - 200
     - 13.21 dB
     - 13.06 dB
     - 12.28 dB
     - 12.11 dB
     - 12.80 dB
     - 12.82 dB
   * - 300
     - 13.39 dB
     - 13.19 dB
     - 12.35 dB
     - 12.23 dB
     - 13.07 dB
     - 13.12 dB

The model's gain is the product of its factors, each taken from a block
simulation at the same corner. At 200 mV LO in the sign-off run of commit
3dece62, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Factor
     - tt
     - slow
     - fast
   * - gate over pin
     - 0.970
     - 0.972
     - 0.969
   * - transconductor gm per side
     - 12.00 mS
     - 12.09 mS
     - 12.35 mS
   * - transformer transfer, LO-averaged switch load
     - 0.769
     - 0.636
     - 0.781
   * - switch load, differential, averaged over the LO cycle
     - 263 ohm
     - 345 ohm
     - 208 ohm
   * - quad gate amplitude, differential peak
     - 0.525 V
     - 0.479 V
     - 0.560 V
   * - switch overdrive at equilibrium
     - 81 mV
     - 70 mV
     - 107 mV
   * - switching factor (times 2/pi)
     - 0.974
     - 0.982
     - 0.966
   * - quad load R_L with the IF amplifier input
     - 429 ohm
     - 477 ohm
     - 383 ohm
   * - IF amplifier gain into 10 kohm and 1 pF
     - 1.92
     - 1.85
     - 1.98

The overlap factor of Analysis of Current-Commutating Passive and Active
Mixers for mmWave Applications, section II.C, is printed beside the
switching factor. It reads 0.999 at every corner, because it counts a pair
as steered past a fifth of its overdrive, so the model uses the pair's own
measured current split instead (doc/design_notes.rst, Model).

Compression
-----------

.. image:: plots/compression.png

The points are the RF steps of the p1db bench (-30, -16, -13 and -10 dBm,
sign-off run of commit 3dece62) and the dotted lines the model's gain against
RF power (model sweep bench of commit 7cb744e). The 1 dB compression point of
the transistors is read between steps on a chord, which errs low on the
convex gain-loss curve. The model drives the transconductor, transformer and
quad at 2.45 GHz in RF steps and takes the IF amplifier's describing-function
gain from its DC transfer over its whole swing. The IF amplifier compresses
first at tt and fast, and the quad at slow, where its RF current on one side
of the secondary nears the tail current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - input 1 dB compression, transistors
     - -12.26 dBm
     - -11.98 dBm
     - -12.64 dBm
   * - input 1 dB compression, model
     - -12.06 dBm
     - -12.20 dBm
     - -12.37 dBm
   * - IIP3, model
     - 1.40 dBm
     - -2.04 dBm
     - 2.72 dBm
   * - IIP3 of the transconductor, quad and IF amplifier alone, model
     - 10.7, 4.9, 3.1 dBm
     - 10.7, -0.6, 2.6 dBm
     - 10.5, 8.9, 3.0 dBm

The IIP3 comes from the small-signal third-order terms of the cascade and
sits 10 to 15 dB above the compression point, more than the 9.6 dB of a
stage with a pure third-order term, because the IF amplifier's transfer is
nearly flat before it bends sharply. Its third-order term moves by about
1 dB with the width of the fit window. IIP3 is a stretch row and gates
nothing.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise figure is an estimate. The model adds noise-factor
terms from .noise runs of the blocks with the quad frozen at one LO phase,
each relative to the 100 ohm source seen from both sidebands. The terms below come
from the CI run of commit f52465a, on the drawn core.

.. image:: plots/noise_terms.png

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - slow
     - fast
   * - transconductor
     - 1.72
     - 1.23
     - 2.07
   * - winding loss
     - 0.39
     - 0.30
     - 0.42
   * - bias and tail sinks at RF
     - 0.003
     - 0.001
     - 0.007
   * - switches at RF, on-state
     - 0.075
     - 0.170
     - 0.152
   * - switches during overlap
     - 0.171
     - 0.148
     - 0.292
   * - switches on-state at 1 MHz, through the tap
     - 0.070
     - 0.051
     - 0.115
   * - R_L and IF amplifier
     - 7.20
     - 6.46
     - 9.49
   * - switch flicker
     - 0.128
     - 0.084
     - 0.332
   * - total noise factor
     - 10.76
     - 9.45
     - 13.87
   * - DSB noise figure
     - 10.32 dB
     - 9.75 dB
     - 11.42 dB

The plot is made by doc/plots/plot_datasheet.py from the same run. Against
the extracted core of the sign-off run of commit 3dece62, the IF amplifier's
term moved by 0.26 at slow and the total by 0.29, and every other term by at
most 0.02.

The split centre tap keeps the switches' on-state noise 20.4 to 20.7 dB below
what one shared tail would pass. The IF amplifier sets the noise figure.

Gain over corners and crossings
-------------------------------

.. image:: plots/gain_corners.png

The three corners come from the sign-off run and the five crossings from
``make crossings``, both on commit 3dece62.

Design checks of the project
----------------------------

The sign-off also holds rows of the project's own, each met in the CI run of
commit f52465a on the drawn core:

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
     - Worst
   * - transconductor gm per side
     - 10.8 to 13.2 mS
     - 12.00 to 12.35 mS
   * - gate over pin voltage at 2.45 GHz
     - at least 0.95
     - 0.972
   * - transformer transfer, .ac and transient
     - at least 0.6
     - 0.690 and 0.617 at slow
   * - transfer peak, one from 1.5 to 5 GHz
     - 2.3 to 2.6 GHz
     - 2.37 to 2.60 GHz
   * - LO buffer saturation margin at the LO trough, 300 mV LO
     - at least 0 V
     - 0.062 V, and 0.032 V at ff, 1.08 V, 85 C
   * - switch noise at 1 MHz with the LO frozen
     - at most 3.4 nV per root Hz
     - 2.18
   * - IF pair saturation margin
     - at least 0.19 V
     - 0.257 V, and 0.225 V at ff, 1.08 V, 85 C
   * - common-mode loop gain and phase at 10 kHz
     - at least 20 dB, within 20 degrees
     - 33.7 dB, -1.6 degrees
   * - quad tail servo phase margin, gain, phase
     - 45 degrees, 20 dB, within 20 degrees
     - 67.7 degrees, 47.1 dB, 0.0 degrees
   * - threshold loop phase margin, gain, phase
     - 45 degrees, 20 dB, within 20 degrees
     - 87.1 degrees, 24.0 dB, 0.0 degrees
   * - start-up of the reference, gm loop and threshold loop
     - 0.98 to 1.02, held time at most 5 us
     - 1.000, 0.46 us

Six planted faults are caught in the same run: a swapped LO pair in the quad,
a start-up leg that is stuck or open, an open gm-loop start-up leg, a swapped
common-mode sense, and a swapped width and length of the transconductor's
gate bias resistors, which the model's noise estimate catches (24.0 dB at
fast against 15 dB).

Layout
------

Every block but the transformer is drawn by a short KLayout script of its
own in layout/, from the kit's PCells, and simulated from its extraction in
both versions. ``make extract`` extracts capacitance only, merges parallel
fingers into one device named after its schematic device, and folds each
floating piece of metal into the net it couples to most. The wire loads
between blocks stay estimated, because no top-level assembly is drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Wiring
     - Matching
   * - okemira_quad
     - 28.6 by 31.5 um
     - 60 fF
     - common-centroid switches with one-finger dummies, mirror-symmetric LO and source routing
   * - okemira_lobuf
     - 111.2 by 132.7 um
     - 311 fF
     - interdigitated pair, common-centroid loads
   * - okemira_gm
     - 99.2 by 84.4 um
     - 111 fF
     - pair in halves A B B A with dummies, input MIMs mirrored about the pair's centre line
   * - okemira_ifamp
     - 112.9 by 151.1 um
     - 1,309 fF
     - pair, sinks and PMOS sources common-centroid in two or four rows with dummies, loads in mirrored halves
   * - okemira_cmfb
     - 55.2 by 147.5 um
     - 265 fF
     - error pair and mirror common-centroid, sense chains mirrored
   * - okemira_bias
     - 339.2 by 104.1 um
     - 1,105 fF
     - reference pair, gm loop, mirrors and tail sinks common-centroid about their copies
   * - okemira_iq_bias
     - 471.1 by 99.1 um
     - 1,504 fF
     - as okemira_bias, with the four tail sinks in one common-centroid group

Each drawn cell has a configuration of kind analog that checks its DRC, LVS
and extraction and holds one row on the cell alone. In the CI run of commit
f52465a all seven end SIGNOFF PASS with zero DRC errors and an LVS match:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - tt
     - slow
     - fast
   * - signoff/quad.toml
     - switching factor with its real load
     - at least 0.5
     - 0.546
     - 0.552
     - 0.543
   * - signoff/lobuf.toml
     - LO buffer gain into the quad gates
     - at least 2.5
     - 2.71
     - 2.54
     - 2.87
   * - signoff/gm.toml
     - gate over pin ratio at 2.45 GHz
     - at least 0.95
     - 0.974
     - 0.976
     - 0.971
   * - signoff/ifamp.toml
     - IF gain at 2 MHz into 10 kohm and 1 pF
     - at least 1.75
     - 1.940
     - 2.064
     - 1.821
   * - signoff/cmfb.toml
     - common-mode loop phase margin, drawn IF amplifier
     - at least 45 degrees
     - 69.4
     - 69.2
     - 70.7
   * - signoff/bias.toml, signoff/iq_bias.toml
     - tail current after release and after a supply ramp
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000

The quad's planted layout fault is caught by LVS. The bias rows read every
tail through its own source. The loop benches of the tail servo and the
threshold loop break their loops inside the bias, so they hold a copy of the
bias schematic and do not see its layout.

.. list-table::
   :header-rows: 1

   * - Quad
     - LO buffer
     - Transconductor
   * - .. image:: plots/layout_okemira_quad.png
     - .. image:: plots/layout_okemira_lobuf.png
     - .. image:: plots/layout_okemira_gm.png
   * - IF amplifier
     - CMFB
     - Bias
   * - .. image:: plots/layout_okemira_ifamp.png
     - .. image:: plots/layout_okemira_cmfb.png
     - .. image:: plots/layout_okemira_bias.png

.. image:: plots/layout_okemira_iq_bias.png

The last picture is the bias of the quadrature version. The pictures are made
by doc/plots/plot_layout.py (``make layout-plots``).

Quadrature version
------------------

The quadrature version, okemira_iq, gives I and Q outputs at 2 MHz for an
image-reject receiver. Two of the mixer's signal chains share the RF pins,
each with its own transconductor, transformer, quad, LO buffer, IF amplifier
and CMFB, and one bias serves both. One vbgm feeds both transconductors, and
the bias has four tail sinks under one tail servo that senses the mean of all
four tails. Each chain keeps the mixer's cells and sizes, so each output has
the mixer's gain, gain drop and compression.

.. list-table:: Pins of the quadrature version
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply, ground
     - 1.08 to 1.32 V
   * - rfp, rfn
     - input
     - RF at 2.45 GHz from 100 ohm differential, into both transconductors
   * - loip, loin
     - input
     - I LO at 2.448 GHz, 150 to 300 mV differential peak, 100 ohm differential
   * - loqp, loqn
     - input
     - Q LO, as the I LO but lagging it by 90 degrees
   * - ifip, ifin, ifqp, ifqn
     - output
     - I and Q outputs at 2 MHz, each pair into 10 kohm and 1 pF

With the RF above the LO and Q's LO lagging I's, Q's output leads I's by 90
degrees for the wanted tone and lags it for the image. The image rejection is
what an ideal 90 degree combination of the outputs gives,
IRR = (1 + 2g cos theta + g^2) / (1 - 2g cos theta + g^2), from the Q over I
amplitude ratio g and the phase error theta of the tone. The rejection bench
drives the image tone at 2.446 GHz, because errors in the RF and LO paths
change sign between the sidebands. Read that way, the figure agrees with the
directly measured image response within 0.09 dB, where the wanted tone missed
it by up to 1.9 dB. A circuit that selects the image reads a negative figure.

The rows are the project's own, judged by ``signoff run
signoff/okemira_iq.toml`` at the mixer's three corners with every drawn cell
extracted, okemira_iq_bias included. The figures come from the CI run of
commit f52465a.

.. list-table:: Quadrature version at the corners
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - conversion gain, I and Q
     - at least 8 dB
     - 13.05, 13.05 dB
     - 12.16, 12.16 dB
     - 12.80, 12.79 dB
   * - gain drop, 300 to 150 mV LO, I and Q
     - at most 1.5 dB
     - 0.44, 0.44 dB
     - 0.31, 0.30 dB
     - 0.89, 0.90 dB
   * - input 1 dB compression, I and Q
     - at least -18 dBm
     - -12.28, -12.28 dBm
     - -12.11, -12.09 dBm
     - -12.62, -12.62 dBm
   * - power, LO and RF applied
     - at most 24 mW at tt
     - 20.93 mW
     - 13.56 mW
     - 31.09 mW
   * - image rejection, nominal
     - at least 40 dB
     - 68.33 dB
     - 69.09 dB
     - 62.78 dB
   * - tail servo phase margin at -40 and 85 C
     - at least 45 degrees
     - 70.2, 75.3
     - 71.5, 75.9
     - 69.1, 74.9

The 16 fixed mismatch samples at tt read 38.00 to 50.94 dB of rejection
(standard deviation 4.2 dB) against at least 30 dB in each. Their Q over I
gain spans -0.17 to +0.21 dB and their phase error -0.51 to +0.42 degrees.
The samples draw their mismatch per device instance, so they differ from the
samples of the runs on schematic cells, whose worst read 35.46 dB. The tail
servo bench breaks its loop in a copy of the bias schematic.
The floorplan is symmetric but for the LO pin routes, so the nominal row
checks the sideband and the I/Q wiring rather than matching. The stepped
bench's readings lie within 0.02 dB of separate runs at tt on the drawn core
(``make iq-checks`` on commit f52465a), and within 0.01 dB on schematic cells
(commit 7928d65).

The transformers are ideal lumped models with no mismatch of their own, so
the rejection was also run with chain Q's secondary 1 % larger and with Q's
LO lagging I's by 91 and 92 degrees (``make iq-sensitivity`` on commit
f52465a, on the drawn core).

.. list-table:: Image rejection against winding and LO phase errors
   :header-rows: 1

   * - Corner
     - Nominal
     - Winding 1 % larger
     - LO lag 91 degrees
     - LO lag 92 degrees
   * - tt
     - 68.33 dB
     - 41.32 dB
     - 41.34 dB
     - 35.38 dB
   * - slow
     - 69.09 dB
     - 42.07 dB
     - 41.56 dB
     - 35.42 dB
   * - fast
     - 62.78 dB
     - 44.30 dB
     - 40.71 dB
     - 35.11 dB

The planted fault, the Q LO pins swapped at the Q LO buffer, selects the
image, and the nominal rejection reads -69.18, -69.22 and -63.12 dB at tt,
slow and fast (CI run of commit f52465a).

With 2 degrees of LO phase error alone the rejection falls below 40 dB, so
the quadrature source must hold its phase within about 1 degree. At ss and
ff, 1.08 V, 85 C (``make iq-crossings`` on commit 7928d65) the gain is 10.28
and 11.31 dB and the gain drop 0.98 and 1.31 dB on the worse output. The
specification bounds power at the typical corner only.

Open items
----------

signoff/pending lists what is not met. At the crossings where the process
and the resistor case move apart, the transconductor's gm leaves its 10 %
window (10.15 to 14.26 mS), and the on-switch's saturation margin read from
node voltages is -0.030 V at ff, 1.08 V, 85 C with a 300 mV LO and RF at
-18 dBm (both from ``make crossings`` on commit 7c3510d, on the drawn core).
CI took 26.9 to 30.3 minutes in three runs of the same netlists and benches
against its 30 (27.8 minutes in the CI run of commit f52465a), and the
configurations take 7,890 and 2,967 s of CPU run alone, against 8,000 and
4,000 s (CPU time of the sign-off); signoff/pending keeps the CI time.
Every locked row holds at every crossing where it was measured.
