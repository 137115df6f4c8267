Okemira transconductor gate over pin

.include ip/okemira_top.spice

* supply
vdd vdd 0 {vdd}

* RF source, 100 ohm differential
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO idle, 50 ohm per side
rlop lop 0 50
rlon lon 0 50

* whole mixer into the IF load
xdut vdd 0 rfp rfn lop lon ifp ifn okemira_top
rload ifp ifn 10k
cload ifp ifn 1p

.control
ac lin 1 2.45g 2.45g

* compare the differential gate voltage with the differential pin voltage
let gate = v(xdut.xgm.gatep) - v(xdut.xgm.gaten)
let pin = v(rfp) - v(rfn)
let gate_over_pin = mag(gate / pin)
let pin_ohm = mag(pin / (i(vrfp) - i(vrfn)) * 2)
echo "gate_over_pin = $&gate_over_pin"
echo "input_ohm = $&pin_ohm"
.endc
.end
