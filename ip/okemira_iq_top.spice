* Okemira quadrature top level
* Two of the mixer's signal chains, I and Q, whose transconductor inputs share
* the RF pins, with one bias for both. Q's LO lags I's by 90 degrees.
.subckt okemira_iq_top vdd vss rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn

* chain I
xgmi rfp rfn dpi dni vbgm vss okemira_gm
xxfmri dpi dni vdd spi sni itailip itailin okemira_xfmr
xquadi spi sni gip gin opi oni vss okemira_quad
xlobufi vdd vss loip loin gip gin vblo vbqg okemira_lobuf
xifampi vdd vss opi oni ifip ifin cmci vbif okemira_ifamp
xcmfbi vdd vss ifip ifin cmref cmci okemira_cmfb

* chain Q
xgmq rfp rfn dpq dnq vbgm vss okemira_gm
xxfmrq dpq dnq vdd spq snq itailqp itailqn okemira_xfmr
xquadq spq snq gqp gqn opq onq vss okemira_quad
xlobufq vdd vss loqp loqn gqp gqn vblo vbqg okemira_lobuf
xifampq vdd vss opq onq ifqp ifqn cmcq vbif okemira_ifamp
xcmfbq vdd vss ifqp ifqn cmref cmcq okemira_cmfb

* one bias for both chains
xbias vdd vss vbgm vblo vbqg vbif cmref itailip itailin itailqp itailqn okemira_iq_bias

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
xwrfp rfp vss cparasitic c=30f
xwrfn rfn vss cparasitic c=34f
* RF drains to the primary, about 60 um each
xwdpi dpi vss cparasitic c=15f
xwdni dni vss cparasitic c=15f
xwdpq dpq vss cparasitic c=15f
xwdnq dnq vss cparasitic c=15f
* secondary to the quad sources, about 40 um each, equal by the mirror
xwspi spi vss cparasitic c=10f
xwsni sni vss cparasitic c=10f
xwspq spq vss cparasitic c=10f
xwsnq snq vss cparasitic c=10f
* LO buffer to the quad gates, about 80 um each, equal by the mirror
xwgip gip vss cparasitic c=20f
xwgin gin vss cparasitic c=20f
xwgqp gqp vss cparasitic c=20f
xwgqn gqn vss cparasitic c=20f
* quad drains to the IF amplifier, about 48 um each
xwopi opi vss cparasitic c=12f
xwoni oni vss cparasitic c=12f
xwopq opq vss cparasitic c=12f
xwonq onq vss cparasitic c=12f
* IF outputs to the pins and the CMFB sense, about 40 um each
xwifip ifip vss cparasitic c=10f
xwifin ifin vss cparasitic c=10f
xwifqp ifqp vss cparasitic c=10f
xwifqn ifqn vss cparasitic c=10f
* LO pins to the LO buffer inputs
* The pins sit together at the middle of the top edge in the source's phase
* order, loip, loqp, loin, loqn, so loin and loqp cross the axis: 344, 406, 352
* and 398 um. Each chain's two lines add up to 750 um, so the differential LO
* phase is the same in both chains and only the split between p and n differs.
xwloip loip vss cparasitic c=86f
xwloin loin vss cparasitic c=101.5f
xwloqp loqp vss cparasitic c=88f
xwloqn loqn vss cparasitic c=99.5f
* tail sinks, each chain's pair at its own edge of the bias, to its secondary centre taps, about 40 um each
xwtailip itailip vss cparasitic c=10f
xwtailin itailin vss cparasitic c=10f
xwtailqp itailqp vss cparasitic c=10f
xwtailqn itailqn vss cparasitic c=10f
* bias lines from the bias on the axis to both chains, one node each, both branches summed
* vbgm 90 um to each transconductor, vblo and vbqg 245 um to each LO buffer,
* vbif 410 um to each IF amplifier, cmref 485 um to each CMFB
xwvbgm vbgm vss cparasitic c=45f
xwvblo vblo vss cparasitic c=122.5f
xwvbqg vbqg vss cparasitic c=122.5f
xwvbif vbif vss cparasitic c=205f
xwcmref cmref vss cparasitic c=242.5f

.ends okemira_iq_top
