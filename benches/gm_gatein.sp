Okemira transconductor gate over pin, the transconductor alone

* supply
vdd vdd 0 {vdd}

* RF source, 100 ohm differential
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* gate bias replica, as xngm in the bias block
ibias vdd vbgm 62u
xnbias vbgm vbgm 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* drain feeds
* The inductors are open at 2.45 GHz, so the drains see only the primary MIM
* and the pair's own capacitance, and the gates see the pair's full Miller load.
vsensep vdd feedp 0
vsensen vdd feedn 0
lfeedp feedp dp 1m
lfeedn feedn dn 1m

* device under test
xdut rfp rfn dp dn vbgm 0 okemira_gm

.option method=gear reltol=1e-4

.control
* read the drain current at the end of a short transient
tran 1n 100n
let last = length(time) - 1
let drain_ma = i(vsensep)[last] * 1e3
let drain_n_ma = i(vsensen)[last] * 1e3
echo "drain_ma = $&drain_ma"
echo "drain_n_ma = $&drain_n_ma"

* take gm from the drain current against the gate bias, 1 % either side
dc ibias 61.38u 62.62u 1.24u
let gm_ms = (i(vsensep)[1] - i(vsensep)[0]) / (v(vbgm)[1] - v(vbgm)[0]) * 1e3
echo "gm_ms = $&gm_ms"

* compare the differential gate voltage with the differential pin voltage
ac lin 1 2.45g 2.45g
let gate = v(xdut.gatep) - v(xdut.gaten)
let pin = v(rfp) - v(rfn)
let gate_over_pin = mag(gate / pin)
echo "gate_over_pin = $&gate_over_pin"
.endc
.end
