Design notes
============

Each entry is a failure met while designing the blocks, with its cause and
the fix now in the netlist.

Bias and start-up
-----------------

Start-up pull-up longer than the kit allows
   The start-up sense branch used one PMOS of L = 80 um to keep its current
   near 0.07 uA. The kit's longest lv PMOS is 10 um. The pull-up is now four
   devices of L = 10 um in series, and the sense branch carries 0.6 to 1.0 %
   of the reference current over the corners.

Reference leakage at the fast hot corner
   At ff and 85 C an NMOS of L = 0.5 um leaks about 13 nA/um with its gate at
   zero. The wide reference device ran at 0.25 uA/um, so in the zero-current
   state it still carried 5 % of its designed current and held_start read
   0.05. The reference now runs at 20 uA with its NMOS pair at 10 and
   2.5 uA/um, and held_start reads at most 0.004.

Leakage starts the reference at 85 C
   With the start-up leg cut open, leakage alone starts the reference from the
   zero-current state in 0.3 to 2.9 us at 85 C, inside the 5 us of the
   held_time_us row. The planted open-leg fault is therefore caught by the
   -40 C runs only (30 us, never started, at tt and slow). The rows still run
   at both ends.

LO buffer current low
   The LO buffer replica had 2 um fingers against 5 um fingers in the buffer
   and was fed 80 uA, so the buffer drew 1.8 mA against 2.0 mA. The buffer
   devices now have 2 um fingers like the replica, which is fed 100 uA.

Transconductor gm with the resistor and velocity saturation
   The constant-gm reference held the gm of its own L = 0.5 um device, and the
   L = 0.13 um transconductor read 9.0, 12.2 and 15.5 mS at slow, tt and fast.
   A beta multiplier of short devices alone did not fix it, because its
   unequal drain voltages gave -25 and +25 %, and with matched cascodes it
   still gave -15 and +16 %. Even an ideal 1/R gm moves -8 and +10 % with the
   rppd cases (234 and 286 ohm/sq) and their +170 ppm/K. The transconductor's
   replica now takes two fifths of its current from a constant-gm loop of the
   transconductor's own finger, with matched cascodes and L = 2 um mirrors,
   and three fifths from a threshold-over-R current that rises when cold and
   slow. The gmbias bench reads 12.09, 12.00 and 12.35 mS at slow, tt and
   fast, and the supply at fast falls from 10.0 mA to about 9.1 mA idle.

Quad tail current lifted by the LO
   LO rectification lifts the switch sources, and the L = 0.13 um tail sinks
   of about 1.1 kohm raised the tail from 0.595 mA idle to 0.711 mA with a
   300 mV LO. Lengthening alone did not help enough, because a sink near
   0.2 V is only just saturated in this kit (21 % more current from 0.22 to
   0.40 V at L = 0.4 um). The sinks are now 320 um by 0.4 um, and a small
   PMOS-input amplifier drives their gate so that the copy's drain sits at
   the mean of the two tail voltages. The tail moves by -1.1 % with a 300 mV
   LO at tt (quadhead bench). The switch noise with the LO frozen fell from
   2.39 to 1.76 nV per root Hz at tt.

Switch headroom at the hot crossings with rppd at bcs
   With a 300 mV LO and RF at -18 dBm, the on-switch keeps 0.03 V of
   saturation margin at its LO peak at ss, 1.08 V, 85 C with rppd at bcs,
   read from the device, and the node-voltage reading of the quadhead bench,
   which errs low by 34 to 38 mV, gives -0.026 V at ff, 1.08 V, 85 C. The LO
   no longer lifts the tail, but the idle tail follows the reference, which
   is 1.36 times its typical value at ff and 85 C. A tail current that is
   flatter with temperature would add about 40 mV. It moves the quad, IF and
   common-mode operating points at every corner and has not been tried, so
   the case stays listed in signoff/pending.

   The fix was then tried on a trial copy of the bias of commit 59f9149. The
   tail copy and the quad gate replica each take half their current from the
   reference, as before, and half from the threshold-referenced mirror, whose
   current falls with temperature. The idle tail at ff, 1.08 V, 85 C with
   rppd at bcs falls to 0.671 mA (1.12 times its typical 0.6 mA), and the
   quadhead bench there reads a switch margin of +0.050 V against -0.051 V,
   with the tail sink margin at 0.153 V and the LO lifting the tail by
   -0.8 %. The row is met. The mixer's figures move as follows (convert and
   lodrop benches with the same trial bias, folder build/repairs/tail):

   =============================================  =============  =============  =============
   Figure                                         tt             slow           fast
   =============================================  =============  =============  =============
   convert gain (dB), signed-off then trial       13.06, 13.05   12.11, 12.74   12.82, 12.50
   lodrop drop (dB)                               0.48, 0.48     0.35, 0.45     0.88, 0.65
   power with LO and RF (mW)                      10.80, 10.79   7.00, 7.36     16.05, 15.49
   =============================================  =============  =============  =============

   The signed-off figures are those of the sign-off run of commit 3dece62.
   The slow tail rises with the threshold current, and the convert transfer
   at slow rises from 0.610 to 0.698 (0.760 at fast against 0.807 in
   build/trial_tune/final). The gain moves by up to 0.62 dB, so the change
   is kept out of the netlist until the rows that the tail sets (the IF pair
   headroom, the common-mode and tail loops, the switch noise and the
   mismatch supply rejection) have been run with it. This is the first
   recorded attempt on the case.

