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
.save v(rfp) v(rfn) v(ifp) v(ifn) i(vdd)
.save @n.xdut.xgm.xmp.nsg13_lv_nmos[ids] @n.xdut.xgm.xmn.nsg13_lv_nmos[ids]
.save @n.xdut.xquad.xma1.nsg13_lv_nmos[ids] @n.xdut.xquad.xma2.nsg13_lv_nmos[ids]
.save @n.xdut.xquad.xmb1.nsg13_lv_nmos[ids] @n.xdut.xquad.xmb2.nsg13_lv_nmos[ids]
.tran 10p 0.6u 0 10p

.control
run

* write the waveforms for the post script
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
let supply = -i(vdd)
let gmdiff = @n.xdut.xgm.xmp.nsg13_lv_nmos[ids] - @n.xdut.xgm.xmn.nsg13_lv_nmos[ids]
let quadp = @n.xdut.xquad.xma1.nsg13_lv_nmos[ids] + @n.xdut.xquad.xma2.nsg13_lv_nmos[ids]
let quadn = @n.xdut.xquad.xmb1.nsg13_lv_nmos[ids] + @n.xdut.xquad.xmb2.nsg13_lv_nmos[ids]
let quaddiff = quadp - quadn
wrdata convert.txt rf if supply gmdiff quaddiff
.endc
.end
