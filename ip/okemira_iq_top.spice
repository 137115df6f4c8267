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
* These are the routes between the blocks, each chain with its own. The drawn
* quads and LO buffers bring their own wiring in their extracted netlists.
* RF drains to the primary, about 60 um of Metal5 each
xwdpi dpi vss cparasitic c=15f
xwdni dni vss cparasitic c=15f
xwdpq dpq vss cparasitic c=15f
xwdnq dnq vss cparasitic c=15f
* secondary to the quad sources, about 40 um each
xwspi spi vss cparasitic c=10f
xwsni sni vss cparasitic c=10f
xwspq spq vss cparasitic c=10f
xwsnq snq vss cparasitic c=10f
* LO buffer to the quad gates, about 80 um each
xwgip gip vss cparasitic c=20f
xwgin gin vss cparasitic c=20f
xwgqp gqp vss cparasitic c=20f
xwgqn gqn vss cparasitic c=20f
* quad drains to the IF amplifier, about 50 um each
xwopi opi vss cparasitic c=12f
xwoni oni vss cparasitic c=12f
xwopq opq vss cparasitic c=12f
xwonq onq vss cparasitic c=12f
* IF outputs to the pins and the CMFB sense
xwifip ifip vss cparasitic c=10f
xwifin ifin vss cparasitic c=10f
xwifqp ifqp vss cparasitic c=10f
xwifqn ifqn vss cparasitic c=10f
* tail sinks to the secondary centre taps
xwtailip itailip vss cparasitic c=8f
xwtailin itailin vss cparasitic c=8f
xwtailqp itailqp vss cparasitic c=8f
xwtailqn itailqn vss cparasitic c=8f

.ends okemira_iq_top
