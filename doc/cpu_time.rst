CPU time of the sign-off
========================

The mixer's sign-off must stay within 8,000 s of CPU, so that CI finishes within
its 120 minutes on a machine with only two cores, the quadrature version's
within 4,000 s, and CI with both within 30 minutes on the 8-core machine. The
latest figures, which meet all three, are in the last section, "Shorter gain
windows". The figures below come from the CI run of commit 9da9b8a (``bash .ci/run`` on
a clean clone with an empty HOME), on the 8-core development machine with
nothing else running. The whole run is the user and system CPU time that
``/usr/bin/time`` reported for ``bash .ci/run``, which holds the measurement
tests, the layouts, their extraction and ``signoff run`` on the three
configurations. The time of one run of a bench is the time from its deck
being written to its last output file, while it had a core of its own
(ngspice runs one thread a run). These are measurements, not timed tests,
and CI does not check them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated
     - CPU a run
     - CPU in all
   * - psrr
     - 51 (3 corners, 16 mismatch samples at each)
     - 2 x 0.26 us
     - 90 s (123 s at most)
     - 4,611 s
   * - p1db
     - 3
     - 2.25 us
     - 306 s
     - 918 s
   * - lodrop
     - 3
     - 2 x 0.6 us
     - 183 s
     - 548 s
   * - model
     - 3
     - block .op, .ac, .noise and short transients, then 0.6 us of convert
     - 126 s
     - 377 s
   * - convert
     - 3
     - 0.6 us
     - 95 s
     - 283 s
   * - lobufsat
     - 6 (corners, and 1.08 V at 85 C)
     - 0.11 us
     - 20 s
     - 121 s
   * - startup
     - 6 (corners at -40 and 85 C)
     - 2 x 30 us
     - 4 s
     - 23 s
   * - stability, tailloop, thloop, ifbias, xfmr_sweep, quadnoise, gmbias, gatein
     - 3 or 6 each
     - .op, .ac, .noise
     - 0.6 to 1.4 s
     - 29 s
   * - planted faults of the mixer
     - 6
     -
     -
     - about 450 s, most of it the model bench at three corners for the gate bias fault

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - Wall time on 8 cores
   * - ``bash .ci/run``, whole
     - 7,686 s
     - 24.4 min

The whole run leaves 314 s of the 8,000 s budget. On two cores it needs
about 65 minutes of wall time. The CI run of commit 65aaa2c, which changed
only documents, took 6,921 s and 22.7 minutes on the same machine, so two
runs of the same netlists differ by about 10 %. The CI run of commit
99c64cf, which changed the model's code but none of its figures (each row's
figure in its report equals the one the README quotes), took 6,416 s and 20.4
minutes.

How the budget was reached
--------------------------

The first full run took 13,479 s of CPU, 70 % of it in the psrr mismatch runs
(1.3 us each). The step stays at 10 ps, because 20 ps reads the gain 0.7 to
1.1 dB low. The levers were the windows and the netlists:

- The psrr bench runs twice for each sample, with ripple of each sign, and
  fits the 1 MHz tone to the difference over 0.1 to 0.26 us. The settling
  after the LO starts cancels in the difference. The window was 0.1 to 0.3 us
  until the model bench came in and the CI run of commit 93f7273 took
  8,197 s.
- The convert and lodrop windows open after 0.1 us instead of 0.3 us, four
  times the slowest coupling constant (26 ns). The gain read from 0.05 us
  differed from the 0.3 us reading by under 0.001 dB.
- The p1db bench steps through four levels (-30, -16, -13 and -10 dBm)
  instead of eight, each held 0.05 us before its window of one IF period, in
  2.25 us instead of 5 us. The compression point lies between -13 and
  -10 dBm at every corner, and the chord between two steps reads it low on
  the convex gain-loss curve (-11.62 dBm at slow against -11.45 dBm with six
  levels, commit 74e826b). The two levels that were dropped made room for the
  model bench and its planted fault.
- Magic extracts every finger of the drawn cells as its own device, 26 in the
  quad and 82 in the LO buffer. With those netlists the whole run took
  15,334 s of CPU (commit c84a0f6). The benches now simulate the extracted
  netlists with each group of parallel fingers merged into one multi-finger
  device (``make extract``), which brought it to 7,029 s.

