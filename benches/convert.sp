Okemira conversion gain and power

.include ip/okemira_top.spice

* supply
vdd vdd 0 {vdd}

* RF source, -30 dBm from 100 ohm differential
vrfp rfsp 0 dc 0 sin(0 7.07m 2.45G)
vrfn rfsn 0 dc 0 sin(0 -7.07m 2.45G)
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
.save v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.sp) v(xdut.sn)
.save l.xdut.xxfmr.ls1#branch l.xdut.xxfmr.ls2#branch
.save @n.xdut.xgm.xmp.nsg13_lv_nmos[ids] @n.xdut.xgm.xmn.nsg13_lv_nmos[ids]
* 0.1 us of settling, four times the slowest coupling constant (the LO output
* MIM into 10 kohm, 26 ns), then a window of half an IF period
.tran 10p 0.35u 0 10p

.control
run

* write the waveforms for the post script
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
let supply = -i(vdd)
let gmdiff = @n.xdut.xgm.xmp.nsg13_lv_nmos[ids] - @n.xdut.xgm.xmn.nsg13_lv_nmos[ids]
* The secondary halves carry current out of sp and into sn.
let secondary_v = v(xdut.sp) - v(xdut.sn)
let secondary_i = -l.xdut.xxfmr.ls1#branch - l.xdut.xxfmr.ls2#branch
wrdata convert.txt rf if supply gmdiff secondary_v secondary_i
.endc
.end
