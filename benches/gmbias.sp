Okemira transconductor bias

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
.save i(vdd) v(vdd)
.save @n.xdut.xgm.xmp.nsg13_lv_nmos[gm] @n.xdut.xgm.xmn.nsg13_lv_nmos[gm]
.save @n.xdut.xgm.xmp.nsg13_lv_nmos[ids] @n.xdut.xgm.xmn.nsg13_lv_nmos[ids]

.control
op

* settle in a short transient
* A failed operating point silently becomes a transient one, so every figure
* is read at the end of a transient and checked against the value 0.5 us earlier.
tran 10n 1.5u
let gmp = @n.xdut.xgm.xmp.nsg13_lv_nmos[gm] * 1e3
let gmn = @n.xdut.xgm.xmn.nsg13_lv_nmos[gm] * 1e3
let lower = (gmp + gmn)/2 - abs(gmp - gmn)/2
let idsp = @n.xdut.xgm.xmp.nsg13_lv_nmos[ids] * 1e3
let idsn = @n.xdut.xgm.xmn.nsg13_lv_nmos[ids] * 1e3
let supply = -i(vdd) * 1e3
meas tran gm_ms find lower at=1.5u
meas tran gm_early find lower at=1u
meas tran gm_current_p find idsp at=1.5u
meas tran gm_current_n find idsn at=1.5u
meas tran supply_ma find supply at=1.5u
meas tran supply_v find v(vdd) at=1.5u

* report the figures
let gm_current_ma = (gm_current_p + gm_current_n)/2
let power_mw = supply_ma * supply_v
let gm_settle = abs(gm_ms - gm_early)/gm_ms
echo "gm_ms = $&gm_ms"
echo "gm_current_ma = $&gm_current_ma"
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
echo "gm_settle = $&gm_settle"
.endc
.end
