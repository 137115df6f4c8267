* Okemira IF amplifier
.subckt okemira_ifamp vdd vss inp inn outp outn cmc vbif

* quad loads
xrlp vdd inp vss rppd w=4u l=6.7u $ 450 ohm, 0.27 V drop at 0.6 mA keeps the quad drain high at 85 C
xrln vdd inn vss rppd w=4u l=6.7u $ same as xrlp

* IF filter
xcif inp inn cap_cmim w=32u l=32u $ 1.5 pF with the pair and quad drains puts the pole near 130 MHz

* degenerated pair
* Keep the 1 um fingers of the cmref replica in the bias block, because wider
* fingers lower Vgs and the replica then misplaces the pair's drain-source voltage.
xmp outp inp srcp vss sg13_lv_nmos w=60u l=0.5u ng=60 $ 4.3 uA/um, near weak inversion, so Vdsat stays near 0.19 V at 85 C
xmn outn inn srcn vss sg13_lv_nmos w=60u l=0.5u ng=60 $ same as xmp
xmsp srcp vbif vss vss sg13_lv_nmos w=80u l=2u ng=20 $ 10 times the vbif replica with its 4 um fingers, 3.2 uA/um, long for low flicker and headroom at 1.08 V
xmsn srcn vbif vss vss sg13_lv_nmos w=80u l=2u ng=20 $ same as xmsp
xrs srcp srcn vss rppd w=2u l=7.4u $ 990 ohm, several times 1/gm for linearity, sets the gain near 1.9 into 10 kohm

* output loads
* The rppd carries less than the pair current at every corner, so the cmc
* sources never turn off and the loop keeps control.
xrdp vdd outp vss rppd w=2u l=22.9u $ 3 kohm, about 100 uA at tt
xrdn vdd outn vss rppd w=2u l=22.9u $ same as xrdp

* common-mode current sources
* These sources set the IF noise. Each runs in weak inversion for a low Vdsat,
* and its rppd source resistor takes its gm down by about 2.2 times for 60 mV of
* the upward swing.
xmcp outp cmc degenp vdd sg13_lv_pmos w=720u l=1u ng=144 $ 0.22 uA/um at tt, long and wide for low flicker
xmcn outn cmc degenn vdd sg13_lv_pmos w=720u l=1u ng=144 $ same as xmcp
xrcp vdd degenp vss rppd w=4u l=6u $ 400 ohm, 60 mV at tt
xrcn vdd degenn vss rppd w=4u l=6u $ same as xrcp
.ends okemira_ifamp