Transconductor gm at the crossed corners
   At the crossings of benches/crossings.toml the gm leaves its 10.8 to
   13.2 mS window: 14.26 mS at ff_high_cold, 13.92 at ss_passives_bcs, 10.75
   at ff_passives_wcs and 10.15 at ss_low_hot (make crossings on commit
   3dece62). A gmbias run at every corner, with the replica current taken
   from either share alone, splits each share's gm into four terms by a
   least-squares fit. Each term is half the change from one end of its range
   to the other (ff, 1.32 V, 85 C and rppd bcs taken as the positive ends),
   and the fit holds every corner within 1.9 %.

   ================================================  =======  ======  ===========  =====
   Gate bias                                         process  supply  temperature  rppd
   ================================================  =======  ======  ===========  =====
   present, 2 to 3 shares (%)                        -1.2     +3.2    -8.0         +7.0
   constant-gm loop alone (%)                        +4.2     +4.0    -1.3         +7.4
   threshold-over-R alone (%)                        -5.1     +3.4    -11.9        +6.9
   loop alone, supply-tracking replica (%)           +0.5     -0.3    -1.0         +8.8
   ================================================  =======  ======  ===========  =====

   The locked corners move all four terms together, so the threshold share's
   temperature slope cancels the resistor case there. At ff_high_cold the
   four add to +17 %, and at ss_low_hot to -17 %, whatever the share. The
   loop's own process and supply terms come from its replica, which sat
   diode-connected at vbgm (0.45 to 0.67 V) while the transconductor's drain
   sits at vdd, so the replica missed the transconductor's drain-induced
   barrier lowering.

   The change tried gives the replica a drain one PMOS gate-source voltage
   below vdd, copies its current down and sinks it from vbgm against the
   loop's share, and takes the whole replica current from the loop (the
   threshold share is left out). Its supply and process terms then fall
   below 0.5 %, and the rppd case (+8.8 %) and its temperature coefficient
   (-1.0 %) are left. The gmbias bench with that trial bias (folder
   build/repairs/gm) reads:

   ===============================  =====  =====  =====  ==========  ============
   gm (mS)                          tt     slow   fast   ss_low_hot  ff_high_cold
   ===============================  =====  =====  =====  ==========  ============
   signed-off bias                  12.00  12.09  12.35  10.15       14.26
   trial bias                       11.87  10.83  13.00  10.81       13.15
   ===============================  =====  =====  =====  ==========  ============

   With the loop share 1.5 % lower, the other three crossings read 12.94
   (ff_low_hot), 12.87 (ss_passives_bcs) and 10.85 mS (ff_passives_wcs), and
   at the final share they were not run. The row is met at the runs above,
   by 0.01 mS at ss_low_hot, and no bias referred to rppd can do better by
   much, because the rppd case alone spans 234 to 286 ohm per square, the
   window's own ratio of 1.22. The trial raises the transconductor current
   at fast from 1.39 to 1.50 mA per side and lowers it at slow, so the gain
   would move by about -0.96 dB at slow and +0.45 dB at fast (the gm ratio,
   not a convert run). The start-up and the stability of the new replica
   loop were not run. With the threshold share gone, the threshold-referenced
   current would feed nothing, unless the tail copy above takes half of it.
   This is the first recorded attempt on the case.

LO buffer out of saturation at the LO trough
   The LO buffer took its current from a mirror of the reference, so each
   drain sat at vdd less a current that follows the corner, and its loads
   were 714 ohm rather than the 580 ohm of their comment. At ff, 1.08 V and
   85 C the drain sat at 0.34 V and the device left saturation at every LO
   trough (-0.154 V of margin at tt with a 300 mV LO). The pair now mirrors a
   replica diode whose current comes from both drains through 7.4 kohm, so
   the drains settle near (vdd + 2 Vgs)/3, and the loads are 355 ohm. The
   lobufsat bench reads a margin of 0.040 V at ff, 1.08 V, 85 C and 0.187 V
   at slow on the extracted buffer.

