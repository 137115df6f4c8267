* Okemira IF common-mode feedback
.subckt okemira_cmfb vdd vss outp outn cmref cmc

* output common-mode sense
xrsp outp cms vss rppd w=0.5u l=220u $ 112 kohm, light against the 10 kohm IF load
xrsn outn cms vss rppd w=0.5u l=220u $ same as xrsp
* Bypass each sense resistor, because 56 kohm into the error amplifier gates makes a pole inside the loop.
xcsp outp cms cap_cmim w=18u l=18u $ 0.5 pF cancels that pole
xcsn outn cms cap_cmim w=18u l=18u $ same as xcsp

* tail bias
* The block has no bias input, so its tail current comes from vdd through one rppd.
xrb vdd bias vss rppd w=0.5u l=66.6u $ 34 kohm, 23 uA at tt (17 to 30 uA over the corners)
xmb bias bias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 2 um fingers like the tail
xmt tail bias vss vss sg13_lv_nmos w=16u l=1u ng=8 $ four times the diode, 92 uA at tt

* error amplifier
xma mirror cms tail vss sg13_lv_nmos w=20u l=1u ng=4 $ wide and long for weak inversion, low offset and headroom above the tail
xmr cmc cmref tail vss sg13_lv_nmos w=20u l=1u ng=4 $ same as xma
* Size the mirror so that its diode voltage sits near cmc, the gate of the IF
* amplifier's cmc sources, when the loop is balanced (19, 56 and 25 mV apart
* at tt, slow and fast).
xml mirror mirror vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ half the tail, 46 uA at tt
xmo cmc mirror vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ same as xml

* loop compensation
* The output common-mode pole near 200 MHz costs about 25 degrees at an 80 MHz
* crossover, so the series rppd adds a zero near 200 MHz to give it back.
xcc cmc comp cap_cmim w=54u l=54u $ 4.4 pF sets the crossover near 80 MHz
xrz comp vdd vss rppd w=4u l=3u $ about 200 ohm for the zero
.ends okemira_cmfb
