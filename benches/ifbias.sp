Okemira IF amplifier bias

.include ip/okemira_top.spice

* supply
vdd vdd 0 {vdd}

* idle RF and LO sources, 100 ohm differential
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

* device under test and IF load
xdut vdd 0 rfp rfn lop lon ifp ifn okemira_top
rload ifp ifn 10k
cload ifp ifn 1p

.option method=gear reltol=1e-4
.save v(ifp) v(ifn) v(xdut.xifamp.srcp) v(xdut.cmref)
.save @n.xdut.xifamp.xmp.nsg13_lv_nmos[vds] @n.xdut.xifamp.xmp.nsg13_lv_nmos[vdss]
.save @n.xdut.xifamp.xmn.nsg13_lv_nmos[vds] @n.xdut.xifamp.xmn.nsg13_lv_nmos[vdss]

.control
* read the operating point
op
let marginp = @n.xdut.xifamp.xmp.nsg13_lv_nmos[vds] - @n.xdut.xifamp.xmp.nsg13_lv_nmos[vdss]
let marginn = @n.xdut.xifamp.xmn.nsg13_lv_nmos[vds] - @n.xdut.xifamp.xmn.nsg13_lv_nmos[vdss]
let ifpair_margin_op_v = (marginp + marginn)/2 - abs(marginp - marginn)/2
echo "ifpair_margin_op_v = $&ifpair_margin_op_v"

* settle in a short transient
* A failed operating point silently becomes a transient one, so the figures
* are read at the end of a transient and compared with the value 1 us earlier.
tran 10n 2u
let marginp = @n.xdut.xifamp.xmp.nsg13_lv_nmos[vds] - @n.xdut.xifamp.xmp.nsg13_lv_nmos[vdss]
let marginn = @n.xdut.xifamp.xmn.nsg13_lv_nmos[vds] - @n.xdut.xifamp.xmn.nsg13_lv_nmos[vdss]
let worse = (marginp + marginn)/2 - abs(marginp - marginn)/2
let outcm = (v(ifp) + v(ifn))/2
let shift = v(xdut.cmref) - v(xdut.xifamp.srcp)
meas tran ifpair_margin_v find worse at=2u
meas tran margin_early find worse at=1u
meas tran outcm_v find outcm at=2u
meas tran cmref_shift_v find shift at=2u
let ifpair_settle_v = abs(ifpair_margin_v - margin_early)
echo "ifpair_settle_v = $&ifpair_settle_v"
.endc
.end
