Okemira supply rejection at 1 MHz

.include ip/okemira_top.spice

* supply with 10 mV of ripple at 1 MHz
vdd vdd 0 dc {vdd} sin({vdd} 10m 1MEG)

* idle RF source, 100 ohm differential
rrfp rfp 0 50
rrfn rfn 0 50

* LO source, 200 mV differential peak from 100 ohm
vlop losp 0 dc 0 sin(0 100m 2.448G)
vlon losn 0 dc 0 sin(0 -100m 2.448G)
rlop losp lop 50
rlon losn lon 50

* device under test and IF load
xdut vdd 0 rfp rfn lop lon ifp ifn okemira_top
rload ifp ifn 10k
cload ifp ifn 1p

.option method=gear reltol=1e-4
.save v(vdd) v(ifp) v(ifn)
.tran 10p 0.55u 0 10p

.control
run
let supply = v(vdd)
let if = v(ifp) - v(ifn)
wrdata psrr.txt supply if
.endc
.end
