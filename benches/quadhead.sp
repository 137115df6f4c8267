Okemira quad and tail headroom with 300 mV LO

.include ip/okemira_top.spice

* supply
vdd vdd 0 {vdd}

* RF source, -18 dBm from 100 ohm differential
vrfp rfsp 0 dc 0 sin(0 28m 2.45G 0 0 90)
vrfn rfsn 0 dc 0 sin(0 -28m 2.45G 0 0 90)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO source, 300 mV differential peak from 100 ohm
vlop losp 0 dc 0 sin(0 150m 2.448G)
vlon losn 0 dc 0 sin(0 -150m 2.448G)
rlop losp lop 50
rlon losn lon 50

* device under test and IF load
xdut vdd 0 rfp rfn lop lon ifp ifn okemira_top
rload ifp ifn 10k
cload ifp ifn 1p

* lone switch for the threshold
* It is biased as the on-switch at the LO peak, carrying the whole tail current
* with its source at the tail voltage. Its gate-source voltage less its
* saturation voltage is the threshold used for every switch, so the margins
* need node voltages only and hold once the quad is drawn.
ilone vdd lonegate 0.6m
xlone lonegate lonegate lonesource 0 sg13_lv_nmos w=30u l=0.13u ng=6
vlone lonesource 0 0.25

.option method=gear reltol=1e-4
.save v(xdut.op) v(xdut.on) v(xdut.gp) v(xdut.gn)
.save @n.xdut.xbias.xntailp.nsg13_lv_nmos[ids] @n.xdut.xbias.xntailn.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xntailp.nsg13_lv_nmos[vds] @n.xdut.xbias.xntailp.nsg13_lv_nmos[vdss]
.save @n.xdut.xbias.xntailn.nsg13_lv_nmos[vds] @n.xdut.xbias.xntailn.nsg13_lv_nmos[vdss]
.save @n.xlone.nsg13_lv_nmos[vgs] @n.xlone.nsg13_lv_nmos[vdss]

.control
* place the lone switch at the idle tail current and voltage
op
let tail_idle_ma = (@n.xdut.xbias.xntailp.nsg13_lv_nmos[ids] + @n.xdut.xbias.xntailn.nsg13_lv_nmos[ids]) * 500
let lonecurrent = 2 * @n.xdut.xbias.xntailp.nsg13_lv_nmos[ids]
let lonesource = v(xdut.itailp)
alter ilone dc = $&lonecurrent
alter vlone dc = $&lonesource
echo "tail_idle_ma = $&tail_idle_ma"

* run past the gate-feed settling to an IF peak
* The transformer turns the RF current by about 90 degrees, so the RF phase
* is set to put an IF extreme of the quad drains at 0.25 us. The window there
* holds the least drain voltage of every switch.
tran 10p 0.26u 0.24u 10p
let threshold = @n.xlone.nsg13_lv_nmos[vgs] - @n.xlone.nsg13_lv_nmos[vdss]
let a1 = v(xdut.op) - v(xdut.gp) + threshold
let a2 = v(xdut.on) - v(xdut.gn) + threshold
let b1 = v(xdut.op) - v(xdut.gn) + threshold
let b2 = v(xdut.on) - v(xdut.gp) + threshold
let sinkp = @n.xdut.xbias.xntailp.nsg13_lv_nmos[vds] - @n.xdut.xbias.xntailp.nsg13_lv_nmos[vdss]
let sinkn = @n.xdut.xbias.xntailn.nsg13_lv_nmos[vds] - @n.xdut.xbias.xntailn.nsg13_lv_nmos[vdss]
let tail = (@n.xdut.xbias.xntailp.nsg13_lv_nmos[ids] + @n.xdut.xbias.xntailn.nsg13_lv_nmos[ids]) * 500
meas tran margin_a1 min a1 from=0.24u to=0.26u
meas tran margin_a2 min a2 from=0.24u to=0.26u
meas tran margin_b1 min b1 from=0.24u to=0.26u
meas tran margin_b2 min b2 from=0.24u to=0.26u
meas tran margin_sinkp min sinkp from=0.24u to=0.26u
meas tran margin_sinkn min sinkn from=0.24u to=0.26u
meas tran tail_ma avg tail from=0.24u to=0.26u
meas tran threshold_v find threshold at=0.25u

* report the least margins
let pair_a = (margin_a1 + margin_a2)/2 - abs(margin_a1 - margin_a2)/2
let pair_b = (margin_b1 + margin_b2)/2 - abs(margin_b1 - margin_b2)/2
let switch_margin_v = (pair_a + pair_b)/2 - abs(pair_a - pair_b)/2
let sink_margin_v = (margin_sinkp + margin_sinkn)/2 - abs(margin_sinkp - margin_sinkn)/2
let tail_rise = tail_ma/op1.tail_idle_ma - 1
echo "switch_margin_v = $&switch_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "tail_ma = $&tail_ma"
echo "tail_rise = $&tail_rise"
echo "threshold_v = $&threshold_v"
.endc
.end