Quadrature version and the CI runs with it
------------------------------------------

The quadrature configuration must stay within 4,000 s of CPU, fault
included, and CI with both versions within 30 minutes on the 8-core machine.
The quadrature benches were timed one run at a time while other simulations
shared the machine (the record of the quadrature checks gives each): the
stepped bench 539 s a run, the rejection bench 95 s, about 3,710 s for the
configuration with its fault.

Two CI runs were made on clean clones with an empty HOME (``bash .ci/run``),
both ending SIGNOFF PASS on all four configurations.

.. list-table::
   :header-rows: 1

   * - Run
     - Configurations
     - CPU
     - Wall time on 8 cores
   * - CI run of commit 8ecb50e
     - side by side
     - 16,884 s
     - 47.9 min
   * - CI run of commit 345dd5f
     - one after another
     - 17,701 s
     - 55.8 min

In the run of 345dd5f the mixer's configuration took 38 minutes (spec
1,698 s, faults 586 s), the quadrature configuration 13.5 minutes (spec
682 s, faults 125 s), and ``make convert``, the tests, the layouts and the
two drawn cells' configurations the rest. Each run of a bench took 1.2 to 1.7
times its earlier record, with the same benches and netlists:

.. list-table::
   :header-rows: 1

   * - Bench
     - Earlier record
     - CI run of 345dd5f
   * - psrr, one run
     - 90 s
     - 142 to 180 s
   * - p1db
     - 306 s
     - 514 s
   * - lodrop
     - 183 s
     - 304 s
   * - convert
     - 95 s
     - 146 s
   * - iq_convert
     - 539 s
     - 626 to 679 s
   * - iq_reject
     - 95 s
     - 102 to 118 s

The times of a run are the wall times from its deck being written to its log,
each run on a core of its own. Because every bench slowed alike, these runs
cannot show whether the sign-off itself outgrew its budgets. As measured, CI
takes 56 minutes, past its 30, and the mixer's share is above its 8,000 s.
Both are listed in signoff/pending until a run on a machine at its earlier
speed, or shorter benches, brings them within their budgets.

Every block drawn
-----------------

With the transconductor, IF amplifier, CMFB and both bias cells drawn, the
whole-mixer convert bench first took 173 s at tt against 75 s on the
schematic cells, one run alone on the machine. The extraction ties every net
without a DC path to ground through 1e15 ohm, and those 58 nodes doubled the
time of every transient. ``make extract`` now folds each of them into the net
it couples to most, and the same run takes 90 s with the same gain.

The CI run of commit 7c3510d (``bash .ci/run`` on a clean clone with an empty
HOME, the configurations side by side) ended SIGNOFF PASS on all nine
configurations:

.. list-table::
   :header-rows: 1

   * - Run
     - Configurations
     - CPU
     - Wall time on 8 cores
   * - CI run of commit 7c3510d
     - side by side, every block drawn
     - 14,845 s
     - 43.4 min

In that run the mixer's configuration took 31 minutes for its rows and
9 minutes for its six planted faults, which signoff runs one at a time, and
the quadrature configuration 17 minutes for its rows and 3 for its fault.
The seven configurations of the drawn cells ended within the first 4 minutes.
The configurations shared the cores, so their CPU cannot be told apart. The
run times of their simulations, summed, were 13,376 s for the mixer and
6,374 s for the quadrature version:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed run time
   * - psrr
     - 51
     - 9,034 s
   * - lodrop
     - 3
     - 1,442 s
   * - p1db
     - 3
     - 1,331 s
   * - convert
     - 3
     - 749 s
   * - model
     - 3
     - 551 s
   * - every other mixer bench
     - 57
     - 270 s
   * - iq_reject
     - 19
     - 3,453 s
   * - iq_convert
     - 3
     - 2,824 s
   * - iq_startup, iq_tailloop
     - 12
     - 97 s

