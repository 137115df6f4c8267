Okemira quadrature gain, drop and compression from separate runs

.include ip/okemira_iq_top.spice

* supply
vdd vdd 0 {vdd}

* RF and LO amplitudes per side, set for each run
.param rfhalf=7.0711m
.param lohalf=100m

* RF source from 100 ohm differential
vrfp rfsp 0 dc 0 sin(0 {rfhalf} 2.45G)
vrfn rfsn 0 dc 0 sin(0 {-rfhalf} 2.45G)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO sources from 100 ohm differential, Q lagging I by a quarter period
vloip loisp 0 dc 0 sin(0 {lohalf} 2.448G)
vloin loisn 0 dc 0 sin(0 {-lohalf} 2.448G)
vloqp loqsp 0 dc 0 sin(0 {lohalf} 2.448G 102.124p)
vloqn loqsn 0 dc 0 sin(0 {-lohalf} 2.448G 102.124p)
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

* Each run settles for 0.2 us, four times the buffer bias's 46 ns, and is read
* over one whole 2 MHz period.
.option method=gear reltol=1e-4
.save v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd)
.tran 10p 0.7u 0 10p

.control
* run at 200 mV LO and -30 dBm
run
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let supply = -i(vdd)
wrdata iq_plain_lo200.txt rf ifi ifq supply

* rebuild the circuit for each further run
* An operating point solved from the end of a transient can settle on a state
* that is no operating point at all.
alterparam rfhalf=50.0596m
reset
run
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let supply = -i(vdd)
wrdata iq_plain_rf13.txt rf ifi ifq supply

alterparam rfhalf=70.7107m
reset
run
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let supply = -i(vdd)
wrdata iq_plain_rf10.txt rf ifi ifq supply

alterparam rfhalf=7.0711m
alterparam lohalf=150m
reset
run
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let supply = -i(vdd)
wrdata iq_plain_lo300.txt rf ifi ifq supply

alterparam lohalf=75m
reset
run
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let supply = -i(vdd)
wrdata iq_plain_lo150.txt rf ifi ifq supply
.endc
.end
