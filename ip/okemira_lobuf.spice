* Okemira LO buffer
.subckt okemira_lobuf vdd vss lop lon gp gn vblo vbqg

* input coupling
xcinp lop gatep cap_cmim w=42u l=42u $ 2.6 pF, large against the 30 fF gate plus Miller load
xcinn lon gaten cap_cmim w=42u l=42u $ same as xcinp
xrbiasp vblo gatep vss rppd w=0.5u l=19u $ about 10 kohm, far above the 50 ohm LO source
xrbiasn vblo gaten vss rppd w=0.5u l=19u $ same as xrbiasp

* common-source pair
xmp drainp gatep vss vss sg13_lv_nmos w=20u l=0.13u ng=10 $ ten fingers of the vblo replica, 1 mA
xmn drainn gaten vss vss sg13_lv_nmos w=20u l=0.13u ng=10 $ same as xmp
* The load is as large as the headroom allows because the gate load of about 110 fF per side sets a pole near 2.5 GHz.
xrloadp vdd drainp vss rppd w=3u l=8u $ about 580 ohm, 3 um wide for 1 mA
xrloadn vdd drainn vss rppd w=3u l=8u $ same as xrloadp

* output coupling
xcoutp drainp gp cap_cmim w=42u l=42u $ 2.6 pF, loses under 4 % into the quad gates
xcoutn drainn gn cap_cmim w=42u l=42u $ same as xcoutp
xrgatep vbqg gp vss rppd w=0.5u l=19u $ about 10 kohm, light against the gate load at 2.45 GHz
xrgaten vbqg gn vss rppd w=0.5u l=19u $ same as xrgatep
.ends okemira_lobuf
