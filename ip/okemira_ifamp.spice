* Okemira IF amplifier
.subckt okemira_ifamp vdd vss inp inn outp outn cmc vbif

* quad loads
* 450 ohm keeps the quad drain near vdd - 0.27 V at 0.6 mA
xrlp vdd inp vss rppd w=4u l=6.7u
xrln vdd inn vss rppd w=4u l=6.7u $ same as xrlp

* IF filter
* 1.5 pF plus the pair and quad drain capacitance puts the pole near 110 MHz with 450 ohm per side
xcif inp inn cap_cmim w=32u l=32u

* degenerated pair
* 250 uA each. Keep 1 um fingers like the cmref replica, because 5 um fingers lower Vgs by 24 mV and eat the 0.4 V drain-source target.
xmp outp inp srcp vss sg13_lv_nmos w=10u l=0.5u ng=10
xmn outn inn srcn vss sg13_lv_nmos w=10u l=0.5u ng=10 $ same as xmp
* 10x the vbif replica. Keep its 2 um fingers, because 10 um fingers carry 25 % more current.
xmsp srcp vbif vss vss sg13_lv_nmos w=20u l=1u ng=10
xmsn srcn vbif vss vss sg13_lv_nmos w=20u l=1u ng=10 $ same as xmsp
* 560 ohm between the sources sets the gain near 1.7 into 10 kohm
xrs srcp srcn vss rppd w=2u l=4.2u

* output loads
* 3 kohm carries 160 uA at the 0.48 V drop, below the pair current at every corner, so the cmc sources stay on
xrdp vdd outp vss rppd w=2u l=22.9u
xrdn vdd outn vss rppd w=2u l=22.9u $ same as xrdp

* common-mode current sources
* wide for a low source-gate voltage, because the kit PMOS is weak and cmc must stay above the error amplifier tail
xmcp outp cmc vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
xmcn outn cmc vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ same as xmcp
.ends okemira_ifamp
