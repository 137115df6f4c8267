Okemira IF common-mode loop stability

* The top level is copied here with cmc split in two, so that the loop can be
* broken between the CMFB output and the IF amplifier's cmc input. Keep every
* line below the same as in the top level, wire loads included.

* supply
vdd vdd 0 {vdd}

* idle RF and LO sources, 100 ohm differential
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

* signal path
xgm rfp rfn dp dn vbgm 0 okemira_gm
xxfmr dp dn vdd sp sn itailp itailn okemira_xfmr
xquad sp sn gp gn op on 0 okemira_quad
xlobuf vdd 0 lop lon gp gn vblo vbqg okemira_lobuf
xifamp vdd 0 op on ifp ifn cmcin vbif okemira_ifamp
xcmfb vdd 0 ifp ifn cmref cmcout okemira_cmfb
xbias vdd 0 vbgm vblo vbqg vbif cmref itailp itailn okemira_bias

* estimated wire loads
xwdp dp 0 cparasitic c=15f
xwdn dn 0 cparasitic c=15f
xwsp sp 0 cparasitic c=10f
xwsn sn 0 cparasitic c=10f
xwgp gp 0 cparasitic c=20f
xwgn gn 0 cparasitic c=20f
xwop op 0 cparasitic c=12f
xwon on 0 cparasitic c=12f
xwifp ifp 0 cparasitic c=10f
xwifn ifn 0 cparasitic c=10f
xwtailp itailp 0 cparasitic c=8f
xwtailn itailn 0 cparasitic c=8f


* IF load
rload ifp ifn 10k
cload ifp ifn 1p

* loop break
* The voltage source closes the loop at DC. The current source pushes into the
* CMFB output, so cmcin is the driven side and cmcout the driving side.
vinj cmcin cmcout dc 0 ac 1
iinj 0 cmcout dc 0 ac 0

.option method=gear reltol=1e-4

.control
* inject voltage
ac dec 40 10k 10g
let vdriven = v(cmcin)
let vdriving = v(cmcout)

* inject current
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 10g

* combine both by the double-injection formula
* Tv = -v(driving)/v(driven) and Ti = i(into the CMFB output)/i(into cmcin).
* For a negative loop the result is a positive real number at low frequency.
let tv = -ac1.vdriving/ac1.vdriven
let idriven = -i(vinj)
let idriving = 1 - idriven
let ti = idriving/idriven
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi

* read the low-frequency gain and sign
meas ac dc_gain_db find loop_db at=10k
meas ac dc_phase_deg find loop_deg at=10k

* find the first falling crossover by hand
* A loop of the wrong sign may never cross 0 dB, and a failed meas would void
* the run, so the search prints no margin then and the rows above still judge it.
let freq = real(frequency)
let points = length(loop_db)
let crossing = -1
let index = 1
while index < points
  if crossing < 0
    if loop_db[index - 1] > 0
      if loop_db[index] <= 0
        let crossing = index
      end
    end
  end
  let index = index + 1
end
if crossing > 0
  let high = crossing - 1
  let fraction = loop_db[high] / (loop_db[high] - loop_db[crossing])
  let crossover_hz = freq[high] + fraction * (freq[crossing] - freq[high])
  let phase_at_crossover = loop_deg[high] + fraction * (loop_deg[crossing] - loop_deg[high])
  let phase_margin_deg = 180 + phase_at_crossover
  echo "crossover_hz = $&crossover_hz"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "stability: the loop gain never falls through 0 dB, so no phase margin is read"
end
.endc
.end
