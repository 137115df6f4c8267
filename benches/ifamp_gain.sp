Okemira IF amplifier gain into the IF load

* supply
vdd vdd 0 {vdd}

* IF sink bias replica, as xnif in the bias block
ibif vdd vbif 25u
xnif vbif vbif 0 0 sg13_lv_nmos w=8u l=2u ng=2

* common-mode reference, the divider of the bias block on its own pair replica
xrdrain vdd draincopy 0 rppd w=1u l=38u
xndrain draincopy vbif 0 0 sg13_lv_nmos w=8u l=2u ng=2
xnpair vdd draincopy pairsource 0 sg13_lv_nmos w=7u l=0.5u ng=7
xnpairsink pairsource vbif 0 0 sg13_lv_nmos w=16u l=2u ng=4
xrtop vdd cmref 0 rppd w=1u l=49.5u
xrshift cmref pairsource 0 rppd w=1u l=63u

* ideal common-mode loop
* The gain of 1000 holds the output common mode within a millivolt of cmref
* and, being common-mode only, leaves the differential gain alone. The tanh
* keeps cmc between the rails, because an unbounded source lets the operating
* point settle with the cmc gates far above vdd and fed by gate leakage.
bcmc cmc 0 v = {vdd/2} * (1 + tanh(2000/{vdd} * ((v(outp) + v(outn))/2 - v(cmref))))
.nodeset v(cmc)=0.6

* quad drain currents, 0.6 mA out of each load, with a differential AC part
iinp inp 0 dc 0.6m ac 0.5u
iinn inn 0 dc 0.6m ac -0.5u

* device under test and IF load
xdut vdd 0 inp inn outp outn cmc vbif okemira_ifamp
rload outp outn 10k
cload outp outn 1p

.option method=gear reltol=1e-4

.control
* read the bias
op
let if_outcm_v = (v(outp) + v(outn))/2
let if_cmref_v = v(cmref)
let if_cmc_v = v(cmc)
let if_input_v = (v(inp) + v(inn))/2
echo "if_outcm_v = $&if_outcm_v"
echo "if_cmref_v = $&if_cmref_v"
echo "if_cmc_v = $&if_cmc_v"
echo "if_input_v = $&if_input_v"

* read the gain at 2 MHz
ac lin 1 2meg 2meg
let if_gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
echo "if_gain = $&if_gain"
.endc
.end
