CPU time of the benches
=======================

The table gives the user CPU time of one run of each bench at the typical
corner, read with ``/usr/bin/time`` around ``signoff sim`` on the 8-core
development machine while other simulations shared it. ngspice runs one
thread a run. These are single measurements, not timed tests, and CI does not
check them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - Measured CPU
     - Budget of the architecture
   * - convert
     - 1
     - 96 to 120 s
     - 40 s
   * - lodrop
     - 1 (two transients)
     - 202 s
     - 80 s
   * - psrr
     - 1 plus 16 mismatch samples
     - about 190 s a run (3,241 s for all 17)
     - 65 s
   * - p1db
     - 1
     - 676 s
     - 250 s
   * - stability
     - 2 (-40 and 85 C)
     - 2.7 s
     - 5 s
   * - startup
     - 2 (-40 and 85 C)
     - 9.1 s
     - 20 s
   * - ifbias
     - 2 (nominal, and 1.08 V at 85 C)
     - 3.4 s
     - none
   * - xfmr_sweep, gatein, quadnoise
     - 1 each
     - 2.7, 2.4 and 3.7 s
     - none

The transient benches take two to three times their budget. The budget
scaled 50 s per simulated microsecond, and the whole circuit takes 120 to
150 s, because the step is held near 10 ps by the 2.45 GHz edges with
``reltol=1e-4``. A larger maximum step did not shorten the convert run.

The whole ``signoff run signoff/okemira.toml`` of commit c374bab took 2,187 s
of wall time and 13,479 s of CPU on 8 cores, with the three planted faults.
That is 36 minutes against the aim of 30. The whole of .ci/run on a clean
clone of commit 697c070, with the measurement tests, took 41 minutes. On a 2-core machine the same run
would need close to two hours, which is at CI's limit, so the transient
benches must become faster before CI runs on such a machine.
