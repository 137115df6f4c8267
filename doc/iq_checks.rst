Quadrature benches and their checks
===================================

The quadrature version is judged by two benches of its own in
signoff/okemira_iq.toml. The stepped bench, benches/iq_convert.sp, runs one
transient a corner that settles once and then steps the RF level and the LO
amplitude, so that one run gives the gain of each output and the power at
200 mV LO, an RF ladder for the input 1 dB compression, and the gain at 300 and
at 150 mV LO. The rejection bench, benches/iq_reject.sp, runs 0.3 us with a
-30 dBm tone at the image, 2.446 GHz, and a 200 mV LO, and is run nominal at
every corner and with 16 fixed mismatch samples at tt. The planted fault swaps the Q LO pins
at the Q LO buffer and aims at the nominal rejection row.

Each run is checked in this document against runs that read the same figures
the slow way. You can repeat those runs with ``make iq-checks``, which uses the
benches of benches/iq_checks.toml. They are not part of CI.

Reading the outputs
-------------------

Every window is 0.2 us, two fifths of the 2 MHz period, so the tone cannot be
read by a DFT. It is fitted by least squares as the sidebands of the complex
signal I - jQ. For the wanted tone, Q leads I by 90 degrees, so I - jQ rotates
at +2 MHz, and its component at -2 MHz is what an ideal 90 degree combination
leaves of the image. The third harmonic of each output falls at -6 MHz and the
fifth at +10 MHz, because harmonic n of Q leads that of I by n times 90
degrees, and these are fitted beside the two sidebands. The I and Q phasors are
then recovered from the two sidebands.

Fitting I and Q apart leaves each harmonic, some 55 dB down at -30 dBm, as a
tone error that differs between the outputs with their phase in the window.
On a stand-in of two identical mixers the rejection then read 51 dB, the gains
of the two outputs moved by up to 0.08 dB as the window slid, and in the ladder
a compressed output moved by several dB. From the sidebands the same stand-in
reads 72 dB, which is the bench's floor, and every gain stays within 0.01 dB
as the window slides.

The RF at the pins is read by a DFT over the whole RF periods of the window.
The sources start from zero over 20 ns, because a sine switched on at full
amplitude leaves a DC kick on each coupling MIM that decays into the IF
outputs.

Stepped bench
-------------

.. list-table:: Timeline of the stepped bench
   :header-rows: 1

   * - From
     - LO
     - RF
     - Settling
     - Window
     - Outlasts
   * - 0
     - 200 mV
     - -30 dBm
     - 0.15 us
     - 0.15 to 0.35 us
     - LO buffer bias, 46 ns open loop, and gate MIM into 10 kohm, 26 ns
   * - 0.35 us
     - 200 mV
     - -13 dBm
     - 0.08 us
     - 0.43 to 0.63 us
     - input MIM into the gate bias, 16 ns
   * - 0.63 us
     - 200 mV
     - -10 dBm
     - 0.08 us
     - 0.71 to 0.91 us
     - input MIM into the gate bias, 16 ns
   * - 0.91 us
     - 300 mV
     - -30 dBm
     - 0.15 us
     - 1.06 to 1.26 us
     - LO buffer bias and gate MIM
   * - 1.26 us
     - 150 mV
     - -30 dBm
     - 0.15 us
     - 1.41 to 1.61 us
     - LO buffer bias and gate MIM

