Okemira quadrature gain, power, gain drop and compression

.include ip/okemira_iq_top.spice

* supply
vdd vdd 0 {vdd}

* timeline
*   from     LO      RF        settle   window         outlasts
*   0        200 mV  -30 dBm   0.15 us  0.15-0.35 us   LO start: buffer bias 46 ns, gate MIM 26 ns
*   0.35 us  200 mV  -13 dBm   0.08 us  0.43-0.63 us   input MIM into the gate bias, 16 ns
*   0.63 us  200 mV  -10 dBm   0.08 us  0.71-0.91 us   same
*   0.91 us  300 mV  -30 dBm   0.15 us  1.06-1.26 us   LO step: buffer bias 46 ns, gate MIM 26 ns
*   1.26 us  150 mV  -30 dBm   0.15 us  1.41-1.61 us   same
* The LO buffer's drain-sensing bias settles with about 46 ns open loop and
* needs 0.15 us after an LO step for 0.05 dB. The 2.6 pF MIM into 10 kohm at
* the quad gates (26 ns) settles inside that. After an RF step the 3.0 pF input
* MIMs into 5.4 kohm (16 ns) and the IF poles above 16 MHz move, and the tail
* servo and the CMFB cross over at 17 to 32 MHz, so 0.08 us is five of the
* slowest. Each window is 0.2 us of the 2 MHz tone.
* The knee lies between -13 and -10 dBm at every corner, and a chord between
* steps on the convex gain-loss curve reads the compression point low.

* RF amplitude per side, raised over the first 20 ns like the LO
vrfamp rfamp 0 pwl(0 0 20n 7.0711m 0.350u 7.0711m 0.351u 50.0596m 0.630u 50.0596m 0.631u 70.7107m
+ 0.910u 70.7107m 0.911u 7.0711m 1.61u 7.0711m)

* LO amplitude per side
* Raise it over 20 ns, because a sine switched on at full amplitude leaves a DC
* kick on each coupling MIM that decays into the IF outputs.
vloamp loamp 0 pwl(0 0 20n 100m 0.910u 100m 0.911u 150m 1.260u 150m 1.261u 75m 1.61u 75m)

* RF source from 100 ohm differential
brfp rfsp 0 v = v(rfamp) * sin(2 * pi * 2.45e9 * time)
brfn rfsn 0 v = -v(rfamp) * sin(2 * pi * 2.45e9 * time)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO sources from 100 ohm differential, Q lagging I by 90 degrees
bloip loisp 0 v = v(loamp) * sin(2 * pi * 2.448e9 * time)
bloin loisn 0 v = -v(loamp) * sin(2 * pi * 2.448e9 * time)
bloqp loqsp 0 v = -v(loamp) * cos(2 * pi * 2.448e9 * time)
bloqn loqsn 0 v = v(loamp) * cos(2 * pi * 2.448e9 * time)
rloip loisp loip 50
rloin loisn loin 50
rloqp loqsp loqp 50
rloqn loqsn loqn 50

* device under test and IF loads
xdut vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn okemira_iq_top
rloadi ifip ifin 10k
cloadi ifip ifin 1p
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 1p

.option method=gear reltol=1e-4
.save v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd)
.tran 10p 1.61u 0 10p

.control
run

* write the waveforms for the post script
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let supply = -i(vdd)
wrdata iq_convert.txt rf ifi ifq supply
.endc
.end
