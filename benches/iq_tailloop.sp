Okemira quadrature tail servo stability

* The quadrature top level and its bias block are copied here with tailgate
* split in two, so that the loop can be broken between the tail amplifier
* output and the four sink gates with their MIM. Keep every other line the same
* as in ip/okemira_iq_top.spice and ip/okemira_iq_bias.spice
* (tests/test_iq_copies.py checks it).

* supply
vdd vdd 0 {vdd}

* idle RF and LO sources, 100 ohm differential each
rrfp rfp 0 50
rrfn rfn 0 50
rloip loip 0 50
rloin loin 0 50
rloqp loqp 0 50
rloqn loqn 0 50

* chain I
xgmi rfp rfn dpi dni vbgm 0 okemira_gm
xxfmri dpi dni vdd spi sni itailip itailin okemira_xfmr
xquadi spi sni gip gin opi oni 0 okemira_quad
xlobufi vdd 0 loip loin gip gin vblo vbqg okemira_lobuf
xifampi vdd 0 opi oni ifip ifin cmci vbif okemira_ifamp
xcmfbi vdd 0 ifip ifin cmref cmci okemira_cmfb

* chain Q
xgmq rfp rfn dpq dnq vbgm 0 okemira_gm
xxfmrq dpq dnq vdd spq snq itailqp itailqn okemira_xfmr
xquadq spq snq gqp gqn opq onq 0 okemira_quad
xlobufq vdd 0 loqp loqn gqp gqn vblo vbqg okemira_lobuf
xifampq vdd 0 opq onq ifqp ifqn cmcq vbif okemira_ifamp
xcmfbq vdd 0 ifqp ifqn cmref cmcq okemira_cmfb

* one bias for both chains
xbias vdd 0 vbgm vblo vbqg vbif cmref itailip itailin itailqp itailqn tailgate tailgatedrive okemira_iq_bias_tailbreak

* estimated wire loads
* These are the routes between the blocks in the quadrature floorplan (the
* document of that name, section Routes), at the mixer's 0.25 fF per um of
* Metal5. Chain I is the mirror image of chain Q about the RF input, so every
* route inside a chain is the mixer's and equal in both chains. This matters
* most on the switch nodes and quad gates, where 10 fF between the chains would
* cost 3 degrees. Every drawn block brings its own wiring in its extracted
* netlist.
* RF pins to both transconductors' input MIMs, one branch to each chain
* rfp 58 um to I and 62 um to Q, rfn 70 um to I and 66 um to Q: rfn's terminals sit 8 um higher
xwrfp rfp 0 cparasitic c=30f
xwrfn rfn 0 cparasitic c=34f
* RF drains to the primary, about 60 um each
xwdpi dpi 0 cparasitic c=15f
xwdni dni 0 cparasitic c=15f
xwdpq dpq 0 cparasitic c=15f
xwdnq dnq 0 cparasitic c=15f
* secondary to the quad sources, about 40 um each, equal by the mirror
xwspi spi 0 cparasitic c=10f
xwsni sni 0 cparasitic c=10f
xwspq spq 0 cparasitic c=10f
xwsnq snq 0 cparasitic c=10f
* LO buffer to the quad gates, about 80 um each, equal by the mirror
xwgip gip 0 cparasitic c=20f
xwgin gin 0 cparasitic c=20f
xwgqp gqp 0 cparasitic c=20f
xwgqn gqn 0 cparasitic c=20f
* quad drains to the IF amplifier, about 48 um each
xwopi opi 0 cparasitic c=12f
xwoni oni 0 cparasitic c=12f
xwopq opq 0 cparasitic c=12f
xwonq onq 0 cparasitic c=12f
* IF outputs to the pins and the CMFB sense, about 40 um each
xwifip ifip 0 cparasitic c=10f
xwifin ifin 0 cparasitic c=10f
xwifqp ifqp 0 cparasitic c=10f
xwifqn ifqn 0 cparasitic c=10f
* LO pins to the LO buffer inputs
* The pins sit together at the middle of the top edge in the source's phase
* order, loip, loqp, loin, loqn, so loin and loqp cross the axis: 344, 406, 352
* and 398 um. Each chain's two lines add up to 750 um, so the differential LO
* phase is the same in both chains and only the split between p and n differs.
xwloip loip 0 cparasitic c=86f
xwloin loin 0 cparasitic c=101.5f
xwloqp loqp 0 cparasitic c=88f
xwloqn loqn 0 cparasitic c=99.5f
* tail sinks, each chain's pair at its own edge of the bias, to its secondary centre taps, about 40 um each
xwtailip itailip 0 cparasitic c=10f
xwtailin itailin 0 cparasitic c=10f
xwtailqp itailqp 0 cparasitic c=10f
xwtailqn itailqn 0 cparasitic c=10f
* bias lines from the bias on the axis to both chains, one node each, both branches summed
* vbgm 90 um to each transconductor, vblo and vbqg 245 um to each LO buffer,
* vbif 410 um to each IF amplifier, cmref 485 um to each CMFB
xwvbgm vbgm 0 cparasitic c=45f
xwvblo vblo 0 cparasitic c=122.5f
xwvbqg vbqg 0 cparasitic c=122.5f
xwvbif vbif 0 cparasitic c=205f
xwcmref cmref 0 cparasitic c=242.5f

