Okemira quadrature image rejection

.include ip/okemira_iq_top.spice

* supply
vdd vdd 0 {vdd}

* RF and LO envelopes per side, raised over 20 ns
* A sine switched on at full amplitude leaves a DC kick on each coupling MIM,
* which decays into the IF outputs with the 26 to 46 ns of the LO path and
* reads as a different tone error on I and Q, because their tones differ in
* phase within the window. A 20 ns ramp cuts the kick about 300 times.
vrfamp rfamp 0 pwl(0 0 20n 7.0711m 0.3u 7.0711m)
vloamp loamp 0 pwl(0 0 20n 100m 0.3u 100m)

* RF source at the image, -30 dBm at 2.446 GHz from 100 ohm differential, below the LO
* Drive the image itself, because phase errors in the RF and LO paths change
* sign between the two sidebands, so the wanted tone alone misread the
* rejection by up to 1.9 dB on mismatch samples near 40 dB.
brfp rfsp 0 v = v(rfamp) * sin(2 * pi * 2.446e9 * time)
brfn rfsn 0 v = -v(rfamp) * sin(2 * pi * 2.446e9 * time)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO sources, 200 mV differential peak on each pair from 100 ohm, Q lagging I by 90 degrees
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
.save v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.tran 10p 0.3u 0 10p

.control
run

* write the waveforms for the post script
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
wrdata iq_reject.txt rf ifi ifq
.endc
.end