LO buffer gain below its budget at slow
   The architecture budgets a buffer gain of at least 2.5 into the quad gates
   at every corner. On the extracted buffer it reads 2.41, 2.21 and 2.60 at
   tt, slow and fast, because the buffer is capacitance-limited at its
   drains (1 fF costs about 0.23 % of gain at slow) and the drain-sensing
   bias loses a third of its current at slow. Three attempts were made:

   1. Input MIM bottom plates on lop and lon, output MIM bottom plates on the
      drains, narrower drain and gate tracks and a shorter drain spine:
      2.456, 2.248 and 2.640 at tt, slow and fast, margin 0.069 V at ff,
      1.08 V, 85 C.
   2. As 1, with the MIM pairs 4 um further apart to cut the cross-coupling:
      2.471, 2.263 and 2.655.
   3. As 2, with the sense resistors cut from 9.5 to 7.4 kohm for more
      current: 2.546, 2.336 and 2.724, margin 0.040 V at ff, 1.08 V, 85 C.

   The third was the best. The first CI run on merged fingers then read the
   saturation margin at ff, 1.08 V, 85 C as -0.0005 V, so the sense
   resistors went back up to 7.9 kohm: the margin reads 0.006 V there and
   the gain 2.318 at slow. The slow corner stays 0.18 below 2.5. The
   output MIM bottom plate alone costs about 4 % and more current at every
   corner eats the hot-corner headroom, so a bias whose current rises when
   cold is the fix that is left. The lodrop row, which the buffer gain
   serves, is met. The lobuf_gain row stays in signoff/pending with these
   figures.

   A fourth attempt met the gain row but not the transfer row. In a
   buffer-only sweep, a positive-TC rsil share of the sense resistance
   raised the slow gain by about 1 % and the hot margin by about 5 mV,
   because the sense resistors set only about a third of the current, so
   it was dropped. What did help was a wider pair at a lower current
   density, with more current in a smaller load, and a larger input MIM.
   At 0.45 pF, the gate plus its Miller load took 16 % of the LO from the
   2.6 pF input MIM. The version that was tried had these sizes:

   * pair 192 um (96 fingers of 2 um in four segments of 24 per side),
     with the replica kept at two fingers
   * loads of about 210 ohm (rppd, 7 um by 5.4 um)
   * sense resistors of about 17.8 kohm (rppd, 0.5 um by 34 um)
   * input MIMs of 50 um (3.7 pF)

   Its results on the drawn and extracted cell were:

   =============================================  ======  ======  ======
   Figure                                         tt      slow    fast
   =============================================  ======  ======  ======
   lobuf_gain                                     2.712   2.538   2.870
   lobufsat margin, merged fingers (V)            0.101   0.148   0.061
   convert gain (dB)                              12.13   11.21   11.81
   convert xfmr_ratio                             0.782   0.597   0.808
   lodrop drop (dB)                               0.53    0.33    0.94
   =============================================  ======  ======  ======

   The margin at ff, 1.08 V, 85 C read 0.031 V, and the supply power at tt
   was 10.80 mW. DRC was clean and LVS matched. The drain wiring of the
   longer row added 25 fF for each drain. The larger LO at the quad gates
   lowered the convert transfer at slow from 0.604 to 0.597, below the 0.6
   of the xfmr_ratio row. On the same circuit with the convert LO cut to
   182 mV, the transfer read 0.603. The gain budget of 2.5 at slow and the
   transfer row could not both hold with the transformer tuning of that
   time.

   The netlist now has this buffer, and the transformer was retuned for it
   (see Transfer at slow with the wide LO buffer). The lobuf_gain row reads
   2.712, 2.538 and 2.870 at tt, slow and fast, and the convert transfer at
   slow reads 0.610.

IF amplifier and common-mode loop
---------------------------------

IF pair short of headroom
   The IF pair ran at 24 uA/um, so its saturation voltage was 0.26 V and
   Vds - Vdsat read 0.164 V at tt against the 0.19 V that the fast corner
   needs. The pair is now 60 um wide (4.3 uA/um) with a 7 um replica in the
   bias block, and the source resistor rose to about 1.1 kohm to keep the IF
   gain near 1.7. The margin reads 0.21 to 0.27 V at every corner and at both
   crossings at 1.08 V and 85 C.

Common-mode shift spread with the reference current
   The 0.4 V shift above the IF pair's common source was the reference
   current in one rppd. That product follows mobility, so the shift spanned
   0.26 to 0.53 V over the corners. A divider of two rppd from the replica
   source to vdd now sets it, and it reads 0.38, 0.40 and 0.445 V at slow, tt
   and fast. The shift is therefore not exactly fixed: it grows slightly with
   the supply, which is the direction that helps the output swing.

IF sinks near triode at the fast crossing
   At ff, 1.08 V and 85 C the IF sinks had 11 mV of saturation margin. They are
   now twice as wide, with the replicas scaled to match, and keep at least
   0.11 V.

Common-mode loop phase margin
   The loop had 39 degrees of phase margin at tt and -40 C, lost to the
   output common-mode pole near 200 MHz. The compensation capacitor is now
   4.4 pF with 200 ohm of rppd in series, which adds a zero near 180 MHz. The
   margin reads 72 to 84 degrees over the corners and both temperature ends.

Output swing by the slope reading
   Read as the point where the small-signal slope has fallen 1 dB, the output
   swings 151 mV per side at tt and 121 mV at ff, 1.08 V and 85 C, short of
   the 170 mV of the architecture. Read as 1 dB of fundamental compression, it
   is 240 and 206 mV. The headroom (R_L drop plus the pair's Vgs, about 0.71 V
   at the hot crossing) is shared by the pair and the PMOS common-mode
   sources, which leave saturation together. The p1db row is the binding
   figure.

