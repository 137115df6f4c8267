* Okemira top level
.subckt okemira_top vdd vss rfp rfn lop lon ifp ifn

* signal path
xgm rfp rfn dp dn vbgm vss okemira_gm
xxfmr dp dn vdd sp sn itailp itailn okemira_xfmr
xquad sp sn gp gn op on vss okemira_quad
xlobuf vdd vss lop lon gp gn vblo vbqg okemira_lobuf
xifamp vdd vss op on ifp ifn cmc vbif okemira_ifamp
xcmfb vdd vss ifp ifn cmref cmc okemira_cmfb
xbias vdd vss vbgm vblo vbqg vbif cmref itailp itailn okemira_bias

* estimated wire loads
* These are the routes between the blocks. Every drawn block brings its own
* wiring in its extracted netlist.
* RF drains to the primary, about 60 um of Metal5 each
xwdp dp vss cparasitic c=15f
xwdn dn vss cparasitic c=15f
* secondary to the quad sources, about 40 um each
xwsp sp vss cparasitic c=10f
xwsn sn vss cparasitic c=10f
* LO buffer to the quad gates, about 80 um each
xwgp gp vss cparasitic c=20f
xwgn gn vss cparasitic c=20f
* quad drains to the IF amplifier, about 50 um each
xwop op vss cparasitic c=12f
xwon on vss cparasitic c=12f
* IF outputs to the pins and the CMFB sense
xwifp ifp vss cparasitic c=10f
xwifn ifn vss cparasitic c=10f
* tail sinks to the secondary centre taps
xwtailp itailp vss cparasitic c=8f
xwtailn itailn vss cparasitic c=8f

.ends okemira_top
