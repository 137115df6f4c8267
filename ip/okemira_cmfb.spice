* Okemira IF common-mode feedback
.subckt okemira_cmfb vdd vss outp outn cmref cmc

* output common-mode sense
* 112 kohm per side keeps the sense load off the 10 kohm IF load
xrsp outp cms vss rppd w=0.5u l=220u
xrsn outn cms vss rppd w=0.5u l=220u $ same as xrsp
* 0.5 pF across each sense resistor cancels the pole of 56 kohm into the input pair gates
xcsp outp cms cap_cmim w=18u l=18u
xcsn outn cms cap_cmim w=18u l=18u $ same as xcsp

* tail bias
* about 20 uA from vdd through 34 kohm, because the block has no bias input
xrb vdd bias vss rppd w=0.5u l=66.6u
* 2 um fingers to match the tail
xmb bias bias vss vss sg13_lv_nmos w=4u l=1u ng=2
* 4x the bias diode, 80 uA
xmt tail bias vss vss sg13_lv_nmos w=16u l=1u ng=8

* error amplifier
* wide and long for weak inversion, low offset and headroom above the tail
xma mirror cms tail vss sg13_lv_nmos w=20u l=1u ng=4
xmr cmc cmref tail vss sg13_lv_nmos w=20u l=1u ng=4 $ same as xma
* A third of the width of the IF amplifier's cmc sources at about their current
* density, so cmc sits near their gate voltage when the loop is balanced.
xml mirror mirror vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
xmo cmc mirror vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ same as xml

* loop compensation
* The output common-mode pole near 200 MHz costs about 25 degrees at an 80 MHz
* crossover, so the series rppd adds a zero near 200 MHz to give it back.
xcc cmc comp cap_cmim w=54u l=54u $ 4.4 pF sets the crossover near 80 MHz
xrz comp vdd vss rppd w=4u l=3u $ about 200 ohm for the zero
.ends okemira_cmfb
