* Okemira transconductor
.subckt okemira_gm rfp rfn dp dn vbgm vss

* input coupling
* 3.0 pF keeps gate over pin above 0.95 against the gate load
xcinp rfp gatep cap_cmim w=45u l=45u
* 3.0 pF, matches the other side
xcinn rfn gaten cap_cmim w=45u l=45u

* gate bias
* About 5.4 kohm, high against the 50 ohm source so its noise and loading stay small
xrbiasp vbgm gatep vss rppd w=1u l=20u
* About 5.4 kohm, matches the other side
xrbiasn vbgm gaten vss rppd w=1u l=20u

* common-source pair
* 1.2 mA at 30 uA/um for about 11 mS
xmp dp gatep vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* 1.2 mA at 30 uA/um for about 11 mS
xmn dn gaten vss vss sg13_lv_nmos w=40u l=0.13u ng=8

* primary tuning
* 0.79 pF, tuned jointly with the secondary for the most quad current at 2.45 GHz
xcpri dp dn cap_cmim w=23u l=23u

.ends okemira_gm
