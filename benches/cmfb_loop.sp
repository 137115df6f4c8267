Okemira IF common-mode loop, the IF amplifier and its CMFB alone

* supply
vdd vdd 0 {vdd}

* IF sink bias replica, as xnif in the bias block
ibif vdd vbif 25u
xnif vbif vbif 0 0 sg13_lv_nmos w=8u l=2u ng=2

* common-mode reference
* The bias block's divider on its own pair replica sets the value at each
* corner, and an ideal buffer drives cmref from it.
xrdrain vdd draincopy 0 rppd w=1u l=38u
xndrain draincopy vbif 0 0 sg13_lv_nmos w=8u l=2u ng=2
xnpair vdd draincopy pairsource 0 sg13_lv_nmos w=7u l=0.5u ng=7
xnpairsink pairsource vbif 0 0 sg13_lv_nmos w=16u l=2u ng=4
xrtop vdd divider 0 rppd w=1u l=49.5u
xrshift divider pairsource 0 rppd w=1u l=63u
ecmref cmref 0 divider 0 1

* quad drain currents, 0.6 mA out of each load
iqp inp 0 dc 0.6m
iqn inn 0 dc 0.6m

* devices under test and IF load
xifamp vdd 0 inp inn ifp ifn cmcin vbif okemira_ifamp
xcmfb vdd 0 ifp ifn cmref cmcout okemira_cmfb
rload ifp ifn 10k
cload ifp ifn 1p

* loop break
* The voltage source closes the loop at DC. The current source pushes into the
* CMFB output, so cmcin is the driven side and cmcout the driving side.
vinj cmcin cmcout dc 0 ac 1
iinj 0 cmcout dc 0 ac 0

.option method=gear reltol=1e-4

.control
* read the operating point
op
let loop_outcm_v = (v(ifp) + v(ifn))/2
let loop_cmref_v = v(cmref)
let loop_cmc_v = v(cmcin)
echo "loop_outcm_v = $&loop_outcm_v"
echo "loop_cmref_v = $&loop_cmref_v"
echo "loop_cmc_v = $&loop_cmc_v"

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
  echo "cmfb_loop: the loop gain never falls through 0 dB, so no phase margin is read"
end
.endc
.end