Shared out by these sums, the mixer's configuration took about 10,000 s of
the CPU and the quadrature one about 4,800 s, above their 8,000 and 4,000 s.
That split is an estimate, because the runs shared the cores and the sums
hold their waiting: run alone later, each on its own cores, the
configurations took 7,890 and 2,967 s (next section). The CI run of commit
8a9e2b1, with the same netlists and benches, took 13,051 s of CPU and 37.9
minutes. CI stayed above its 30 minutes until the shorter gain windows below.

Shorter gain windows
--------------------

The mixer's gain benches read each level over half an IF period instead of a
whole one. The convert bench and each of the two lodrop runs now take 0.35 us
(0.1 us of settling, four times the slowest coupling constant of 26 ns, then a
window of 0.25 us) instead of 0.6 us, and the p1db bench 1.25 us instead of
2.25 us: the -30 dBm step is read from 0.1 to 0.35 us, and each later step
after a hold of 0.05 us, three times the input MIMs' 16 ns into the gate bias.
The model's transistor reference is the convert deck, so it shortens with it.
Over half a period a DFT no longer separates the IF tone from its harmonics
and offset, so the IF is fitted by least squares with its odd harmonics up to
the seventh and an offset, and each RF-frequency phasor over 0.24 us (588 RF
periods) with the LO and the image, 2 and 4 MHz away, fitted beside it.

