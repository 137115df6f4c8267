Okemira gain drop from 300 to 150 mV LO

.include ip/okemira_top.spice

* supply
vdd vdd 0 {vdd}

* RF source, -30 dBm from 100 ohm differential
vrfp rfsp 0 dc 0 sin(0 7.07m 2.45G)
vrfn rfsn 0 dc 0 sin(0 -7.07m 2.45G)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO source from 100 ohm, 300 mV differential peak in the first run
.param lohalf=150m
vlop losp 0 dc 0 sin(0 {lohalf} 2.448G)
vlon losn 0 dc 0 sin(0 {-lohalf} 2.448G)
rlop losp lop 50
rlon losn lon 50

* device under test and IF load
xdut vdd 0 rfp rfn lop lon ifp ifn okemira_top
rload ifp ifn 10k
cload ifp ifn 1p

.option method=gear reltol=1e-4
.save v(rfp) v(rfn) v(ifp) v(ifn)
* each run as convert: 0.1 us of settling, then half an IF period
.tran 10p 0.35u 0 10p

.control
* run at 300 mV LO
run
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata lodrop_300.txt rf if

* run again at 150 mV LO
* Rebuild the circuit for the second run, because an operating point solved
* from the end of the first transient can settle on a state that is no
* operating point at all (switch nodes at 18 V were seen).
alterparam lohalf=75m
reset
run
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata lodrop_150.txt rf if
.endc
.end
