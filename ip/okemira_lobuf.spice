* Okemira LO buffer
.subckt okemira_lobuf vdd vss lop lon gp gn vblo vbqg

* input coupling, bottom plate on the LO source
xcinp gatep lop cap_cmim w=42u l=42u $ 2.6 pF, large against the 0.2 pF gate plus Miller load
xcinn gaten lon cap_cmim w=42u l=42u $ same as xcinp

* drain-sensing bias
* The pair mirrors a two-finger diode whose current comes from both drains, so
* the drains settle near (vdd + 2 Vgs)/3 instead of vdd less a fixed drop. A
* plain mirror let the drain fall to 0.34 V at ff, 1.08 V and 85 C, and the
* device left saturation at each LO trough. The LO cancels at the diode.
xrsensep drainp replica vss rppd w=0.5u l=15u $ about 7.9 kohm, sets the diode current from the drain voltage
xrsensen drainn replica vss rppd w=0.5u l=15u $ same as xrsensep
xnreplica replica replica vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ two fingers of the pair device, a twentieth of each side
xrstart vblo replica vss rppd w=0.5u l=76u $ about 40 kohm, adds 3 % from the bias replica
xrbiasp replica gatep vss rppd w=0.5u l=19u $ about 10 kohm, far above the 50 ohm LO source
xrbiasn replica gaten vss rppd w=0.5u l=19u $ same as xrbiasp

* common-source pair
xmp drainp gatep vss vss sg13_lv_nmos w=80u l=0.13u ng=40 $ about 1.35 mA at 17 uA/um with a 300 mV LO at tt, keeps vdss near 0.2 V at the LO peak
xmn drainn gaten vss vss sg13_lv_nmos w=80u l=0.13u ng=40 $ same as xmp
* The 0.25 pF of drain, gate and wiring load sets a pole near 1.8 GHz, so the low load costs little gain.
xrloadp vdd drainp vss rppd w=4u l=5.2u $ about 355 ohm, 0.49 V drop at tt with a 300 mV LO, 4 um wide for 1.9 mA at fast with the LO
xrloadn vdd drainn vss rppd w=4u l=5.2u $ same as xrloadp

* output coupling, bottom plate on the drain
xcoutp gp drainp cap_cmim w=42u l=42u $ 2.6 pF, loses about 6 % into the quad gates and wiring
xcoutn gn drainn cap_cmim w=42u l=42u $ same as xcoutp
xrgatep vbqg gp vss rppd w=0.5u l=19u $ about 10 kohm, light against the gate load at 2.45 GHz
xrgaten vbqg gn vss rppd w=0.5u l=19u $ same as xrgatep
.ends okemira_lobuf