The LO buffer's drain-sensing bias needs 0.15 us after an LO step for
0.05 dB. The tail servo with its four sinks crosses over at 17 to 32 MHz
(iq_tailloop bench in the sign-off run below, every corner at -40 and 85 C) and
the CMFB at 21 to 29 MHz (the mixer's stability bench at tt), so both settle
within a few ns of every step. The compression point is interpolated between the ladder
steps as the mixer's p1db bench does it, from the gain at -30 dBm, and a chord
between steps reads it low. If an output loses less than 1 dB at -10 dBm, the
bench prints -10 dBm as a lower bound.

.. list-table:: Stepped bench at the corners (benches of commit 7928d65)
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - slow
     - fast
   * - gain I, Q
     - at least 8 dB
     - 13.06, 13.06 dB
     - 12.10, 12.10 dB
     - 12.82, 12.82 dB
   * - gain drop I, Q, 300 to 150 mV LO
     - at most 1.5 dB
     - 0.50, 0.50 dB
     - 0.36, 0.35 dB
     - 0.91, 0.94 dB
   * - input 1 dB compression I, Q
     - at least -18 dBm
     - -12.33, -12.32 dBm
     - -12.08, -12.07 dBm
     - -12.66, -12.68 dBm
   * - power, LO and RF applied
     - at most 24 mW at tt
     - 20.93 mW
     - 13.56 mW
     - 31.09 mW
   * - nominal rejection, wanted tone
     - at least 40 dB
     - 70.5 dB
     - 59.0 dB
     - 66.9 dB

The figures come from ``signoff sim signoff/okemira_iq.toml iq_convert --corner
tt,slow,fast`` and ``signoff sim signoff/okemira_iq.toml iq_reject --corner
slow,fast --samples 0`` on the benches and circuit of commit 7928d65, and the
tt rejection from the mismatch run below. A ``signoff run
signoff/okemira_iq.toml`` whose inputs all match commit 7928d65 ended SIGNOFF
PASS with the same figures. The power row binds at tt only, so the 31.09 mW at
fast is no miss.

The floorplan is symmetric but for the LO pin routes, so the nominal rejection
is close to the bench's floor. It checks the sideband and the I/Q wiring
rather than matching. These nominal figures were read on the wanted tone. The
rejection bench now drives the image tone (see Image response measured
directly), and reads 64.85, 67.77 and 63.36 dB at tt, slow and fast
(``signoff sim signoff/okemira_iq.toml iq_reject --corner tt,slow,fast
--samples 0`` on commit 66e2f79).

Stepped against separate runs
-----------------------------

The iq_plain bench (benches/iq_plain.sp) runs the circuit once for each
setting of the stepped bench, each run settling for 0.2 us and read by a DFT
over one whole 2 MHz period. Its post script applies the stepped bench's
compression rule to its own ladder.

.. list-table:: Stepped and separate runs at tt (benches of commit 7928d65)
   :header-rows: 1

   * - Figure
     - Stepped, I and Q
     - Separate, I and Q
     - Largest difference
   * - gain at 200 mV LO
     - 13.062, 13.059 dB
     - 13.060, 13.060 dB
     - 0.002 dB
   * - gain at 300 mV LO
     - 13.187, 13.184 dB
     - 13.186, 13.185 dB
     - 0.002 dB
   * - gain at 150 mV LO
     - 12.690, 12.685 dB
     - 12.689, 12.689 dB
     - 0.004 dB
   * - gain at -13 dBm
     - 12.437, 12.440 dB
     - 12.440, 12.440 dB
     - 0.003 dB
   * - gain at -10 dBm
     - 11.341, 11.333 dB
     - 11.339, 11.340 dB
     - 0.007 dB
   * - input 1 dB compression
     - -12.33, -12.32 dBm
     - -12.32, -12.32 dBm
     - 0.009 dB
   * - power
     - 20.934 mW
     - 20.933 mW
     -

Every stepped reading lies within 0.01 dB of its separate run, inside the
0.05 dB allowed.

Mismatch
--------

.. list-table:: Rejection of the 16 fixed mismatch samples at tt, image tone (commit 66e2f79)
   :header-rows: 1

   * - Samples
     - Rejection
   * - 1 to 4
     - 42.64, 47.64, 45.99, 38.22 dB
   * - 5 to 8
     - 47.52, 42.26, 56.58, 47.04 dB
   * - 9 to 12
     - 38.07, 35.46, 54.86, 41.97 dB
   * - 13 to 16
     - 38.73, 39.89, 41.11, 52.01 dB

The least is 35.46 dB (sample 10), 5.5 dB above the row's 30 dB, and the
standard deviation is 6.2 dB. The gain ratio spans -0.29 to +0.21 dB and the
phase error -0.55 to +0.53 degrees, from ``signoff sim signoff/okemira_iq.toml
iq_reject --corner tt --samples 16`` on commit 66e2f79. Read on the wanted
tone with the bench of commit 3f7f310, the same samples gave 35.19 to
52.99 dB.

Image response measured directly
--------------------------------

A rejection read from the wanted tone alone is exact only when the gain and
phase errors lie in the IF path, because errors in the RF and LO paths change
sign between the sidebands. The iq_image bench
(benches/iq_image.sp) checks it. It runs the rejection bench once with the
wanted tone and once more with the tone at the image, 2.446 GHz, and prints
three figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - irr_wanted_db
     - the CI figure, from the wanted tone's gain ratio and phase error
   * - irr_direct_db
     - the wanted tone's gain through the combination I - jQ over the image
       tone's gain through it, both referred to the pins
   * - irr_image_db
     - the image run alone, from the image tone's gain ratio and phase error
       against Q lagging I by 90 degrees

Samples 1 to 4 were run at each corner with ``signoff sim
benches/iq_checks.toml iq_image --corner CORNER --samples 4`` on the circuit
of commit 7928d65. Those that read 35 to 45 dB are samples 1 and 4 at every
corner.

.. list-table:: Rejection from the wanted tone, the image measured directly and the image run alone
   :header-rows: 1

   * - Corner, sample
     - Wanted tone
     - Direct
     - Image run
     - Wanted less direct
     - Image run less direct
   * - tt, 1
     - 41.19 dB
     - 42.61 dB
     - 42.64 dB
     - -1.41 dB
     - 0.03 dB
   * - tt, 4
     - 37.56 dB
     - 38.21 dB
     - 38.22 dB
     - -0.65 dB
     - 0.02 dB
   * - slow, 1
     - 41.76 dB
     - 39.83 dB
     - 39.92 dB
     - 1.93 dB
     - 0.09 dB
   * - slow, 4
     - 38.03 dB
     - 36.67 dB
     - 36.76 dB
     - 1.35 dB
     - 0.09 dB
   * - fast, 1
     - 42.77 dB
     - 42.77 dB
     - 42.77 dB
     - 0.00 dB
     - 0.00 dB
   * - fast, 4
     - 39.47 dB
     - 39.93 dB
     - 39.91 dB
     - -0.45 dB
     - -0.02 dB

Outside that range, samples 2 and 3 read 0.76 and 0.42 dB from the direct
figure at tt, 3.85 and 0.15 dB at slow, and 0.65 and 1.85 dB at fast, and the
image run alone stays within 0.07 dB.

The wanted-tone figure does not hold to the direct figure within 1 dB. It reads
1.41 dB low at tt and 1.93 and 1.35 dB high at slow, which overstates the
rejection.
The split into paths shows why. In sample 1 at tt the wanted tone reads a
phase error of +0.20 degree and the image tone -0.14 degree, so about
0.17 degree lies in the RF and LO paths and 0.03 degree in the IF path, and the
gain ratio also moves from 0.148 to 0.126 dB between the tones. The image run
alone agrees with the direct figure within 0.09 dB in all twelve samples, at
the CPU of one rejection run. It refers the image response to the image tone's
own gain through the combination that passes it, which stands in for the wanted
tone's gain and differs from it by the RF response over 4 MHz (0.03 dB in
sample 1 at tt).

