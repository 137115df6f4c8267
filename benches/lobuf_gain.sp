Okemira LO buffer gain into the quad gates

* supply
vdd vdd 0 {vdd}

* LO source, 100 ohm differential
vlop losp 0 dc 0 ac 0.5
vlon losn 0 dc 0 ac -0.5
rlop losp lop 50
rlon losn lon 50

* gate bias replicas
* vblo is a 100 uA diode of one buffer finger's size, vbqg the quad gate common mode.
ilo vdd vblo 100u
xnlo vblo vblo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
vqg vbqg 0 0.8

* device under test
xdut vdd 0 lop lon gp gn vblo vbqg okemira_lobuf

* quad gate load
* Four switches of the quad, sources at the tail voltage and drains at the quad
* drain voltage, with the estimated wiring to the quad.
vtail tail 0 0.25
vqdrain qdrain 0 {vdd - 0.3}
xma1 qdrain gp tail 0 sg13_lv_nmos w=30u l=0.13u ng=6
xma2 qdrain gn tail 0 sg13_lv_nmos w=30u l=0.13u ng=6
xmb1 qdrain gn tail 0 sg13_lv_nmos w=30u l=0.13u ng=6
xmb2 qdrain gp tail 0 sg13_lv_nmos w=30u l=0.13u ng=6
xwgp gp 0 cparasitic c=20f
xwgn gn 0 cparasitic c=20f

.option method=gear reltol=1e-4

.control
* check the bias and read the gain at the LO frequency
op
let drain_v = v(xdut.drainp)
let supply_ma = -i(vdd)*1000
echo "drain_v = $&drain_v"
echo "supply_ma = $&supply_ma"
ac lin 1 2.448G 2.448G
let lobuf_gain = mag(v(gp) - v(gn))/mag(v(lop) - v(lon))
echo "lobuf_gain = $&lobuf_gain"
.endc
.end