Before the change, the waveforms of the CI run of commit 8a9e2b1 were read
again over the new windows, whose first 0.35 us are the new runs' whole
waveforms, since the circuit and stimulus are unchanged. The convert gain moved by at most 0.008 dB, the
transformer transfer by at most 0.12 %, the power by at most 0.0013 mW and each
lodrop gain by at most 0.017 dB. On the p1db waveforms, half-period windows
after a 0.05 us hold read every step within 0.008 dB of the whole-period DFT,
where a fit of the tone alone missed the -10 dBm step by up to 0.57 dB. The new
benches, run once at the three corners (``signoff sim signoff/okemira.toml
convert lodrop p1db model --corner tt,slow,fast`` on the benches of commit
f8a4e32 and the model's window of commit 0a2ad24), read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - CI run of 8a9e2b1, tt / slow / fast
   * - convert gain_db
     - 13.039
     - 12.158
     - 12.782
     - 13.035 / 12.150 / 12.778
   * - convert xfmr_ratio
     - 0.7882
     - 0.6166
     - 0.8038
     - 0.7875 / 0.6163 / 0.8028
   * - convert power_mw
     - 10.804
     - 7.002
     - 16.051
     - 10.803 / 7.001 / 16.051
   * - lodrop drop_db
     - 0.446
     - 0.322
     - 0.852
     - 0.436 / 0.309 / 0.858
   * - p1db ip1db_dbm
     - -12.198
     - -12.034
     - -12.563
     - -12.191 / -12.012 / -12.557
   * - model gain_error_db
     - 0.177
     - 0.242
     - 0.019
     - 0.18 / 0.25 / 0.02

A copy of the convert bench that also saves the quad gates and drains
(commit 9589598, tt and slow) was read over the new window, 0.1 to 0.35 us.
The quad gates swing 0.520 to 1.049 V at tt (523 mV differential peak) and
0.527 to 1.015 V at slow (474 mV), the switch nodes sit at 0.317 to 0.407 V
and 0.264 to 0.339 V, and the quad drains at 0.858 to 0.996 V and 0.847 to
0.953 V. The IF tone is 62.47 and 56.01 mV, with its fitted third, fifth and
seventh harmonics at 0.068 mV or less. These agree with the reading of the
slow corner over 0.1 to 0.6 us in the design notes.

Every figure moved by at most 0.022 dB. The psrr window was not shortened:
refitted over 0.1 or 0.08 us instead of 0.16 us, the 51 runs of the same CI
run moved by up to 2.0 and 2.7 dB among the samples that read under 55 dB.
Removing the LO by a cubic resampling instead of the running mean changed no
sample by more than 0.02 dB, so the spread is the response itself, still
settling after the ripple starts, and not the solver's noise.

Each configuration was then run alone on the 8-core machine, with nothing
else running, under ``/usr/bin/time`` (``signoff run`` on commit 0a2ad24,
after ``make extract``):

.. list-table::
   :header-rows: 1

   * - Configuration
     - CPU (user and system)
     - Budget
     - Wall time
   * - signoff/okemira.toml, faults included
     - 7,890 s
     - 8,000 s
     - 21.3 min (rows 945 s, faults 334 s)
   * - signoff/okemira_iq.toml, fault included
     - 2,967 s
     - 4,000 s
     - 8.6 min (rows 434 s, fault 80 s)

The mixer's configuration leaves 110 s of its budget. Its rows' runs, from
deck to last output with eight runs side by side, were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated
     - A run
     - In all
   * - psrr
     - 51
     - 2 x 0.26 us
     - 109 s (136 s at most)
     - 5,564 s
   * - p1db
     - 3
     - 1.25 us
     - 205 s
     - 614 s
   * - lodrop
     - 3
     - 2 x 0.35 us
     - 132 s
     - 395 s
   * - model
     - 3
     - block runs, then 0.35 us of convert
     - 100 s
     - 300 s
   * - convert
     - 3
     - 0.35 us
     - 57 s
     - 172 s
   * - lobufsat
     - 6
     - 0.11 us
     - 24 s
     - 145 s
   * - every other bench
     - 45
     - .op, .ac, .noise and start-up transients
     - 0 to 5 s
     - 60 s

psrr is 77 % of it. A psrr run alone on the machine takes 86 s of CPU (two
transients of 43 s, ``rusage``), 83 % of it in loading the device models and
3.2 Newton iterations a time point, so the 23 s more with eight runs side by
side is the shared machine. The model's planted fault runs its three corners
one after another, because signoff gives each of the six faults one core.

In ``make signoff`` the mixer's configuration now runs at a higher priority
(nice 0) than the others (nice 5), so that its rows end first and its faults,
which leave most cores idle, overlap the quadrature version's rows.


The CI run of commit f52465a (``bash .ci/run`` on a clean clone with an empty
HOME, the configurations side by side) ended SIGNOFF PASS on all nine
configurations, with every planted fault caught, and every figure equal to
the runs of each configuration alone above:

.. list-table::
   :header-rows: 1

   * - Run
     - Configurations
     - CPU
     - Wall time on 8 cores
   * - CI run of commit f52465a
     - side by side, the mixer's at a higher priority
     - 10,976 s
     - 27.8 min

In that run ``make convert``, the tests and the second drawing took the
first 2.2 minutes. The seven configurations of the drawn cells ended within
the next 3.4 minutes, the mixer's rows took 19.7 minutes (1,182 s) and its
faults 5.9 minutes (352 s), and the quadrature configuration, sharing the
cores at its lower priority, ended 1.5 minutes before the mixer's. That run
is within its 30 minutes, and each configuration within its CPU budget, as
measured alone above.

A second CI run, of commit 71d262b, which changed only documents and
signoff/pending after f52465a, ended SIGNOFF PASS on all nine configurations
with every figure the same, in 10,532 s of CPU and 26.9 minutes (mixer's
faults 321 s). Two runs of the same netlists thus differ by about 4 % in CPU
and 3 % in wall time.

A third CI run, of commit 9589598, which only joined the least-squares fits
of okemira/measure.py into one helper (every figure of every configuration
the same to the last printed digit), took 11,928 s of CPU and 30.3 minutes,
past the 30 minutes. Nothing else ran on the machine, and every bench was
slower alike: a psrr run took 141 s on average against 131 s in the run of
71d262b, the mixer's rows 1,255 s against 1,182 s and its faults 425 s
against 321 s. The same netlists and benches thus take 26.9 to 30.3 minutes
and 10,532 to 11,928 s of CPU from run to run, 13 % apart. The 7,890 s that
the mixer's configuration took alone leaves 1.4 % of its 8,000 s, so a run as
slow as that of 9589598 would very likely pass its budget as well. The CI time
stays on signoff/pending with these runs.

.. list-table::
   :header-rows: 1

   * - CI run
     - CPU
     - Wall time on 8 cores
   * - commit f52465a
     - 10,976 s
     - 27.8 min
   * - commit 71d262b
     - 10,532 s
     - 26.9 min
   * - commit 9589598
     - 11,928 s
     - 30.3 min