IF amplifier noise seven times its budget
   The model put the R_L and IF amplifier term of the noise factor at 15.1,
   11.4 and 22.8 at tt, slow and fast, against a budget of 2.0, and the noise
   figure at 12.7, 11.6 and 14.3 dB. The PMOS common-mode sources gave most of
   it (14.6 nV per root Hz each at the output at tt, half of it flicker),
   followed by the IF sinks and the source resistor. Each source is now 720 um
   by 1 um in weak inversion with about 400 ohm of rppd in its source, which
   lowers its gm 2.2 times and takes 60 mV of the upward swing at tt. It gives
   8.4 nV per root Hz at tt. The IF sinks are 2 um long at the same current
   density per square, with their replicas in the bias block scaled to match,
   which halves their flicker noise. The source resistor is 990 ohm, which
   raises the IF gain from 1.7 to 1.9. In the runs in build/trial_ifamp/final
   the term reads 7.3, 6.7 and 9.4 and the noise figure 10.3, 9.9 and 11.4 dB.
   The conversion gain reads 13.06, 12.11 and 12.82 dB, 0.44 dB inside the
   window at tt, and p1db reads -12.3, -12.0 and -12.6 dBm.
   Twice the source resistance at the PMOS gains only 0.4 dB more at fast and
   takes 3.8 dB off the IF amplifier's own compression point there. The term
   stays highest at fast because the sources carry 68 % of the pair current
   there against 43 % at slow. The pair current follows the constant-gm
   reference and the load current follows the supply over one rppd.

Transconductor, transformer and quad
------------------------------------

Transconductor current above its replica ratio
   The transconductor carried 1.55 mA per side against 1.2 mA. Its replica is
   diode-connected at about 0.6 V while the devices sit near vdd, and
   drain-induced barrier lowering adds about 23 % to their current. Matching
   the finger width to the replica (4 um) brought it only to 1.48 mA. The
   devices now have 14 fingers at 21 uA/um and the replica is fed 65 uA, which
   gives 1.24 mA and 12.2 mS per side at tt.

Third-order null out of reach
   A DC sweep of the gate bias puts the transconductor's third-order null at
   Vgs = 0.67 V (55 uA/um, gm/Id of 7.2). There, 1.2 mA gives only 8.7 mS, so
   the stage stays at gm/Id of 10. Its own IIP3 is then about +8 dBm at the
   pins, well above the -8 dBm stretch row.

Gain spread wider than the constant-gm estimate
   The transconductor current spans 0.57 to 1.55 times typical from slow to
   fast, not the 0.75 to 1.3 of the architecture, and convert reads 9.1 dB at
   slow and 14.0 dB at fast against the 9.5 to 13.5 dB window. The 8 dB limit
   of the specification still holds at slow.

Split tap rejects less switch noise than estimated
   With the LO frozen, the switches' noise at the quad drains reads 2.39 nV
   per root Hz with the split tap and 20.7 with one shared sink, a 19 dB drop
   rather than the 30 dB of the estimate. Each L = 0.13 um tail sink has only
   about 2.7 kohm of output resistance, well below the 16 kohm of the bridge.
   A longer tail sink would recover most of the difference.

Tail sink noise in a frozen-LO run
   A .noise run with the LO frozen passes the tail sinks' noise straight to
   the drains (16.5 nV per root Hz at tt), while in operation the quad moves
   it up to the LO harmonics. The switch_noise figure therefore sums the four
   switches alone.

Transfer at slow on the extracted quad
   With the quad and buffer extracted, the convert bench read an xfmr_ratio
   of 0.566 at slow against the project's 0.6, with the transfer peaks at
   2.33, 2.44 and 2.56 GHz at slow, tt and fast (xfmr_sweep). The secondary
   MIM moves the peaks little and the primary moves them about 80 MHz for
   each half micrometre of side. Three settings were tried against the fast
   peak's 2.6 GHz bound: secondary 12.5 um with the primary at 23 um gave a
   slow ratio of 0.596; secondary 12 um with the primary at 23 um put the
   slow .ac transfer at 0.672 and the fast peak at 2.60 GHz; the primary at
   22.5 um with the secondary at 13.5 um gave 0.620 at slow with the fast
   peak at 2.60 GHz. With the fingers of the drawn cells merged for
   simulation, that setting put the fast peak at 2.61 GHz, so the primary
   went to 22.6 um: 0.604 at slow and the fast peak at 2.60 GHz in the CI run
   of commit 5592043. The corners span 0.24 GHz of peak frequency, mostly
   from the MIM cases, so the slow transfer and the fast peak bound leave no
   room to spare.

Transfer at slow with the wide LO buffer
   The wide LO buffer puts more LO on the quad gates at slow, and the switch
   load that results lowered the convert transfer there from 0.604 to 0.597.
   Moving both tunings up together cannot recover it, because the fast peak
   already sits at the 2.6 GHz bound. A smaller primary with a larger
   secondary staggers the two tunings and gives a broader response, which
   raises the slow transfer at 2.45 GHz for the same fast peak. Along the
   line where xfmr_sweep reads the fast peak at 2.60 GHz, and a 1 MHz sweep
   puts it at 2.599 to 2.600 GHz, the slow .ac transfer read as follows,
   with the MIM size edited in the extracted quad:

   =========================  ==========  ===============
   Primary, secondary (um)    slow .ac    slow convert
   =========================  ==========  ===============
   22.6, 13.5                 0.674       0.597
   22.0, 15.0                 0.680
   21.3, 16.4                 0.683       0.610
   21.1, 16.8                 0.681
   20.5, 18.0                 0.667
   =========================  ==========  ===============

   The primary is now 21.3 um and the secondary 16.4 um. The transient
   transfer gains about one and a half times what the .ac figure gains. Note
   that 21.5 and 15.9 um read 0.616 in convert at slow and still read 2.60
   GHz in xfmr_sweep, but the 1 MHz sweep puts that fast peak at 2.605 GHz,
   so it was not taken. The larger secondary adds 0.5 fF across the switch
   nodes and 1 fF from each to ground in the extracted quad, which the
   figures include. On the merged extraction the results are (run folder
   build/trial_tune/final):

   =============================================  ======  ======  ======
   Figure                                         tt      slow    fast
   =============================================  ======  ======  ======
   convert gain (dB)                              12.09   11.28   11.73
   convert xfmr_ratio                             0.788   0.610   0.807
   xfmr_sweep xfmr_ac_ratio                       0.827   0.682   0.826
   xfmr_sweep peak_ghz                            2.47    2.36    2.60
   lodrop drop (dB)                               0.50    0.36    0.89
   lobufsat margin (V)                            0.101   0.148   0.061
   quad_factor                                    0.546   0.552   0.543
   =============================================  ======  ======  ======

   The lobufsat margin at ff, 1.08 V, 85 C reads 0.031 V, gm reads 12.00,
   12.09 and 12.35 mS, and the supply power at tt is 10.80 mW.

