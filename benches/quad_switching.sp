Okemira quad switching factor, the quad alone with its real load

* supply
vdd vdd 0 {vdd}

* LO on the gates: 2.448 GHz, 0.52 V differential peak about 0.75 V, 50 ohm per side
vlop losp 0 dc 0.75 sin(0.75 0.26 2.448G)
vlon losn 0 dc 0.75 sin(0.75 -0.26 2.448G)
rlop losp gp 50
rlon losn gn 50

* tails, 0.6 mA out of each source node
itp sp 0 dc 0.6m
itn sn 0 dc 0.6m

* RF current, 2.45 GHz and 50 uA peak per side, through 2 kohm and a DC block
vrfp rfsp 0 dc 0 sin(0 100m 2.45G)
vrfn rfsn 0 dc 0 sin(0 -100m 2.45G)
rrfp rfsp rfbp 2k
rrfn rfsn rfbn 2k
crfp rfbp sp 2p
crfn rfbn sn 2p

* device under test and its loads, as in ip/okemira_ifamp.spice
xquad sp sn gp gn op on 0 okemira_quad
xrlp vdd op 0 rppd w=4u l=6.7u
xrln vdd on 0 rppd w=4u l=6.7u
xcif op on cap_cmim w=32u l=32u

.option method=gear reltol=1e-4
.save v(op) v(on) v(vdd) v(sp) v(sn) i(vrfp) i(vrfn)
* 35 ns to settle, then one IF period of 0.5 us
.tran 10p 0.535u 0.03u 10p

.control
run
* differential IF voltage, RF current into sp less that into sn, the
* differential source voltage, and the drains' common-mode drop
let if = v(op) - v(on)
let irf = i(vrfn) - i(vrfp)
let vrf = v(sp) - v(sn)
let drop = v(vdd) - (v(op) + v(on)) / 2
wrdata quad_switching.txt if irf vrf drop
.endc
.end