The rejection bench of CI therefore drives the image tone and reads the
image run's figure (commit 66e2f79). On the same samples at tt it reads 42.64
and 38.22 dB, against 42.61 and 38.21 dB measured directly.
benches/iq_checks.toml holds both agreements as rows over samples 1 to 4. The
one on the image run binds, and the one on the wanted tone is a stretch row,
so that ``make iq-checks`` passes while it prints the miss.

On the drawn core
-----------------

``make iq-checks`` on commit f52465a repeated both checks with every block
but the transformer simulated from its merged extraction, both bias cells
included (the drawn core of the CI runs).

.. list-table:: Rejection from the wanted tone, the image measured directly and the image run alone, drawn core
   :header-rows: 1

   * - Corner, sample
     - Wanted tone
     - Direct
     - Image run
     - Image run less direct
   * - tt, 1
     - 48.88 dB
     - 49.39 dB
     - 49.39 dB
     - -0.006 dB
   * - tt, 2
     - 47.55 dB
     - 47.01 dB
     - 47.00 dB
     - -0.011 dB
   * - tt, 3
     - 41.89 dB
     - 44.07 dB
     - 44.08 dB
     - 0.010 dB
   * - tt, 4
     - 39.99 dB
     - 40.50 dB
     - 40.51 dB
     - 0.009 dB
   * - slow, 1
     - 49.67 dB
     - 49.78 dB
     - 49.86 dB
     - 0.072 dB
   * - slow, 2
     - 50.69 dB
     - 46.58 dB
     - 46.64 dB
     - 0.064 dB
   * - slow, 3
     - 43.22 dB
     - 42.92 dB
     - 42.98 dB
     - 0.065 dB
   * - slow, 4
     - 39.63 dB
     - 38.35 dB
     - 38.43 dB
     - 0.077 dB
   * - fast, 1
     - 49.79 dB
     - 49.69 dB
     - 49.65 dB
     - -0.040 dB
   * - fast, 2
     - 48.35 dB
     - 49.58 dB
     - 49.54 dB
     - -0.040 dB
   * - fast, 3
     - 41.81 dB
     - 42.20 dB
     - 42.18 dB
     - -0.015 dB
   * - fast, 4
     - 41.96 dB
     - 42.16 dB
     - 42.12 dB
     - -0.031 dB

