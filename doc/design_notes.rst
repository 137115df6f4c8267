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

LO buffer gain at the slow corner
   With the quad as its load and 200 mV of LO from 100 ohm, the LO buffer
   gives a gain of 2.60 at tt but 2.34 at slow and 2.41 at fast, against the
   2.5 of the typical budget. At slow its current falls to 1.2 mA with the
   reference, and at fast its drains sit near 0.43 V. The gain drop row is met
   at every corner, so the buffer was left as it is.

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

