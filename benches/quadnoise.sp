Okemira quad switch noise with the LO frozen

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbgm vblo vbqg vbif cmref itailp itailn okemira_bias

* RF source idle, 50 ohm per side
vrfp rfsp 0 dc 0 ac 1
rrfp rfsp rfp 50
rrfn rfn 0 50

* transconductor, transformer, quad and IF amplifier
xgm rfp rfn dp dn vbgm 0 okemira_gm
xxfmr dp dn vdd sp sn itailp itailn okemira_xfmr
xquad sp sn gp gn op on 0 okemira_quad
xifamp vdd 0 op on ifp ifn cmc vbif okemira_ifamp
xcmfb vdd 0 ifp ifn cmref cmc okemira_cmfb
rload ifp ifn 10k
cload ifp ifn 1p

* wire loads as in the top level
xwsp sp 0 cparasitic c=10f
xwsn sn 0 cparasitic c=10f
xwop op 0 cparasitic c=12f
xwon on 0 cparasitic c=12f
xwtailp itailp 0 cparasitic c=8f
xwtailn itailn 0 cparasitic c=8f


* quad gates, frozen at the LO peak
vgp gp 0 dc 0.8
vgn gn 0 dc 0.8

.control
* Put the gates 0.26 V either side of their common mode, the LO peak in the
* convert bench at tt, so that xma1 and xmb2 are fully on.
op
let common = v(vbqg)
let high = common + 0.26
let low = common - 0.26
alter vgp dc = $&high
alter vgn dc = $&low

* read the noise at the quad drains at 1 MHz
noise v(op,on) vrfp lin 1 1meg 1meg 1

* write every contribution for the post script
* The post script adds the quad's devices by name, and checks that the quad
* loads, drawn in parallel pieces, make thermal noise. The tail sinks are left out because
* a frozen run passes their noise straight to the drains, while in operation
* the quad moves it up to the LO harmonics.
set filetype=ascii
write quadnoise.raw

.endc
.end