* IF loads, one on each pair
rloadi ifip ifin 10k
cloadi ifip ifin 1p
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 1p

* loop break
* The voltage source closes the loop at DC. The current source pushes into the
* amplifier output, so tailgate is the driven side and tailgatedrive the driving side.
vinj tailgate tailgatedrive dc 0 ac 1
iinj 0 tailgatedrive dc 0 ac 0

* bias block with the break
* The amplifier output is tailgatedrive here, and tailgate keeps the four sinks,
* the copy and xctailgate.
.subckt okemira_iq_bias_tailbreak vdd vss vbgm vblo vbqg vbif cmref itailip itailin itailqp itailqn tailgate tailgatedrive
* constant-gm reference
xpleft ngate pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ 20 uA at 1 uA/um, matches xpdiode
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ mirror master at 1 uA/um, about 0.5 V at slow
* The NMOS pair runs dense because an L = 0.5 um device at ff and 85 C leaks 13 nA/um with its gate at 0.
* At 2.5 uA/um the wide device leaks under 0.4 % of its current in the zero-current state.
xnref ngate ngate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 10 uA/um
xnwide pgate ngate degen vss sg13_lv_nmos w=8u l=0.5u ng=4 $ four fingers of xnref, sets the gm ratio
xrdegen degen vss vss rppd w=1u l=21u $ about 5.5 kohm for 20 uA at tt

* start-up
* The weak pull-up is four kit-length devices in series, so the sense branch stays near 1 % of the reference current.
xpsense1 sense1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ minimum width at the longest kit length
xpsense2 sense2 vss sense1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ same as xpsense1
xpsense3 sense3 vss sense2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ same as xpsense1
xpsense4 sense vss sense3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ same as xpsense1
xnsense sense ngate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ same as xnref, so it sinks far more than the pull-up once the reference runs
xnkick pgate sense kick vss sg13_lv_nmos w=1u l=0.5u ng=1 $ start-up leg, off with its gate below its source in operation
xrkick kick ngate vss rppd w=1u l=21u $ same as xrdegen, limits the kick current

* gate bias replicas
* The transconductor gate bias sums two currents. A constant-gm loop of the
* transconductor's own finger follows 1/R but, with rppd at its corner cases,
* moves gm by -15 and +16 %. A threshold-over-R current rises when cold and
* slow, and a 3 to 2 share of it centres gm within a few percent.
xngm vbgm vbgm vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ one finger of a transconductor device, which runs 19 times this current at its higher drain voltage
xpgmloop vbgm gmmirror vdd vdd sg13_lv_pmos w=24u l=2u ng=6 $ 25 uA, two fifths of the replica current
xpgmthresh vbgm thmirror vdd vdd sg13_lv_pmos w=52u l=2u ng=13 $ 37 uA, three fifths of the replica current
xcgm vbgm vss cap_cmim w=28.3u l=28.3u $ 1.2 pF, twice the mixer's, because the gate feeds of two transconductors now drive vbgm

* LO buffer gate bias
xplo vblo pgate vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20 $ 100 uA for the LO buffer replica
xnlo vblo vblo vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ one finger of an LO buffer device, a tenth of its current
xclo vblo vss cap_cmim w=28.3u l=28.3u $ 1.2 pF, twice the mixer's, because two LO buffers now feed LO back into vblo

