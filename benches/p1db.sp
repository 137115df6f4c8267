Okemira input 1 dB compression

.include ip/okemira_top.spice

* supply
vdd vdd 0 {vdd}

* RF amplitude steps per side: -30 -16 -13 -10 dBm
* timeline
*   from     RF        settle   window         outlasts
*   0        -30 dBm   0.1 us   0.10-0.35 us   LO start: LO output MIM into 10 kohm, 26 ns
*   0.35 us  -16 dBm   0.05 us  0.40-0.65 us   input MIMs into the gate bias, 16 ns
*   0.65 us  -13 dBm   0.05 us  0.70-0.95 us   same
*   0.95 us  -10 dBm   0.05 us  1.00-1.25 us   same
* Each window is half an IF period. The compression knee lies between -13 and
* -10 dBm at every corner, so three steps above the reference level are
* enough, and a chord between steps on the convex gain-loss curve reads the
* compression point low, never high.
vamp amp 0 pwl(0 7.0711m 0.350u 7.0711m 0.351u 35.4393m 0.650u 35.4393m 0.651u 50.0596m
+ 0.950u 50.0596m 0.951u 70.7107m 1.250u 70.7107m)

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
.tran 10p 1.25u 0 10p

.control
run
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata p1db.txt rf if
.endc
.end
