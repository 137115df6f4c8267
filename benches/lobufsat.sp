Okemira LO buffer headroom at the LO trough

.include ip/okemira_top.spice

* supply
vdd vdd 0 {vdd}

* idle RF source, 100 ohm differential
rrfp rfp 0 50
rrfn rfn 0 50

* LO source, 300 mV differential peak from 100 ohm
vlop losp 0 dc 0 sin(0 150m 2.448G)
vlon losn 0 dc 0 sin(0 -150m 2.448G)
rlop losp lop 50
rlon losn lon 50

* device under test and IF load
xdut vdd 0 rfp rfn lop lon ifp ifn okemira_top
rload ifp ifn 10k
cload ifp ifn 1p

* saturation voltage replicas
* Each lone finger copies the gate and drain voltage of one buffer device, so
* it runs at the same current density and its vdss is that device's. Node
* voltages keep the figure valid on the extracted buffer, where device probes fail.
egatep gcopyp 0 xdut.xlobuf.gatep 0 1
edrainp dcopyp 0 xdut.xlobuf.drainp 0 1
xcopyp dcopyp gcopyp 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
egaten gcopyn 0 xdut.xlobuf.gaten 0 1
edrainn dcopyn 0 xdut.xlobuf.drainn 0 1
xcopyn dcopyn gcopyn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

.option method=gear reltol=1e-4
.save v(lop) v(lon) v(xdut.gp) v(xdut.gn)
.save v(xdut.xlobuf.drainp) v(xdut.xlobuf.drainn) v(xdut.xlobuf.gatep) v(xdut.xlobuf.gaten)
.save @n.xcopyp.nsg13_lv_nmos[vdss] @n.xcopyn.nsg13_lv_nmos[vdss]

* Settle for four of the slowest coupling time constants (2.6 pF on 10 kohm,
* 26 ns), then read 24 whole LO cycles.
.tran 10p 113.81n 0 10p

.control
run

* take the LO tones at lop, lon and at the quad gates
let phase = 2*pi*2.448e9*time
let lodiff = v(lop) - v(lon)
let gatediff = v(xdut.gp) - v(xdut.gn)
let locos = lodiff*cos(phase)
let losin = lodiff*sin(phase)
let gatecos = gatediff*cos(phase)
let gatesin = gatediff*sin(phase)
meas tran locos_int integ locos from=104n to=113.80392n
meas tran losin_int integ losin from=104n to=113.80392n
meas tran gatecos_int integ gatecos from=104n to=113.80392n
meas tran gatesin_int integ gatesin from=104n to=113.80392n
let lo_amplitude = sqrt(locos_int^2 + losin_int^2)
let gate_amplitude = sqrt(gatecos_int^2 + gatesin_int^2)
let lobuf_gain = gate_amplitude/lo_amplitude
let lobuf_lo_v = lo_amplitude*2/9.80392n

* find the least saturation margin over the window
let marginp = v(xdut.xlobuf.drainp) - @n.xcopyp.nsg13_lv_nmos[vdss]
let marginn = v(xdut.xlobuf.drainn) - @n.xcopyn.nsg13_lv_nmos[vdss]
meas tran marginp_min min marginp from=104n to=113.80392n
meas tran marginn_min min marginn from=104n to=113.80392n
meas tran drainp_mean avg v(xdut.xlobuf.drainp) from=104n to=113.80392n
let lobuf_margin_v = (marginp_min + marginn_min)/2 - abs(marginp_min - marginn_min)/2
let lobuf_drain_v = drainp_mean

echo "lobuf_margin_v = $&lobuf_margin_v"
echo "lobuf_gain = $&lobuf_gain"
echo "lobuf_lo_v = $&lobuf_lo_v"
echo "lobuf_drain_v = $&lobuf_drain_v"
.endc
.end