* transconductor gm loop
* Both short devices sit under cascodes of the same size, so they see the same
* drain voltage and their gate-source difference is set by the resistor alone.
xpgm1 gmgate gmmirror vdd vdd sg13_lv_pmos w=60u l=2u ng=12 $ long for a 1 to 1 ratio across unequal drain voltages
xpgm2 gmmirror gmmirror vdd vdd sg13_lv_pmos w=60u l=2u ng=12 $ same as xpgm1
xngmcas1 gmgate gmgate gmcas1 vss sg13_lv_nmos w=20u l=1u ng=4 $ low threshold, holds the replica drain near 0.2 V
xngmref gmcas1 gmgate vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ one transconductor finger at 16 uA/um, 63 uA at tt
xngmcas2 gmmirror gmgate gmcas2 vss sg13_lv_nmos w=20u l=1u ng=4 $ same as xngmcas1
xngmwide gmcas2 gmgate gmdegen vss sg13_lv_nmos w=16u l=0.13u ng=4 $ four fingers of xngmref
xrgm gmdegen vss vss rppd w=1u l=5u $ about 1.4 kohm sets the loop gm
* A fixed leg from the reference keeps the loop out of its zero-current state.
xngmkick gmmirror ngate vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ 1.5 uA, about 2 % of the loop current

* threshold-referenced current
* thnode holds the gate-source voltage of xnthsense, so xrthresh carries it over R.
xpthup thdrive pgate vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ 5 uA into the sense device
xnthsense thdrive thnode vss vss sg13_lv_nmos w=10u l=1u ng=2 $ 0.5 uA/um, 0.25 V at tt and 0.31 V at slow
xnthfollow thmirror thdrive thnode vss sg13_lv_nmos w=20u l=0.5u ng=4 $ carries the resistor current
xrthresh thnode vss vss rppd w=1u l=33u $ about 8.6 kohm, 29 uA at tt
xpthmirror thmirror thmirror vdd vdd sg13_lv_pmos w=40u l=2u ng=8 $ mirror master, same length as xpgmthresh
xcthdrive thdrive vss cap_cmim w=10u l=10u $ 0.1 pF, dominant pole of the follower loop

* quad gate common mode
xpqg vbqg pgate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ 30 uA, 10 uA/um in the switch replica
xnqg vbqg vbqg qgbase vss sg13_lv_nmos w=3u l=0.13u ng=1 $ one tenth of a quad switch
* The base stands in for the tail drain voltage. The rppd sets it when cold and the diode clamps it when hot, which holds it near 0.21 to 0.26 V although the current spans 0.6 to 1.5 times.
xrqg qgbase vss vss rppd w=1u l=42u $ about 11 kohm, 0.21 V at slow
xnclamp qgbase qgbase vss vss sg13_lv_nmos w=15u l=0.5u ng=3 $ 2 uA/um, takes over from xrqg above about 0.22 V
xcqg vbqg vss cap_cmim w=28.3u l=28.3u $ 1.2 pF, twice the mixer's, because the gate feeds of two quads now drive vbqg

* quad tail sinks
* An amplifier sets tailgate so that xntailcopy sinks 30 uA with its drain at
* the mean of the four tail voltages. The LO lifts the switch sources by about
* 0.13 V, and even a long sink near 0.2 V has only about 2 kohm of output
* resistance, so the copy must follow the tails for the sinks to hold their current.
xptail tailcopy pgate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ 30 uA into the copy
xntailcopy tailcopy tailgate vss vss sg13_lv_nmos w=16u l=0.4u ng=4 $ 1/20 of each sink
* One sink for each half of each chain's split secondary tap, so each switch pair has its own tail.
xntailip itailip tailgate vss vss sg13_lv_nmos w=320u l=0.4u ng=80 $ 0.6 mA at 1.9 uA/um, Vdsat about 0.13 V
xntailin itailin tailgate vss vss sg13_lv_nmos w=320u l=0.4u ng=80 $ same as xntailip
xntailqp itailqp tailgate vss vss sg13_lv_nmos w=320u l=0.4u ng=80 $ same as xntailip, for chain Q
xntailqn itailqn tailgate vss vss sg13_lv_nmos w=320u l=0.4u ng=80 $ same as xntailip, for chain Q
* The two added sinks bring 1.6 pF of gate capacitance at tt, so the MIM gives up as much
* and tailgate carries the mixer's 7.0 pF, with the loop's dominant pole where it was.
xctailgate tailgate vss cap_cmim w=50.6u l=50.6u $ 3.85 pF, 1.56 pF less than the mixer's 5.4 pF against the two added sinks' gates (0.78 pF each at tt)

