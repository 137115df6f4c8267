Okemira quadrature image rejection with chain Q skewed

* The rejection bench with two settings of chain Q, so that the datasheet can
* give the rejection of a winding error and of an LO phase error, which the
* lumped transformers and the ideal LO sources never show. winding scales both
* halves of chain Q's secondary and qlag is the lag of Q's LO behind I's in
* degrees. Everything else must stay as in benches/iq_reject.sp, whose post
* script reads this bench's waveform file.
.param winding=1
.param qlag=90
.csparam winding={winding}

.include ip/okemira_iq_top.spice

* supply
vdd vdd 0 {vdd}

* RF and LO envelopes per side, raised over 20 ns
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

* LO sources, 200 mV differential peak on each pair from 100 ohm, Q lagging I by qlag
bloip loisp 0 v = v(loamp) * sin(2 * pi * 2.448e9 * time)
bloin loisn 0 v = -v(loamp) * sin(2 * pi * 2.448e9 * time)
bloqp loqsp 0 v = v(loamp) * sin(2 * pi * 2.448e9 * time - pi * {qlag} / 180)
bloqn loqsn 0 v = -v(loamp) * sin(2 * pi * 2.448e9 * time - pi * {qlag} / 180)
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
.save v(xdut.gip) v(xdut.gin) v(xdut.gqp) v(xdut.gqn)
.tran 10p 0.3u 0 10p

.control
* scale chain Q's secondary, both halves
* alter reaches an inductor inside the subcircuit, and ngspice recomputes the
* mutual inductances from the altered values at the start of the run, so the
* couplings are kept (benches/iq_winding.sp checks it against a copy).
let secondary = @l.xdut.xxfmrq.ls1[inductance]
alter @l.xdut.xxfmrq.ls1[inductance] = secondary * winding
alter @l.xdut.xxfmrq.ls2[inductance] = secondary * winding
let secondary_i = @l.xdut.xxfmri.ls1[inductance]
let secondary_q1 = @l.xdut.xxfmrq.ls1[inductance]
let secondary_q2 = @l.xdut.xxfmrq.ls2[inductance]
let winding_q1 = secondary_q1 / secondary_i
let winding_q2 = secondary_q2 / secondary_i
echo "winding_q1 = $&winding_q1"
echo "winding_q2 = $&winding_q2"

run

* write the waveforms for the post script, and the quad gates for reading
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
wrdata iq_reject.txt rf ifi ifq
let gatei = v(xdut.gip) - v(xdut.gin)
let gateq = v(xdut.gqp) - v(xdut.gqn)
wrdata iq_skew_gates.txt gatei gateq
.endc
.end
