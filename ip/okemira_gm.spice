* Okemira transconductor
.subckt okemira_gm rfp rfn dp dn vbgm vss

* input coupling
xcinp gatep rfp cap_cmim w=45u l=45u $ 3.0 pF keeps gate over pin above 0.95 against the gate load, bottom plate on the pin
xcinn gaten rfn cap_cmim w=45u l=45u $ same as xcinp

* gate bias
xrbiasp vbgm gatep vss rppd w=1u l=20u $ about 5.4 kohm, light against the 50 ohm source
xrbiasn vbgm gaten vss rppd w=1u l=20u $ same as xrbiasp

* common-source pair
* The fingers are 4 um wide like the replica in the bias block, which runs at a
* lower drain voltage, so each device carries 19 times the replica current.
xmp dp gatep vss vss sg13_lv_nmos w=56u l=0.13u ng=14 $ 1.2 mA at 21 uA/um for 12 mS
xmn dn gaten vss vss sg13_lv_nmos w=56u l=0.13u ng=14 $ same as xmp

* primary tuning
xcpri dp dn cap_cmim w=21.1u l=21.1u $ 0.67 pF, staggered against the secondary for a broader response, and sized with the drawn drains' 13 fF of wiring so that the slow transfer stays at 0.61 and the fast peak at 2.6 GHz

.ends okemira_gm