* mean tail voltage
* Four resistors of twice the mixer's value keep its 10 kohm source resistance
* at tailmean, so the ripple filter and the loop's second pole stay where they were.
xrmeanip itailip tailmean vss rppd w=0.5u l=76u $ about 40 kohm, twice the mixer's 20 kohm because four tails now share tailmean
xrmeanin itailin tailmean vss rppd w=0.5u l=76u $ same as xrmeanip
xrmeanqp itailqp tailmean vss rppd w=0.5u l=76u $ same as xrmeanip
xrmeanqn itailqn tailmean vss rppd w=0.5u l=76u $ same as xrmeanip
xcmean tailmean vss cap_cmim w=20u l=20u $ 0.6 pF, with the four resistors removes the ripple at twice the LO

* tail amplifier
* The inputs sit near 0.2 to 0.4 V, so the pair is PMOS.
xptailamp ampsource pgate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ 10 uA
xpcopyin ampmirror tailcopy ampsource vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ the copy drain side
xpmeanin tailgatedrive tailmean ampsource vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ same as xpcopyin
xnampdiode ampmirror ampmirror vss vss sg13_lv_nmos w=5u l=1u ng=1 $ 1 uA/um, near the tailgate voltage
xnampout tailgatedrive ampmirror vss vss sg13_lv_nmos w=5u l=1u ng=1 $ same as xnampdiode

* IF sink bias
xpif vbif pgate vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5 $ 25 uA for the IF sink replica
xnif vbif vbif vss vss sg13_lv_nmos w=8u l=2u ng=2 $ one tenth of an IF sink

* common-mode reference
xrdrain vdd draincopy vss rppd w=1u l=38u $ 9.9 kohm, 22 times R_L, so 25 uA gives 0.25 V against the 0.27 V quad load drop
xndrain draincopy vbif vss vss sg13_lv_nmos w=8u l=2u ng=2 $ 25 uA, same as xnif
* The divider current does not follow the reference current, so the replica's
* share of its sink rises at the hot corners. At 7/60 of the pair width it
* matches the pair's current density at 1.08 V and 85 C, where the margin is least.
xnpair vdd draincopy pairsource vss sg13_lv_nmos w=7u l=0.5u ng=7 $ IF pair replica with its 1 um fingers
xnpairsink pairsource vbif vss vss sg13_lv_nmos w=16u l=2u ng=4 $ 50 uA, the replica current plus the divider current
* Place cmref 0.56 of the way from the pair source to vdd, about 0.4 V above the
* source at every corner (0.36 to 0.44 V). A reference current in one resistor
* would span 0.26 to 0.53 V, because the constant-gm current times a resistor
* follows the mobility.
xrtop vdd cmref vss rppd w=1u l=49.5u $ 12.6 kohm, upper leg of the divider
xrshift cmref pairsource vss rppd w=1u l=63u $ 16 kohm, lower leg, 25 uA at tt
.ends okemira_iq_bias_tailbreak

.option method=gear reltol=1e-4

.control
* read the operating point
* The .ac sees the idle quadrature circuit, with the tail nodes about 0.13 V
* below where the LO lifts them. The sinks have less headroom here than in
* operation. sink_ua and sink_q_ua read one sink of each chain.
op
let tailgate_v = v(tailgate)
let tail_v = (v(itailip) + v(itailin) + v(itailqp) + v(itailqn))/4
let copy_v = v(xbias.tailcopy)
let sink_ua = @n.xbias.xntailip.nsg13_lv_nmos[ids]*1e6
let sink_q_ua = @n.xbias.xntailqp.nsg13_lv_nmos[ids]*1e6
let copy_ua = @n.xbias.xntailcopy.nsg13_lv_nmos[ids]*1e6
echo "tailgate_v = $&tailgate_v"
echo "tail_v = $&tail_v"
echo "copy_v = $&copy_v"
echo "sink_ua = $&sink_ua"
echo "sink_q_ua = $&sink_q_ua"
echo "copy_ua = $&copy_ua"

* inject voltage
ac dec 40 1 10g
let vdriven = v(tailgate)
let vdriving = v(tailgatedrive)

* inject current
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 10g

* combine both by the double-injection formula
* Tv = -v(driving)/v(driven) and Ti = i(into the amplifier output)/i(into tailgate).
* For a negative loop the result is a positive real number at low frequency.
let tv = -ac1.vdriving/ac1.vdriven
let idriven = -i(vinj)
let idriving = 1 - idriven
let ti = idriving/idriven
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi

* read the low-frequency gain and sign
meas ac dc_gain_db find loop_db at=10
meas ac dc_phase_deg find loop_deg at=10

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
  echo "iq_tailloop: the loop gain never falls through 0 dB, so no phase margin is read"
end
.endc
.end