Dummy fingers cost simulation time
   Magic extracts every finger as its own device. Full three-finger dummies
   at both ends of the quad row made the quad bench take 31.5 s of CPU at tt.
   The dummies are now one finger of 5 um, and the bench takes about 22 s.

Whole circuit
-------------

Thin margins at the corners
   The full sign-off run of commit c374bab meets every row that has a bench,
   but three are close to their limits: gain 8.40 dB at slow (at least 8),
   gain drop 1.46 dB at fast (at most 1.5) and supply rejection 41.1 dB in
   the worst mismatch sample at slow (at least 40, with 50 dB as the
   architecture's target). All three follow the spread of the constant-gm
   currents, which rise with temperature as mobility falls and move with the
   rppd case. A bias with a smaller spread is the fix that would widen all
   three.
   The gm-tracking bias, the servoed tails and the new LO buffer widened all
   three: in the full run of commit c51534c the gain reads 11.29 dB at slow,
   the gain drop 0.99 dB at fast and the worst mismatch sample 44.07 dB.

Retuning the transformer for the slow corner
   A scan of the primary and secondary MIM sizes with xfmr_sweep at the three
   capacitor cases showed that moving the peak up by 10 to 40 MHz raises the
   slow transfer from 0.65 to 0.69, but then the peak at bcs passes 2.6 GHz.
   The best setting inside the window (secondary 13 um) raised the gain at
   slow by 0.21 dB and the gain drop at fast by 0.015 dB, so the tuning was
   left at the secondary of 13.5 um.

Gain below 8 dB at the slowest LO
   At slow with 150 mV LO the lodrop bench reads 7.97 dB. The specification
   binds the gain at 200 mV, where it reads 8.40 dB, but a user who drives
   the mixer with the smallest LO at the slow corner will see 0.03 dB less
   than 8 dB.
   With the gm-tracking bias the lodrop bench reads 11.04 dB at slow with
   150 mV LO (full run of commit c51534c).

LO buffer gain at the slow corner
   With the quad as its load and 200 mV of LO from 100 ohm, the LO buffer
   gives a gain of 2.60 at tt but 2.34 at slow and 2.41 at fast, against the
   2.5 of the typical budget. At slow its current falls to 1.2 mA with the
   reference, and at fast its drains sit near 0.43 V. The gain drop row is met
   at every corner, so the buffer was left as it is.
   The buffer has since been redesigned, as the notes under Bias and
   start-up describe.

Benches and measurements
------------------------

Supply rejection window too long for the CPU budget
   The psrr bench read its 1 MHz tone by a DFT over one whole period after
   0.3 us of settling, 1.3 us of simulation for each of its 51 runs. A
   least-squares fit of the tone over part of the period read the mismatch
   samples 1 to 7 dB low, because the quad tail nodes still settle after the
   LO starts (tens of microvolts decaying over 50 to 200 ns, against a tone
   of 10 to 20 uV), and no fixed decay term followed both the first circuit
   and the servoed tails. The bench now runs twice with the same mismatch,
   once with each sign of the ripple, and fits the tone and an offset to the
   difference over 0.1 to 0.3 us. The settling does not depend on the ripple
   and cancels in the difference. At slow, on the first two mismatch
   samples, it reads 43.2 and 55.9 dB, against 43.1 and 57.8 dB from a
   whole-period DFT after 0.3 us of the same samples, whose window still
   holds part of the settling. The two runs take 0.6 us together.

Sign-off over its CPU budget once the model was in
   The CI run of commit 93f7273 took 8,197 s of CPU, past the 8,000 s budget,
   once the model bench and its planted fault were in (about 400 and 340 s).
   The psrr runs were 5,044 s of it. Each psrr run now stops at 0.26 us and
   fits the tone over 0.1 to 0.26 us, which saves about 13 % of them. Refitted
   over the shorter window, the waveforms of all 48 mismatch samples of that
   run moved their least value from 44.22 to 44.21 dB. The samples above
   60 dB move by up to 6 dB, where the leak is near the solver's floor.

Quad devices renumbered by the extraction
   The convert, xfmr_sweep and quadnoise benches read the quad current and
   the switch noise from the switches by name (xma1 to xmb2). The extracted
   quad names its fingers X0 to X30, so those probes would fail once the
   quad is drawn. The quad current is now the secondary winding current in
   phase with the switch-node voltage, which leaves out the tuning MIM and
   the wiring because they carry only quadrature current. On the convert
   bench of the schematic it reads 0.808 and 0.606 at tt and slow against
   0.804 and 0.602 from the switches themselves. The switch noise is the
   sum, by a post script, of every quad device that the noise analysis
   names.

Second lodrop run from a broken operating point
   The lodrop bench changed the LO amplitude with alter and ran again. With
   the servoed tails, the second operating point, solved from the end of the
   first transient, put the switch nodes at 18 V and the quad drains at vdd,
   and the gain drop read 4.00 dB at tt. The bench now sets the amplitude by
   a parameter and rebuilds the circuit with reset before the second run,
   and reads 0.71 dB at tt.

Merged fingers read the LO buffer differently
   The benches simulate the drawn cells with their parallel fingers merged
   into multi-finger devices, which halves the CPU time of the sign-off. On
   the quad the two netlists agree closely (convert gain 12.12 dB merged and
   11.99 dB finger by finger at tt, transfer 0.789 and 0.794). On the LO
   buffer they do not: the lobufsat bench reads a large-signal gain of 2.73
   merged against 2.52 finger by finger at fast, and the saturation margin at
   ff, 1.08 V, 85 C falls from 0.040 V to 0.0003 V (7.4 kohm sense
   resistors, commit c51534c). The cause is in the kit's PSP model. At ss
   and -40 C, one device of 80 um with ng = 40 reads 65 fF of gate and
   38 fF of drain capacitance, while forty 2 um devices of ng = 1 with the
   same diffusion areas read 96 and 54 fF. The DC current is the same. The
   merged buffer therefore has the lighter drain and the higher gain (2.445
   against 2.318 in the lobuf_gain bench at slow), and the larger drain
   swing lowers the margin. The kit's parameter file sets the outer fringe
   capacitance as cfrw = 2e-16/ng, so a lone finger carries the fringe of a
   whole device. The drawn pair is four kit cells of ten fingers each, and
   four devices of ng = 10 read 38.5 fF of drain capacitance at tt against
   37.3 fF for one device of ng = 40 and 53.1 fF for forty lone fingers, so
   the merged netlist is the one that matches the drawn cells. The finger
   by finger netlist is the one that signoff extracts for signoff/lobuf.toml,
   so the buffer's own gain row is judged on the heavier load. The whole
   mixer's rows are judged on the merged netlist.

Per-finger extraction doubled the CPU time
   Magic extracts every finger of the drawn cells as its own device (26 in
   the quad, 82 in the LO buffer). The whole sign-off of commit c84a0f6 took
   15,334 s of CPU against the 8,000 s budget. ``make extract`` now merges
   each group of parallel fingers into one multi-finger device with the
   diffusion areas summed by net, and drops shorted dummies, and the whole
   sign-off of commit c51534c took 7,029 s.

Quad wiring fault lost once the quad was drawn
   The planted quad_lo_swap fault patched the quad's schematic alone. Once
   the benches simulated the extracted quad, the patch no longer reached the
   simulation and function_typical did not fail. The patch now swaps the LO
   gates of one pair in the schematic and in the layout script alike, so the
   layout still matches and the convert gain falls to -49.9 dB at tt.


Model
-----

Overlap factor reads the quad as ideal
   The overlap factor of Analysis of Current-Commutating Passive and Active
   Mixers for mmWave Applications, section II.C, counts a switch pair as
   fully steered once its gate difference passes a fifth of the equilibrium
   overdrive. With 70 to 107 mV of overdrive and 0.45 to 0.54 V of gate
   swing it reads 0.999 at every corner and every LO amplitude, and a model
   built on it read 0.32 dB high at 200 mV LO, 2.1 dB high at 100 mV and
   7.2 dB high at 50 mV on the tt sweep of the convert bench. The switches
   run near moderate inversion and need about 0.2 V of gate offset to steer
   fully. The model now takes the switching factor from one pair's own
   current split at each frozen gate offset of its block run (the
   fundamental of (I1 - I2)/(I1 + I2) over the measured gate swing), 0.963
   to 0.979 over the corners, and prints the paper's factor beside it. The
   model then agrees with the transistors within 0.12 dB at the three
   corners (model runs of commit f85ef8e).

Frozen phase latched off at a crossing
   At ss_passives_bcs (make crossings on commit 3dece62) the model bench
   stopped at the frozen gate offsets of 0.7 and 0.9 V. There the mixer has
   two operating points, and after gmin and source stepping failed the
   transient operating point found the one with the tail servo output at
   0.04 V, so the quad and its tail sinks were off (3 nA). The model sweep at
   slow met the same state at an offset of 1.1 V. The normal state exists at
   those offsets, since a DC sweep along the offset stays in it. The bench
   now re-solves a phase that fails its idle-bias check from a DC sweep that
   walks the offset up from the last good phase, with a nodeset from the
   sweep's last point, and it reads 0.18 dB of agreement there. The phases
   that converged before are solved as before, and the model's figures at
   tt, slow and fast did not change. The sweep also stops its table just
   past the largest gate swing that it needs.

Gate-bias slip caught only as a noise figure
   The planted fault that swaps the width and length of the transconductor's
   gate bias resistors leaves 16.5 ohm from each gate to vbgm. The gain
   falls by 3 to 5 dB (8.97, 8.85 and 7.67 dB at tt, slow and fast), which
   the model follows within 0.31 dB, so the agreement row cannot catch it.
   The noise estimate reads 22.2, 21.0 and 24.0 dB against the 15 dB limit,
   and the fault is aimed at that row.

Model compression from third-order terms alone
   The model first read the compression from the third-order terms of the
   transconductor and of the IF amplifier, fitted over small swings. At
   -10 dBm its gain had fallen by about 0.3 dB, where the p1db bench reads
   1.8 dB at tt, and its IIP3 read +1.2 to +2.8 dBm. The IF amplifier's DC
   transfer stops rising near 0.55 V differential at its output, which the
   old sweep of plus and minus 250 uA never reached, and at slow the quad
   clips first, when the RF current on one secondary side nears its tail
   current. The model now drives the pins at 2.45 GHz through the
   transconductor, transformer and quad in steps from -30 to -7 dBm, fits
   their fundamentals with odd terms up to the seventh order, sweeps the IF
   amplifier over plus and minus 900 uA and takes its describing-function
   gain. Its 1 dB compression point reads -12.06, -12.20 and -12.37 dBm at
   tt, slow and fast against -12.3, -12.0 and -12.6 dBm from the p1db bench.
   The IIP3 comes from the small-signal third-order terms of the same
   cascade and sits about 13 dB above the compression point, because the IF
   amplifier's transfer is nearly flat before it bends sharply. That term
   moves by about 1 dB with the width of its fit window.

Compression search hid the planted fault's noise figure
   With the transconductor's gate bias resistors swapped, the gain falls by
   about 5 dB and the cascade never loses 1 dB over the RF steps of the
   linearity deck. The search for the compression point raised an error,
   the whole model bench exited, and nf_dsb printed no value at any corner,
   so the CI run of commit 93f7273 did not count the fault as caught. The
   model now prints the top RF step as a lower bound of its compression
   point, with model_ip1db_is_lower_bound set, as the p1db bench does. On a
   patched copy of commit 9da9b8a nf_dsb then reads 21.0 to 24.0 dB against
   the 15 dB limit.


Quadrature version
------------------

Rejection read on the wanted tone
   The rejection bench first drove the wanted tone at 2.450 GHz and took the
   rejection from its Q over I ratio and phase error. On mismatch samples
   that read 35 to 45 dB it missed the image response measured directly by
   up to 1.93 dB, and at slow it overstated the rejection (41.76 against
   39.83 dB in sample 1). Phase errors in the RF and LO paths change sign
   between the sidebands, and in sample 1 at tt about 0.17 degree of the
   0.20 degree error lay ahead of the IF. The bench now drives the image
   tone at 2.446 GHz and takes the phase error against Q lagging by 90
   degrees. That figure agrees with the direct measurement within 0.09 dB
   on samples 1 to 4 at tt, slow and fast (``make iq-checks`` on commit
   7928d65), and the worst of the 16 samples at tt reads 35.46 dB.

I and Q fitted apart over a short window
   The 0.2 us windows of the quadrature benches hold two fifths of the IF
   period, too short for a DFT. Fitted one at a time, I and Q each carried
   their third harmonic, about 55 dB down at -30 dBm, as a tone error that
   differed with each output's phase in the window. Two identical mixers then
   read 51 dB of rejection, and a compressed output moved by several dB in
   the RF ladder. The benches now fit the two sidebands of I - jQ together
   with the harmonics, and the same pair reads 72 dB, the bench's floor.

Configurations run side by side
   With the quadrature configuration added, ``make signoff`` was changed to
   run every configuration at once, to fill the cores that each run leaves
   idle in its last long benches. The CI run of commit 8ecb50e took 16,884 s
   of CPU and 48 minutes, far above the 6,297 s and 20 minutes of the mixer's
   last CI run. The configurations were put back one after another, and the
   CI run of commit 345dd5f took 17,701 s and 56 minutes. In that run every
   mixer bench took 1.5 to 1.7 times the CPU of the earlier record (psrr
   142 to 180 s a run against 90 s, p1db 514 s against 306 s), with the same
   benches and netlists, so the machine ran slower than in the earlier
   records and neither run tells the two orders apart. The configurations
   stay one after another, and the time is listed in signoff/pending.


The rest of the core, drawn
---------------------------

Drawn transconductor lowered the slow transfer
   With the transconductor drawn and extracted, the transient transformer
   transfer at slow fell from 0.610 to 0.596, below its 0.6 row, and the
   slow gain from 12.11 to 12.01 dB. Runs with one drawn block extracted at
   a time showed that only the transconductor moved it: its drain risers
   and the primary MIM's bottom plate add about 12 and 14 fF on dp and dn.
   The IF amplifier took 0.08 dB at slow and the bias nothing. The primary
   MIM is now 21.1 um square instead of 21.3 um, which gives back the
   transfer (0.616 at slow) while the fast peak stays at 2.60 GHz. A 21.0 um
   MIM read 0.626 at slow but put the fast peak at 2.61 GHz, past its row.
   Read at slow on the drawn core with the 21.1 um MIM, from 0.1 to 0.6 us
   of a copy of the convert bench: the quad gates swing 0.54 to 1.02 V
   (0.473 V differential peak), the switch nodes sit at 0.27 to 0.34 V and
   the quad drains at 0.85 to 0.95 V. The IF output is a 56.0 mV tone at
   2 MHz with its second and third harmonics at most 0.03 mV and an offset of
   0.1 mV.

Rows that moved with the drawn blocks
   Against the extracted core of the sign-off run of commit 3dece62, the CI
   run of commit 7c3510d moved these rows by more than 0.3 dB. The nominal
   supply rejection fell from the solver's floor (90.9 to 107.3 dB) to 72.9
   to 75.3 dB, because the drawn cells are not exactly symmetric: the IF
   filter MIM's bottom plate is on one input, and the source nodes of the IF
   pair carry 107.5 and 103.1 fF. The worst mismatch sample of the supply
   rejection rose from 44.21 to 46.42 dB, and the worst sample of the image
   rejection from 35.46 to 38.00 dB. The kit draws mismatch per device, and
   the drawn devices carry their own junction areas and wiring, so these are
   other samples, not a better circuit. The nominal image rejection at tt
   moved from 64.85 to 68.33 dB. Its two chains stay identical, so it still
   reads the unequal LO pin routes and the sideband, and the cause of the
   move was not traced. The CMFB phase margin at fast and -40 C fell from 61.9 to 58.5
   degrees with the wiring of the drawn CMFB and IF amplifier. The gain, the
   gain drop and the compression moved by less than 0.1 dB.

Benches probe extracted cells by schematic names
   The benches and the model read devices such as xgm.xmp and
   xbias.xnwide by name, and the extraction numbers its devices. The finger
   merge now names each merged device after the schematic device on the same
   nets, and turns it so that its drain is the schematic's drain, which
   keeps readings such as vds in their sign. The renaming moved the model's
   figures at tt by at most one in their sixth digit.

Quad loads drawn in pieces
   The IF amplifier draws each quad load as two parallel halves, so the noise
   run names four load resistors instead of two. The quadnoise bench and the
   model checked for exactly two and stopped. Both now add the pieces of each
   side and require both sides to be noisy.

Planted faults on drawn cells
   Once a cell is simulated from its extraction, a fault that patches its
   schematic no longer reaches the simulation. Every fault on the
   transconductor, CMFB and bias now patches the layout as well, and its
   build redraws and extracts the cells. The bias script takes its nets
   from the schematic, so its faults needed no layout change. The swapped
   gate bias resistors of the transconductor are 20 um wide, so the faulty
   layout moves them apart to keep each on its own net.

Floating nets doubled the transient time
   With every block drawn, the whole-mixer convert bench took 173 s at tt
   against 75 s on the schematics. The extraction ties each net with no DC
   path, such as an unconnected piece of metal or a resistor body, to ground
   through 1e15 ohm, and the drawn cells held 58 such nets. Removing them
   brought the run to 90 s with the same gain to 0.001 dB. The finger merge
   now folds each floating net into the net it couples to most (vss, in
   nearly every case), which keeps its coupling to every other net as a
   capacitance to that neighbour.

Singular-matrix warnings that gmin stepping recovered from
   With the floating nets folded, the model stopped at fast in its frozen
   phases, because one operating point warned of a singular matrix at a
   junction of the CMFB's sense resistor chain. ngspice then solved that
   point by gmin stepping, as it solves every point of that run. The model
   read any such warning as a failure. It now passes a warning whose next
   two solver notes say that gmin stepping started and completed, and fails
   every other. The recovered run reads the model's gain error at fast as
   0.0156 dB, against 0.0162 dB from the same cells with their floating nets
   kept, where no warning came.

Two KLayout runs at once
   The kit's PCell library writes and removes a fixed file in the temporary
   folder whenever KLayout starts. Two layouts drawn at the same time then
   failed with "no SG13_dev PCell nmos". Every drawing run and every
   configuration of ``make signoff`` now has a temporary folder of its own.

Drawing rule failures
   The first drawings met these rules, each fixed in its script:

   - Metal1 notches at the corners of substrate rings built from four ptap
     bars (M1.b), closed by a continuous Metal1 frame.
   - Vias flush with the end of their metal (M2.c, M2.c1, M4.c), given an
     inset of 0.06 um or a riser that runs past the via.
   - PMOS rows of the IF amplifier more than 20 um from a well tie (LU.a),
     fixed by an ntap bar between the second and third rows.
   - Via stacks under the bias MIMs off the 5 nm grid, because their
     positions came from a division, now rounded to 10 nm.
   - NMOS sources of the bias stopping 10 nm short of the ptap's Metal1,
     which opened 16 source connections in LVS.

Unequal gate-drain coupling in the transconductor
   With dp in the drain band nearer the gate bars, the extraction gave
   1.09 fF from gatep to dp against 0.61 fF from gaten to dn. Swapping the
   two bands gives 0.79 and 0.75 fF.

IF gain bench without the quad
   On its own, the IF amplifier's inputs sat at vdd with no quad current,
   and an unbounded ideal common-mode loop settled with cmc near 10 V. The
   bench now draws the quad's 0.6 mA from each input and bounds the loop
   between the rails.

Bias start-up row that missed an open leg
   The block's start-up row first read 1 with the start-up leg removed,
   because at tt leakage alone starts the reference about 10 us after
   release. The held run now ends 5 us after release, where an open leg
   reads 7.9e-5 at tt. At fast and 85 C leakage still starts it in time, so
   that corner cannot show the fault.
