Okemira gain drop from 300 to 150 mV LO

.include ip/okemira_top.spice

* supply
vdd vdd 0 {vdd}

* RF source, -30 dBm from 100 ohm differential
vrfp rfsp 0 dc 0 sin(0 7.07m 2.45G)
vrfn rfsn 0 dc 0 sin(0 -7.07m 2.45G)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO source, 300 mV differential peak from 100 ohm in the first run
vlop losp 0 dc 0 sin(0 150m 2.448G)
vlon losn 0 dc 0 sin(0 -150m 2.448G)
rlop losp lop 50
rlon losn lon 50

* device under test and IF load
xdut vdd 0 rfp rfn lop lon ifp ifn okemira_top
rload ifp ifn 10k
cload ifp ifn 1p

.option method=gear reltol=1e-4
.save v(rfp) v(rfn) v(ifp) v(ifn)
.tran 10p 0.6u 0 10p

.control
* run at 300 mV LO
run
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata lodrop_300.txt rf if

* run again at 150 mV LO
alter @vlop[sin] = [ 0 75m 2.448G ]
alter @vlon[sin] = [ 0 -75m 2.448G ]
run
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata lodrop_150.txt rf if
.endc
.end
