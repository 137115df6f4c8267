Okemira supply rejection at 1 MHz

.include ip/okemira_top.spice

* supply with 10 mV of ripple at 1 MHz, its sign set for each run
.param ripple=10m
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 1MEG)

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
.tran 10p 0.26u 0 10p

.control
* Run once with each sign of the ripple. The post script takes the
* difference, in which the settling after the LO starts cancels, because it
* does not depend on the ripple, and the mismatch stays the same in both runs.
run
let supply = v(vdd)
let if = v(ifp) - v(ifn)
wrdata psrr_plus.txt supply if

alterparam ripple=-10m
reset
run
let supply = v(vdd)
let if = v(ifp) - v(ifn)
wrdata psrr_minus.txt supply if
.endc
.end