The samples are other draws than on the extracted core, because the drawn
cells hold other devices. Those that read 35 to 45 dB measured directly are
samples 3 and 4 at every corner, and in all twelve the image run agrees with
the direct figure within 0.08 dB, against the 1 dB of the binding row. The
wanted tone alone misses by up to 4.11 dB (slow, sample 2), and its stretch
row prints the miss, as before.

.. list-table:: Stepped and separate runs at tt, drawn core
   :header-rows: 1

   * - Figure
     - Stepped, I and Q (sign-off run of commit 0a2ad24)
     - Separate, I and Q
     - Largest difference
   * - gain at 200 mV LO
     - 13.048, 13.046 dB
     - 13.044, 13.045 dB
     - 0.004 dB
   * - gain at 300 mV LO
     - 13.130, 13.130 dB
     - 13.131, 13.130 dB
     - 0.002 dB
   * - gain at 150 mV LO
     - 12.691, 12.692 dB
     - 12.693, 12.695 dB
     - 0.003 dB
   * - gain at -13 dBm
     - 12.440, 12.444 dB
     - 12.442, 12.443 dB
     - 0.002 dB
   * - gain at -10 dBm
     - 11.342, 11.329 dB
     - 11.344, 11.346 dB
     - 0.017 dB
   * - input 1 dB compression
     - -12.28, -12.28 dBm
     - -12.26, -12.26 dBm
     - 0.016 dB
   * - power
     - 20.933 mW
     - 20.932 mW
     -

Every stepped reading of the drawn core lies within 0.02 dB of its separate
run (iq_plain at tt), inside the 0.05 dB
allowed.

Planted fault
-------------

With tests/faults/iq_lo_swap.patch applied, Q's LO leads I's and the outputs
select the image. The rejection bench reads -71.0 dB at tt (``signoff sim`` of
a patched copy of the top level in a scratch configuration, circuit of commit
7928d65), and the fault run of the sign-off above read -71.0, -58.9 and
-67.2 dB at tt, slow and fast, so the nominal rejection row fails at every
corner. With the rejection read on the image tone, the fault run of the CI run
of commit 8ecb50e reads -66.07, -67.38 and -65.84 dB.

CPU time
--------

Each figure is the user CPU time that ``/usr/bin/time`` reported for the
``signoff sim`` command, divided by its runs. The machine was shared with
other simulations, and a rejection run took 95 s of CPU in a quiet hour against
up to 127 s in a busy one, so the figures err high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs measured
     - CPU a run
   * - iq_convert
     - 1.61 us
     - 3 (tt, slow, fast)
     - 539 s
   * - iq_reject
     - 0.3 us
     - 17 (tt nominal and 16 samples)
     - 95 s
   * - iq_reject
     - 0.3 us
     - 2 (slow, fast, a busier machine)
     - 122 s
   * - iq_reject, fault in
     - 0.3 us
     - 1 (tt)
     - 96 s
   * - iq_image
     - 2 x 0.3 us
     - 12 (4 samples at each corner)
     - 236 s
   * - iq_plain
     - 5 x 0.7 us
     - 1 (tt)
     - 1,432 s

The signal benches of the configuration then take 3 stepped runs (1,617 s),
3 nominal and 16 mismatch rejection runs (about 1,810 s) and 3 fault runs
(about 290 s), some 3,710 s, which leaves about 290 s of the 4,000 s budget for
the bias benches of the same configuration. The stepped bench costs about
335 s of CPU per simulated microsecond.

What was not run
----------------

The whole configuration was not timed as one command here. The mismatch run
covers tt only, as its row does, and the image check covers samples 1 to 4.
The CPU figures above are of the wanted-tone bench. The image-tone bench
runs the same circuit for the same 0.3 us.
