Okemira transformer transfer sweep

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbgm vblo vbqg vbif cmref itailp itailn okemira_bias

* RF source, 100 ohm differential
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* signal path
xgm rfp rfn dp dn vbgm 0 okemira_gm
xxfmr dp dn vdd sp sn itailp itailn okemira_xfmr
xquad sp sn gp gn op on 0 okemira_quad
xifamp vdd 0 op on ifp ifn cmc vbif okemira_ifamp
xcmfb vdd 0 ifp ifn cmref cmc okemira_cmfb
rload ifp ifn 10k
cload ifp ifn 1p

* wire loads as in the top level
xwdp dp 0 cparasitic c=15f
xwdn dn 0 cparasitic c=15f
xwsp sp 0 cparasitic c=10f
xwsn sn 0 cparasitic c=10f
xwgp gp 0 cparasitic c=20f
xwgn gn 0 cparasitic c=20f
xwop op 0 cparasitic c=12f
xwon on 0 cparasitic c=12f


* quad gates, frozen at one LO phase for each .ac
vgp gp 0 dc 0.8
vgn gn 0 dc 0.8

.control
* find the quad gate common mode
op
let common = v(vbqg)
echo "gate_common_v = $&common"
set bias = $curplot

* Average the transfer over the LO cycle. The quad gates carry 0.52 V
* differential peak in the convert bench at tt (LO buffer gain 2.6), and the
* transfer depends only on the magnitude of cos(phase), so six phases over a
* quarter cycle stand for 24 over the whole cycle.
setplot const
let common = {$bias}.common
let gate_peak = 0.52
let phases = 6
let phase = 0
while phase < phases
  let theta = (phase + 0.5) * pi / (2 * phases)
  let vpos = common + gate_peak / 2 * cos(theta)
  let vneg = common - gate_peak / 2 * cos(theta)
  alter vgp dc = $&vpos
  alter vgn dc = $&vneg
  ac lin 351 1.5g 5g

  * Take the quad current as the secondary current in phase with the switch-node
  * voltage, which needs none of the quad's devices by name. The
  * tuning MIM and the wiring carry only quadrature current.
  let gmp = @n.xgm.xmp.nsg13_lv_nmos[gm] * v(xgm.gatep) + @n.xgm.xmp.nsg13_lv_nmos[gds] * v(dp)
  let gmn = @n.xgm.xmn.nsg13_lv_nmos[gm] * v(xgm.gaten) + @n.xgm.xmn.nsg13_lv_nmos[gds] * v(dn)
  let vsec = v(sp) - v(sn)
  let isec = -l.xxfmr.ls1#branch - l.xxfmr.ls2#branch
  let inphase = (real(isec) * real(vsec) + imag(isec) * imag(vsec)) / mag(vsec)
  let transfer = inphase / mag(gmp - gmn)

  * add this phase to the average
  set sweep = $curplot
  setplot const
  if phase = 0
    let total = {$sweep}.transfer
    let freq = real({$sweep}.frequency)
  else
    let total = total + {$sweep}.transfer
  end
  let phase = phase + 1
end

* read the averaged transfer at 2.45 GHz
let ratio = total / phases
let points = length(ratio)
let xfmr_ac_ratio = ratio[95]
let check_ghz = freq[95] / 1e9
echo "check_ghz = $&check_ghz"
echo "xfmr_ac_ratio = $&xfmr_ac_ratio"

* find the highest point and count the peaks in the band
let best = 0
let peak_count = 0
let index = 1
while index < points - 1
  if ratio[index] > ratio[best]
    let best = index
  end
  if ratio[index] > ratio[index - 1]
    if ratio[index] >= ratio[index + 1]
      let peak_count = peak_count + 1
    end
  end
  let index = index + 1
end
let peak_ghz = freq[best] / 1e9
let peak_ratio = ratio[best]
echo "peak_ghz = $&peak_ghz"
echo "peak_ratio = $&peak_ratio"
echo "peak_count = $&peak_count"
.endc
.end
