Design review
=============

The plan was read by reviewers who had no part in it, before any design work,
and again after the split secondary tap and the held start-up run were added.
They worked each case by hand and ran no simulation. The table keeps what they
showed, the fix now in the design, and the test or run that covers it. The last
column says whether that test exists and has been run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - Slow corner, LO 200 mV. Windings of 4 nH tuned each on its own to
       2.45 GHz and coupled at k = 0.7 split into peaks near 1.9 and 4.3 GHz,
       so only 0.3 of the transconductor current reaches the quad and the gain
       falls to about 7 to 8 dB.
     - serious
     - The primary and secondary are tuned together as one network (primary
       MIM in the transconductor, secondary MIM in the quad).
     - ``make xfmr-sweep`` (bench xfmr_sweep at the three capacitor cases),
       and xfmr_ratio of the convert bench at every corner. In the full
       sign-off run of commit 3dece62 the averaged transfer at 2.45 GHz reads
       0.682, 0.827 and 0.826 at slow (wcs), tt and fast (bcs), with one peak
       each at 2.36, 2.47 and 2.60 GHz, the bridge included. The transient
       xfmr_ratio reads 0.610, 0.788 and 0.807.
   * - R2
     - Typical corner. A model built on the balanced switch load reads 0.6 to
       2.6 dB high, because one switch of each pair is on for most of the LO
       cycle.
     - serious
     - The model takes the switch load averaged over the LO cycle.
     - The model bench and its averaging test, run. The model averages the
       switch load over the LO cycle from 14 frozen gate offsets (263, 345
       and 208 ohm differential at tt, slow and fast, against 160 to 200 ohm
       balanced), and its gain agrees with the transistors within 0.15, 0.17
       and 0.02 dB (sign-off run of commit 3dece62). ``make model-sweep`` on
       the same commit reads the agreement within 0.3 dB at 150, 200 and
       300 mV LO at every corner. tests/test_model_gain.py checks the
       averaging against the closed form of a square-law pair.
   * - R3
     - psrr on a symmetric netlist reads the solver's floor at every corner and
       cannot fail.
     - serious
     - The fixed-seed mismatch run of 16 samples is made at every corner.
     - Row psrr_mismatch at tt, slow and fast in CI. The measurement tests
       (100 uV against 10 mV reads 40.0 dB, a missing or garbled waveform
       fails) exist and run in CI.
   * - R4
     - Fast corner, RF -18 dBm. With the output common mode at vdd - 0.4 V the
       IF pair has only 0.2 to 0.26 V across it and compresses near -24 dBm.
     - serious
     - The CMFB target is the IF pair's common source plus a shift of about
       0.4 V. The shift is a fixed fraction of the replica's headroom and
       reads 0.38 to 0.445 V over the corners.
     - Row p1db at every corner in CI. Row ifpair_margin (bench ifbias,
       Vds - Vdsat of the IF pair at least 0.19 V) at every corner. Same run: the margin reads 0.25 to 0.27 V at the
       three corners and 0.21 to 0.24 V at 1.08 V and 85 C, and p1db reads
       -11.0, -10.2 and -12.4 dBm at tt, slow and fast. At the crossings
       (make crossings on commit af0527b) p1db reads -10.2 to -12.5 dBm and
       the margin 0.209 V at worst, at ff, 1.08 V, 85 C with rppd wcs.
   * - R5
     - 1.08 V and 85 C, LO 300 mV, RF -18 dBm. Corner currents 1.3 times
       typical push the on-switch into triode at each LO peak.
     - minor
     - R_L of 450 ohm keeps the quad drain at least 0.72 V at 1.08 V and 85 C.
     - Bench quadhead (300 mV LO, RF -18 dBm, margins of every quad switch
       and tail sink) and convert, lodrop and p1db at the crossings (make
       crossings on commit af0527b, doc/crossings.rst). The switch margin
       reads -0.030 V from node voltages at ff, 1.08 V, 85 C with rppd bcs,
       about 0.03 V on the device, and stays listed in signoff/pending.
   * - R6
     - Typical and slow corners. A 1 pF input MIM against 90 to 190 fF of gate
       load gives a gate-over-pin ratio of 0.84 to 0.92.
     - minor
     - About 3 pF per side.
     - ``make gate-input`` (bench gatein at tt and slow). Same run: 0.969, 0.975 and 0.965 at tt, slow and
       fast.
   * - R7
     - Any corner. A start-up ratio between two states with the same defect
       passes a start-up leg that never turns off.
     - minor
     - The ratio's denominator is an operating point with a .nodeset at the
       designed state, and leg_fraction is held at most 0.01.
     - Rows startup and startup_leg at every corner and both temperature ends,
       and the planted fault startup_leg_stuck. Same run: current_ratio reads 1.000 and
       leg_fraction at most 4e-10 everywhere, and the faults check caught the
       stuck leg.
   * - R8
     - Slow corner. The noise budget left out the winding loss and scaled the
       later terms with a transfer of 0.6.
     - minor
     - The winding loss is a term of its own and every term uses the measured
       transfer.
     - The model prints each noise term, run. With the measured transfer
       (0.769, 0.636 and 0.781 at tt, slow and fast) the winding loss reads
       0.39, 0.31 and 0.42 of noise factor and the noise figure 10.35, 9.89
       and 11.40 dB (sign-off run of commit 3dece62). The R_L and IF
       amplifier term reads 6.7 to 9.4, above its budget of 2.0.
   * - R9
     - Typical corner, 1 MHz IF. One shared 1.2 mA tail makes the two on
       switches a differential pair for the whole LO cycle, so their flicker
       noise reaches the IF about 20 times stronger than during overlap alone,
       and a model counting overlap alone would not see it.
     - serious
     - The secondary tap is split, each half fed by its own 0.6 mA sink, and
       the halves are bridged by a 10 pF MIM.
     - Row quad_noise (bench quadnoise, LO frozen, switch output noise at
       1 MHz) at every corner, and the R1 sweep with the bridge. The model
       prints the on-state switch term through the tap at every corner
       (0.071, 0.053 and 0.115 of noise factor at tt, slow and fast, 20.4 to
       20.7 dB below one shared tail, sign-off run of commit 3dece62). In
       the same run the switch noise reads 1.76, 1.37 and 2.18 nV per root Hz
       at tt, slow and fast against 3.4. A trial run with one shared sink
       read 20.7 at tt on the first circuit.
   * - R10
     - Any corner. A 10 us supply ramp through 0.5 pF starts the reference with
       no working start-up circuit, and at 85 C leakage alone may start it.
     - serious
     - A second start-up run at constant vdd, released from the zero-current
       state, held to the same ratio, with held_start and held_time_us rows.
     - Rows startup, startup_held, startup_held_start and startup_held_time at
       every corner and both temperature ends, the planted fault
       startup_leg_open, and the test that current_ratio picks the worse run
       in both orders. In the full sign-off run of commit c374bab the
       held ratio reads 1.000, held_start at most 0.004 and held_time_us at
       most 0.44 us at every corner and both temperature ends, and the faults
       check caught the open leg (at -40 C, where leakage cannot start the
       reference within 30 us).

   * - R11
     - Slow and fast corners. The transconductor's gm reads 9.0, 12.2 and
       15.5 mS at slow, tt and fast, because the reference holds the gm of its
       own L = 0.5 um device, not of the L = 0.13 um transconductor. It costs
       2.6 dB of gain at slow and puts 10.1 mA on the supply at fast.
     - serious
     - The transconductor's replica takes two fifths of its current from a
       constant-gm loop of its own finger and three fifths from a
       threshold-over-R current that centres the corners.
     - Row gm_tracking (bench gmbias, within 10 % of 12 mS) at every corner,
       with start-up rows for the gm and threshold loops and loop-gain rows
       for the threshold loop, and the planted fault gm_loop_kick_open. In
       the sign-off run of commit 3dece62 gm reads 12.09, 12.00 and 12.35 mS
       at slow, tt and fast, and the supply at fast is 12.2 mA with the LO
       applied (16.05 mW at 1.32 V), more than before because the wide LO
       buffer draws more.
   * - R12
     - ff or ss with rppd bcs, 1.08 V, 85 C, LO 300 mV. The LO buffer drains
       sit near 0.2 V of Vds, the devices enter triode at each LO trough and
       the gain drop reads 1.94 dB at ff, 1.08 V, 85 C.
     - serious
     - The buffer's bias holds its drain voltage near (vdd + 1.1 Vgs)/2.1. The
       pair is 192 um wide at a low current density, with 210 ohm loads and
       larger input MIMs, and the transformer was retuned for the larger LO
       at the quad gates. The load comments are true.
     - Rows lobuf_margin and lobuf_margin_hot (bench lobufsat, Vds - Vdsat at
       the LO trough with 300 mV LO, node voltages only) at every corner and
       at 1.08 V, 85 C, and the row lobuf_gain of signoff/lobuf.toml. In the
       sign-off run of commit 3dece62 the worst margin is 0.031 V at fast,
       1.08 V, 85 C, the gain drop reads 0.88 dB at fast, and the buffer's
       gain into the quad gates reads 2.538 at slow against its budget of
       2.5.
   * - R13
     - Slow corner once the quad and LO buffer are extracted. The transfer
       peak at slow sits at 2.34 GHz and the transient transfer reads 0.59.
     - serious
     - A layout estimate was put on the switch nodes and buffer drains and
       the transformer retuned. Once drawn, the estimate left the top level
       and the primary was retuned against the extracted quad.
     - Row xfmr_ratio (convert.xfmr_ratio at least 0.6) at every corner, read
       from the secondary current in phase with the switch nodes, and the
       gain row on the extracted core. In the sign-off run of commit 3dece62,
       with the primary and secondary staggered for the wide LO buffer, the
       slow ratio reads 0.610 and the fast peak 2.60 GHz, so the peak row
       holds with no margin. The gain at slow reads 12.11 dB, 4.1 dB above
       8 dB.
   * - R14
     - Any corner, a common-mode loop of the wrong sign passes the margin
       row or fails it unmeasured.
     - minor
     - Rows on the low-frequency loop gain and phase, and a crossover search
       that prints no margin, rather than voiding the run, when the gain
       never falls through 0 dB.
     - Rows cmfb_dc_gain (at least 20 dB) and cmfb_dc_phase (within 20
       degrees of zero) at -40 and 85 C, and the planted fault
       cmfb_sense_swap, which read -176 dB and 92 degrees at tt and -40 C when
       it was planted on commit fa7ddbe, and is caught in the full run of
       commit c51534c.
   * - R15
     - tt to the hot crossing at 1.08 V, LO 300 mV. The tail sinks let the LO
       lift the tail current from 0.595 to 0.711 mA, and the on-switch keeps
       0.047 V of saturation margin.
     - minor
     - Tail sinks of L = 0.4 um whose gate is servoed so that their copy
       sits at the mean tail voltage. The servo has its own loop-gain rows.
     - Bench quadhead at the crossings (make crossings): the tail moves by
       -1.1 % with a 300 mV LO at tt. The switch margin at the bcs hot
       crossings is about 0.03 V on the device and stays in signoff/pending.
       Rows tail_stability, tail_dc_gain and tail_dc_phase at -40 and 85 C.
       The switch noise with the LO frozen fell from 2.39 to 1.76 nV per root
       Hz at tt.
   * - Cost
     - The whole sign-off took 13,479 s of CPU and would not finish within
       120 minutes on two cores.
     - serious
     - Two short psrr runs of opposite ripple, shorter settling and fewer
       compression steps, and the drawn cells simulated with their parallel
       fingers merged. The step stays at 10 ps.
     - doc/cpu_time.rst: 7,686 s for the whole CI run of commit 9da9b8a,
       the model bench and its planted fault included. Two compression steps
       were given up and the psrr window shortened to 0.16 us to make room
       for them.

