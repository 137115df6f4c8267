* Okemira LO buffer
.subckt okemira_lobuf vdd vss lop lon gp gn vblo vbqg

* input coupling, bottom plate on the LO source
xcinp gatep lop cap_cmim w=50u l=50u $ 3.7 pF, the 0.45 pF gate plus Miller load took 16 % of the LO from 2.6 pF
xcinn gaten lon cap_cmim w=50u l=50u $ same as xcinp

* drain-sensing bias
* The pair mirrors a two-finger diode whose current comes from both drains, so
* the drains settle near (vdd + 1.1 Vgs)/2.1 instead of vdd less a fixed drop. A
* plain mirror let the drain fall to 0.34 V at ff, 1.08 V and 85 C, and the
* device left saturation at each LO trough. The LO cancels at the diode.
xrsensep drainp replica vss rppd w=0.5u l=34u $ about 17.8 kohm, sets the diode current from the drain voltage and loads each drain lightly
xrsensen drainn replica vss rppd w=0.5u l=34u $ same as xrsensep
xnreplica replica replica vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ two fingers of the pair device, a 48th of each side
xrstart vblo replica vss rppd w=0.5u l=76u $ about 40 kohm, a small start from the bias replica
xrbiasp replica gatep vss rppd w=0.5u l=19u $ about 10 kohm, far above the 50 ohm LO source
xrbiasn replica gaten vss rppd w=0.5u l=19u $ same as xrbiasp

* common-source pair
xmp drainp gatep vss vss sg13_lv_nmos w=192u l=0.13u ng=96 $ about 1.95 mA at 10 uA/um at tt, the low density gives gm at slow and a low vdss at the LO peak when hot
xmn drainn gaten vss vss sg13_lv_nmos w=192u l=0.13u ng=96 $ same as xmp
* The drain, gate and wiring load of about 0.3 pF sets a pole near 2.5 GHz, so the low load costs little gain.
xrloadp vdd drainp vss rppd w=7u l=5.4u $ about 210 ohm, 0.42 V drop at tt, 7 um wide for 2.8 mA at fast
xrloadn vdd drainn vss rppd w=7u l=5.4u $ same as xrloadp

* output coupling, bottom plate on the drain
xcoutp gp drainp cap_cmim w=42u l=42u $ 2.6 pF, loses about 6 % into the quad gates and wiring
xcoutn gn drainn cap_cmim w=42u l=42u $ same as xcoutp
xrgatep vbqg gp vss rppd w=0.5u l=19u $ about 10 kohm, light against the gate load at 2.45 GHz
xrgaten vbqg gn vss rppd w=0.5u l=19u $ same as xrgatep
.ends okemira_lobuf
