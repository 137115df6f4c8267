Quadrature rejection against winding and LO phase errors
========================================================

The image rejection of the quadrature version rests on how well chain I and
chain Q match. The transformers are ideal lumped models with no mismatch of
their own, and the bench drives the two LO pairs exactly 90 degrees apart, so
the nominal rejection reads the solver's floor. This page gives the rejection
with one winding of chain Q's transformer 1 % larger and with Q's LO lagging
I's by 91 and by 92 degrees, at the three corners of the mixer. The rejection
is stated as the project's own rows state it, as an ideal 90 degree
combination of the I and Q outputs would give it, from the Q over I amplitude
ratio and the phase error of the image tone (phi_Q - phi_I + 90 degrees). A
phase error of 1 degree alone gives 41.2 dB and 2 degrees 35.1 dB.

Running the sensitivity
-----------------------

You can repeat every run with ``make iq-sensitivity``, which takes about
12 minutes on two cores and is not part of CI. It uses benches/iq_extra.toml,
which includes the quadrature configuration and adds the benches below, and
writes its runs into build/iq_extra.

.. list-table::
   :header-rows: 1

   * - Bench
     - Setting
     - What it gives
   * - iq_winding
     - winding = 1.01, tt
     - the check that alter scales the secondary with its couplings kept
   * - iq_skew
     - as set in the deck
     - the nominal rejection
   * - iq_skew
     - ``--at winding=1.01``
     - both halves of chain Q's secondary 1 % larger
   * - iq_skew
     - ``--at qlag=91,92``
     - Q's LO lagging I's by 91 and by 92 degrees

The bench iq_skew is a copy of the rejection bench with two parameters,
winding (1 by default) and qlag (90 by default), and the rejection bench's
post script reads its waveform file. tests/test_iq_skew_copy.py checks that
it stays a copy apart from those settings. qlag sets the phase of Q's LO
sources. winding scales ls1 and ls2 of chain Q's transformer (xdut.xxfmrq)
with ``alter`` in the control block, before the transient starts, so the
coupling factors stay as they are and the mutual inductances follow the new
values. The bench prints the scaled inductance over chain I's as
winding_q1 and winding_q2, which read 1.01 in every winding run.

Checking the scaled winding
---------------------------

ngspice recomputes the mutual inductances from the altered inductors when the
analysis starts. The bench iq_winding shows it on the transformer alone: it
drives the product transformer, the same transformer altered as iq_skew
alters it, a copy written with the scaled secondary, and a copy whose
couplings are lowered so that the mutual inductances keep their old values.
Its rows in benches/iq_extra.toml require the altered transformer to equal
the scaled copy and to differ from the copy with the old mutual inductances.

.. list-table:: iq_winding at tt, commit 842ae3e
   :header-rows: 1

   * - Altered transformer against
     - Transient, over the peak
     - 1 to 4 GHz, relative
   * - the copy with the scaled secondary
     - 7.0e-14
     - 1.7e-15
   * - the copy with the old mutual inductances
     - 5.5e-3
     - 5.3e-3
   * - the product transformer, unchanged
     - 5.2e-3
     - 6.3e-3

The whole circuit was checked once as well. iq_skew with winding = 1.01 at tt
was compared with a copy of the quadrature top level whose chain Q uses the
scaled transformer copy, run with no alter. The two runs wrote the same
waveform file to the last digit, and both read 41.93 dB (wanted tone, commit
842ae3e).

Results
-------

Every figure below comes from ``make iq-sensitivity`` on commit 66e2f79,
whose rejection bench drives the image tone at 2.446 GHz as the CI rows do,
with the quads and the LO buffers simulated from their merged extracted
netlists. Each run is 0.3 us of transient, read from 0.1 to 0.3 us. The
nominal column is iq_skew at its default settings. The rejection bench itself
reads 64.85, 67.77 and 63.36 dB at tt, slow and fast on the same commit. Near
the solver's floor, writing Q's LO as a shifted sine instead of a cosine
moves the figure by up to 0.4 dB. The skewed runs lie far from that floor.

.. list-table:: Image rejection (dB)
   :header-rows: 1

   * - Corner
     - Nominal
     - Winding 1 % larger
     - LO lag 91 degrees
     - LO lag 92 degrees
   * - tt
     - 65.18
     - 41.50
     - 41.32
     - 35.33
   * - slow
     - 67.77
     - 42.44
     - 41.53
     - 35.37
   * - fast
     - 63.42
     - 44.42
     - 41.00
     - 35.15

.. list-table:: Q over I gain (dB) and phase error (degrees) of the image tone
   :header-rows: 1

   * - Corner
     - Nominal
     - Winding 1 % larger
     - LO lag 91 degrees
     - LO lag 92 degrees
   * - tt
     - -0.010, 0.000
     - -0.032, 0.941
     - -0.008, -0.983
     - -0.005, -1.961
   * - slow
     - 0.005, 0.034
     - -0.047, 0.810
     - 0.003, -0.961
     - 0.001, -1.953
   * - fast
     - 0.001, -0.077
     - 0.011, 0.685
     - 0.006, -1.021
     - 0.009, -2.001