Three benches copied the top level by hand (stability, xfmr_sweep,
quadnoise), and the loop benches of the tail servo and the threshold loop
copy it too. tests/test_top_copies.py and tests/test_loop_copies.py fail when
a copy differs from the top level or the bias block.

The second reading added R9 and R10. Both cases held when they were
simulated: the shared tail passed about ten times the switch noise voltage,
and with the start-up leg open the reference at -40 C had not started
after 30 us at tt and slow and took 7.2 us at fast.

Quadrature version
------------------

The plan of the quadrature version was read twice by reviewers who had no
part in it, once in a first form that hung both quads on one secondary and
once in its present form of two chains. They worked each case by hand. The
runs named below are the full ``signoff run signoff/okemira_iq.toml`` of
commit 7928d65 (every row met), the rejection runs of commit 66e2f79, which
read the rejection on the image tone, and the records of the quadrature
checks, the quadrature sensitivity and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R16
     - Four switches on each half of one secondary, one for each LO phase,
       at ff, 1.08 V, 85 C with a 150 mV LO. Two gates 90 degrees apart
       cross with sqrt(2) less slope than a pair's, so the overlap loss
       roughly doubles and the gain drop reaches 1.8 to 2.0 dB.
     - serious
     - Two chains whose transconductors share the RF pins, each quad with
       its own secondary and tail sinks, so every pair switches at the
       mixer's slope.
     - Row iq_lo_drop at every corner: 0.94 dB worst, at fast. At ss and ff,
       1.08 V, 85 C (``make iq-crossings`` on commit 7928d65) the drop is
       0.98 and 1.31 dB, against the mixer's 1.23 dB there.
   * - R17
     - R_L raised to 650 ohm at 0.3 mA in the shared-secondary plan, which
       leaves the IF pair 85 to 105 mV of linear swing per side, below the
       115 mV that -18 dBm needs.
     - serious
     - Each quad load keeps the mixer's 0.6 mA in 450 ohm, so the cmref
       replica holds.
     - Row iq_p1db at every corner: -12.68 dBm worst, at fast. At ss and ff,
       1.08 V, 85 C the compression point is above -10.43 and -12.13 dBm.
   * - R18
     - One bench a row, as the mixer has them, costs 5,000 to 5,600 s of
       CPU and takes CI past 30 minutes.
     - serious
     - One stepped transient a corner reads the gain and power at 200 mV,
       an RF ladder, and the gain at 300 and 150 mV, each over a 0.2 us
       least-squares window.
     - Each stepped reading lies within 0.01 dB of a separate run at tt
       (``make iq-checks``, commit 7928d65). CPU in doc/cpu_time.rst.
   * - R19
     - Shared secondary: the I drains draw the tail only while an I switch
       conducts, a common-mode pulse train at 4.9 GHz.
     - minor
     - Not applicable to two chains, whose quad drains carry the mixer's
       steady current.
     - None needed.
   * - R20
     - A phase error taken as the magnitude of the phase difference less
       90 degrees lets the swapped-LO fault pass.
     - minor
     - The rejection keeps the sign of the phase error, so a circuit that
       selects the image reads a negative figure.
     - Measurement tests with ideal multipliers driven at each sideband,
       and the planted fault iq_lo_swap, below.
   * - R21
     - With the RF above the LO and Q's LO lagging, Q's IF output leads
       I's for the wanted tone. A rejection coded with Q lagging reads the
       correct circuit as negative and the fault as positive.
     - serious
     - theta = phi_Q - phi_I - 90 degrees for the wanted tone, and
       phi_Q - phi_I + 90 degrees for the image tone that the rejection
       bench drives.
     - tests/test_iq_posts.py builds both sidebands from ideal multipliers
       and checks the sign of each. The fault iq_lo_swap fails the nominal
       rejection row at every corner with a negative figure.
   * - R22
     - Two identical chains with identical loads read the solver's floor,
       while 40 um of route difference on a switch node (10 fF) costs about
       3 degrees, a 32 dB limit that no run would show.
     - serious
     - Wire loads from a floorplan drawn for the quadrature version, each
       chain with its own. The switch-node and quad-gate routes are equal by
       the mirror, and the LO pin routes differ by 8 um a line. A non-finite
       rejection fails.
     - Row iq_irr: 64.9, 67.8 and 63.4 dB at tt, slow and fast (commit
       66e2f79), a check of the sideband and the I/Q wiring. The quadrature
       sensitivity record gives the rejection with one winding 1 % larger
       and with LO phase errors of 1 and 2 degrees.
   * - R23
     - 3 stepped runs of 1.6 us and 16 samples of 0.4 us already pass the
       3,500 s planned, and the settling after each LO step was not
       itemised.
     - serious
     - A written timeline in the stepped bench, each settling tied to its
       time constant, a 0.3 us rejection bench of its own, and 4,000 s for
       the configuration, fault included.
     - The timeline in the quadrature checks record. CPU in
       doc/cpu_time.rst.
   * - R24
     - Two references, each with its own one-finger gm replica, differ by
       about 7 mV, 4 % of gm between the chains, and the rejection falls
       near 28 dB in the worst of 16 samples.
     - serious
     - One reference for both chains: one vbgm, a second pair of tail
       sinks, the tail servo sensing all four tails.
     - Row iq_irr_mismatch: 35.46 dB in the worst of 16 samples at tt
       (commit 66e2f79). Rows iq_tail_stability, iq_tail_dc_gain and
       iq_tail_dc_phase at -40 and 85 C: 69.1 degrees of margin at worst.
   * - R25
     - RF- and LO-path phase errors change sign between the sidebands, so
       a rejection read on the wanted tone alone can differ from the true
       image response by about 1 dB.
     - minor
     - The rejection bench drives the image tone itself. On the wanted
       tone it had missed the direct image response by up to 1.93 dB at
       slow on samples that read 35 to 45 dB.
     - ``make iq-checks`` (commit 7928d65): on samples 1 to 4 at tt, slow
       and fast the image run agrees with the direct measurement within
       0.09 dB. At tt the CI run reads 42.64 and 38.22 dB on samples 1
       and 4, against 42.61 and 38.21 dB measured directly.

The reviewers found sound by hand the rejection formula and its 46 dB and
41 dB figures, the coupling of the two chains through the RF pins, the power
(21.2 to 21.6 mW, 20.93 mW measured at tt) and the plan for drawing the rest
of the core.

Found sound
-----------

The reviewers found these sound by hand: the power sum (7.8 mW against
12 mW), the coherence of every DFT window, the pin-power definition, the quad
and tail-sink headroom at the slow corner, the reference stack at the slow
corner, the gain drop from 300 to 150 mV LO, the 1 MHz mutual reactance of the
transformer, and the CPU arithmetic of every bench.
