Okemira quad and tail headroom with 300 mV LO

.include ip/okemira_top.spice

* supply
vdd vdd 0 {vdd}

* RF source, -18 dBm from 100 ohm differential
vrfp rfsp 0 dc 0 sin(0 28m 2.45G)
vrfn rfsn 0 dc 0 sin(0 -28m 2.45G)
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
* After the transient it is set as the on-switch at the LO peak, carrying the
* whole current of one sink with its source at the mean tail voltage. Its
* gate-source voltage less its saturation voltage is the threshold used for
* every switch, so the margins need node voltages only and hold once the quad
* is drawn.
ilone vdd lonegate 0.6m
xlone lonegate lonegate lonesource 0 sg13_lv_nmos w=30u l=0.13u ng=6
vlone lonesource 0 0.25

.option method=gear reltol=1e-4
.save v(xdut.op) v(xdut.on) v(xdut.gp) v(xdut.gn) v(xdut.itailp) v(xdut.itailn)
.save @n.xdut.xbias.xntailp.nsg13_lv_nmos[ids] @n.xdut.xbias.xntailn.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xntailp.nsg13_lv_nmos[vds] @n.xdut.xbias.xntailp.nsg13_lv_nmos[vdss]
.save @n.xdut.xbias.xntailn.nsg13_lv_nmos[vds] @n.xdut.xbias.xntailn.nsg13_lv_nmos[vdss]
.save @n.xlone.nsg13_lv_nmos[vgs] @n.xlone.nsg13_lv_nmos[vdss]

.control
* read the idle tail current
op
let tail_idle_ma = (@n.xdut.xbias.xntailp.nsg13_lv_nmos[ids] + @n.xdut.xbias.xntailn.nsg13_lv_nmos[ids]) * 500
echo "tail_idle_ma = $&tail_idle_ma"

* run past the gate-feed settling to an IF peak
* The IF swing at the quad drains peaks near 0.25 us, so the window there
* holds the least drain voltage of every switch.
tran 10p 0.26u 0.24u 10p
let a1 = v(xdut.op) - v(xdut.gp)
let a2 = v(xdut.on) - v(xdut.gn)
let b1 = v(xdut.op) - v(xdut.gn)
let b2 = v(xdut.on) - v(xdut.gp)
let sinkp = @n.xdut.xbias.xntailp.nsg13_lv_nmos[vds] - @n.xdut.xbias.xntailp.nsg13_lv_nmos[vdss]
let sinkn = @n.xdut.xbias.xntailn.nsg13_lv_nmos[vds] - @n.xdut.xbias.xntailn.nsg13_lv_nmos[vdss]
let tail = (@n.xdut.xbias.xntailp.nsg13_lv_nmos[ids] + @n.xdut.xbias.xntailn.nsg13_lv_nmos[ids]) / 2
let tailvoltage = (v(xdut.itailp) + v(xdut.itailn)) / 2
meas tran drop_a1 min a1 from=0.24u to=0.26u
meas tran drop_a2 min a2 from=0.24u to=0.26u
meas tran drop_b1 min b1 from=0.24u to=0.26u
meas tran drop_b2 min b2 from=0.24u to=0.26u
meas tran margin_sinkp min sinkp from=0.24u to=0.26u
meas tran margin_sinkn min sinkn from=0.24u to=0.26u
meas tran tail_a avg tail from=0.24u to=0.26u
meas tran tail_mean_v avg tailvoltage from=0.24u to=0.26u
meas tran tailp_min min v(xdut.itailp) from=0.24u to=0.26u
meas tran tailn_min min v(xdut.itailn) from=0.24u to=0.26u

* place the lone switch at the sink current and the mean tail voltage
alter ilone dc = $&tail_a
alter vlone dc = $&tail_mean_v
op
let threshold_v = @n.xlone.nsg13_lv_nmos[vgs] - @n.xlone.nsg13_lv_nmos[vdss]

* report the least margins
let drop_a = (tran1.drop_a1 + tran1.drop_a2)/2 - abs(tran1.drop_a1 - tran1.drop_a2)/2
let drop_b = (tran1.drop_b1 + tran1.drop_b2)/2 - abs(tran1.drop_b1 - tran1.drop_b2)/2
let switch_margin_v = (drop_a + drop_b)/2 - abs(drop_a - drop_b)/2 + threshold_v
let sink_margin_v = (tran1.margin_sinkp + tran1.margin_sinkn)/2 - abs(tran1.margin_sinkp - tran1.margin_sinkn)/2
let tail_node_v = (tran1.tailp_min + tran1.tailn_min)/2 - abs(tran1.tailp_min - tran1.tailn_min)/2
let tail_ma = tran1.tail_a * 1e3
let tail_rise = tail_ma/op1.tail_idle_ma - 1
echo "switch_margin_v = $&switch_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "tail_node_v = $&tail_node_v"
echo "tail_ma = $&tail_ma"
echo "tail_rise = $&tail_rise"
echo "threshold_v = $&threshold_v"
.endc
.end