A secondary 1 % larger tunes chain Q about 0.5 % lower, which moves its
image tone 0.69 to 0.94 degrees and its gain by 0.05 dB at most. The winding
error is worth somewhat less than 1 degree of LO phase, and the rejection
stays above 41 dB at every corner. An LO phase error reaches the IF tone
almost whole (0.96 to 1.02 degrees for each degree), so the rejection follows
the ideal 41.2 and 35.1 dB within 0.35 dB. Both errors lie in the paths ahead
of the IF, so the image tone reads them with the opposite sign to the wanted
tone. Read on the wanted tone (benches of commit 842ae3e), the same cases gave
41.93 to 43.39 dB with the winding 1 % larger, 41.02 to 41.48 dB at 91 degrees
and 35.12 to 35.48 dB at 92 degrees. With 2 degrees of LO phase error alone,
the rejection is below the 40 dB of the nominal row at every corner, though
above the 30 dB that the mismatch row asks of each sample.

On the drawn core
-----------------

``make iq-sensitivity`` on commit f52465a ran the same settings with every
block but the transformer simulated from its merged extraction, both bias
cells included (the drawn core of the CI runs). The alter check holds
(tran_error 7.0e-14, ac_error 1.7e-15, the coupling kept at 0.0053). The
nominal column reads the rejection bench's own figures of the CI run of
commit 8a9e2b1 to the second decimal.

.. list-table:: Image rejection on the drawn core (dB)
   :header-rows: 1

   * - Corner
     - Nominal
     - Winding 1 % larger
     - LO lag 91 degrees
     - LO lag 92 degrees
   * - tt
     - 68.33
     - 41.32
     - 41.34
     - 35.38
   * - slow
     - 69.09
     - 42.07
     - 41.56
     - 35.42
   * - fast
     - 62.78
     - 44.30
     - 40.71
     - 35.11

.. list-table:: Q over I gain (dB) and phase error (degrees) of the image tone, drawn core
   :header-rows: 1

   * - Corner
     - Nominal
     - Winding 1 % larger
     - LO lag 91 degrees
     - LO lag 92 degrees
   * - tt
     - -0.007, -0.009
     - -0.028, 0.967
     - -0.005, -0.982
     - -0.001, -1.950
   * - slow
     - 0.004, 0.029
     - -0.045, 0.853
     - 0.003, -0.957
     - 0.002, -1.942
   * - fast
     - 0.000, -0.083
     - 0.011, 0.695
     - 0.004, -1.056
     - 0.008, -2.011

Against the extracted core of commit 66e2f79, the skewed figures moved by at
most 0.37 dB (the winding at slow), and each phase error by at most 0.05
degrees. The nominal figures, which read the drawn cells' small asymmetries
near the solver's floor, rose by 3.2 and 1.3 dB at tt and slow and fell by
0.6 dB at fast. The winding
1 % larger still leaves 41.3 dB or more, and 1 degree of LO phase 40.7 dB or
more, at every corner.

Reading the waveforms
---------------------

The waveforms of every iq_skew run of commit 842ae3e, with the wanted tone,
were read before its figures were taken.
Over 0.1 to 0.3 us the quad gates swing 513 mV at tt, 464 mV at slow and 550
mV at fast on both chains, and Q's gates lag I's by 90.00 (+-0.01) degrees
in the nominal and winding runs, and by 91.00 and 92.00 (+-0.01) degrees in
the LO runs. I - jQ rotates at +2 MHz, the wanted tone, from 0.04 us on, and
its magnitude ripples at 4 MHz by the amount that the image leaves (0.8 % at
tt with the winding 1 % larger, for 42 dB).

Runs
----

The CPU time of a run is the time from its deck being written to its post
script's log, with a core of its own (two runs side by side on the 8-core
machine), in the wanted-tone runs of commit 842ae3e. The commands took
1,483 s of CPU in all by ``/usr/bin/time``. The image-tone runs simulate the
same 0.3 us.

.. list-table::
   :header-rows: 1

   * - Bench
     - Setting
     - tt
     - slow
     - fast
   * - iq_skew
     - nominal
     - 100 s
     - 95 s
     - 103 s
   * - iq_skew
     - winding = 1.01
     - 104 s
     - 99 s
     - 110 s
   * - iq_skew
     - qlag = 91
     - 91 s
     - 91 s
     - 108 s
   * - iq_skew
     - qlag = 92
     - 90 s
     - 90 s
     - 111 s
   * - iq_winding
     - winding = 1.01
     - under 1 s
     -
     -

The rejection bench's own runs took 87, 86 and 106 s at tt, slow and fast,
and the whole-circuit check of the scaled winding one more run of 91 s at tt.
Mismatch samples of the skewed settings were not run.
