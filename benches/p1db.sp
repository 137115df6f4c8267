Okemira input 1 dB compression

.include ip/okemira_top.spice

* supply
vdd vdd 0 {vdd}

* RF amplitude steps per side: -30 -24 -20 -18 -16 -14 -12 -10 dBm, each 0.6 us after the first 0.8 us
vamp amp 0 pwl(0 7.0711m 0.800u 7.0711m 0.801u 14.1086m 1.400u 14.1086m 1.401u 22.3607m
+ 2.000u 22.3607m 2.001u 28.1504m 2.600u 28.1504m 2.601u 35.4393m 3.200u 35.4393m
+ 3.201u 44.6154m 3.800u 44.6154m 3.801u 56.1675m 4.400u 56.1675m 4.401u 70.7107m 5.000u 70.7107m)

* RF source from 100 ohm differential
brfp rfsp 0 v = v(amp) * sin(2 * pi * 2.45e9 * time)
brfn rfsn 0 v = -v(amp) * sin(2 * pi * 2.45e9 * time)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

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
.save v(rfp) v(rfn) v(ifp) v(ifn)
.tran 10p 5u 0 10p

.control
run
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata p1db.txt rf if
.endc
.end
