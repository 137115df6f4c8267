Okemira IF common-mode loop stability

* The whole circuit with the common-mode loop broken at cmc. The blocks are
* wired as in the top level so that the IF amplifier sees its real quad,
* bias and load. RF and LO are idle, which leaves the quad balanced.

* supply
vdd vdd 0 {vdd}

* idle RF and LO sources, 100 ohm differential
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

* blocks as in the top level
xgm rfp rfn dp dn vbgm 0 okemira_gm
xxfmr dp dn vdd sp sn itailp itailn okemira_xfmr
xquad sp sn gp gn op on 0 okemira_quad
xlobuf vdd 0 lop lon gp gn vblo vbqg okemira_lobuf
xifamp vdd 0 op on ifp ifn cmcin vbif okemira_ifamp
xcmfb vdd 0 ifp ifn cmref cmcout okemira_cmfb
xbias vdd 0 vbgm vblo vbqg vbif cmref itailp itailn okemira_bias

* IF load
rload ifp ifn 10k
cload ifp ifn 1p

* loop break with voltage and current injection
vinj cmcin cmcout dc 0 ac 1
iinj 0 cmcout dc 0 ac 0

.option method=gear reltol=1e-4

.control
* inject voltage, then current
ac dec 40 10k 10g
let vout = v(cmcout)
let vin = v(cmcin)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 10g

* combine both injections by the double-injection formula
let tv = -ac1.vout/ac1.vin
let ib = -i(vinj)
let ia = 1 - ib
let ti = ia/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=10k
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + phase_at_crossover
print phase_margin_deg
.endc
.end
