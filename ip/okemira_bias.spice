* Okemira bias generator
.subckt okemira_bias vdd vss vbgm vblo vbqg vbif cmref itailp itailn

* constant-gm reference
xpleft ngate pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ 20 uA at 1 uA/um, matches xpdiode
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ mirror master at 1 uA/um, about 0.5 V at slow
* The NMOS pair runs dense because an L = 0.5 um device at ff and 85 C leaks 13 nA/um with its gate at 0.
* At 2.5 uA/um the wide device leaks under 0.4 % of its current in the zero-current state.
xnref ngate ngate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 10 uA/um
xnwide pgate ngate degen vss sg13_lv_nmos w=8u l=0.5u ng=4 $ four fingers of xnref, sets the gm ratio
xrdegen degen vss vss rppd w=1u l=21u $ about 5.5 kohm for 20 uA at tt

* start-up
* The weak pull-up is four kit-length devices in series, so the sense branch stays near 1 % of the reference current.
xpsense1 sense1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ minimum width at the longest kit length
xpsense2 sense2 vss sense1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ same as xpsense1
xpsense3 sense3 vss sense2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ same as xpsense1
xpsense4 sense vss sense3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ same as xpsense1
xnsense sense ngate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ same as xnref, so it sinks far more than the pull-up once the reference runs
xnkick pgate sense kick vss sg13_lv_nmos w=1u l=0.5u ng=1 $ start-up leg, off with its gate below its source in operation
xrkick kick ngate vss rppd w=1u l=21u $ same as xrdegen, limits the kick current

* gate bias replicas
xpgm vbgm pgate vdd vdd sg13_lv_pmos w=65u l=0.5u ng=13 $ 65 uA, the transconductor runs 19 times this at its higher drain voltage
xngm vbgm vbgm vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ one finger of a transconductor device
xcgm vbgm vss cap_cmim w=20u l=20u $ 0.6 pF holds vbgm against RF through the gate feeds
xplo vblo pgate vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20 $ 100 uA for the LO buffer replica
xnlo vblo vblo vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ one finger of an LO buffer device, a tenth of its current
xclo vblo vss cap_cmim w=20u l=20u $ 0.6 pF holds vblo against LO feedthrough

* quad gate common mode
xpqg vbqg pgate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ 30 uA, 10 uA/um in the switch replica
xnqg vbqg vbqg qgbase vss sg13_lv_nmos w=3u l=0.13u ng=1 $ one tenth of a quad switch
* The base stands in for the tail drain voltage. The rppd sets it when cold and the diode clamps it when hot, which holds it near 0.21 to 0.26 V although the current spans 0.6 to 1.5 times.
xrqg qgbase vss vss rppd w=1u l=42u $ about 11 kohm, 0.21 V at slow
xnclamp qgbase qgbase vss vss sg13_lv_nmos w=15u l=0.5u ng=3 $ 2 uA/um, takes over from xrqg above about 0.22 V
xcqg vbqg vss cap_cmim w=20u l=20u $ 0.6 pF holds vbqg against LO feedthrough from the gate feeds

* quad tail sinks
* The replica loop sets tailgate so that xntailcopy sinks 30 uA with its drain at the tail voltage, so the tail matches even near triode.
xptail tailgate pgate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ 30 uA into the replica loop
xncascode tailgate vbqg tailcopy vss sg13_lv_nmos w=3u l=0.13u ng=1 $ same as xnqg, so tailcopy sits at the quad source voltage
xntailcopy tailcopy tailgate vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 1/18.5 of each sink, the shortfall makes up for DIBL at the higher quad drain voltage
* One sink for each half of the split secondary tap, so each switch pair has its own tail.
xntailp itailp tailgate vss vss sg13_lv_nmos w=148u l=0.13u ng=37 $ 0.6 mA at 4 uA/um, Vdsat about 0.14 V
xntailn itailn tailgate vss vss sg13_lv_nmos w=148u l=0.13u ng=37 $ same as xntailp

* IF sink bias
xpif vbif pgate vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5 $ 25 uA for the IF sink replica
xnif vbif vbif vss vss sg13_lv_nmos w=4u l=1u ng=2 $ one tenth of an IF sink

* common-mode reference
xrdrain vdd draincopy vss rppd w=1u l=38u $ 24 times R_L, so 25 uA gives the 0.27 V quad load drop
xndrain draincopy vbif vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 25 uA, same as xnif
* The divider current does not follow the reference current, so the replica's
* share of its sink rises at the hot corners. At 7/60 of the pair width it
* matches the pair's current density at 1.08 V and 85 C, where the margin is least.
xnpair vdd draincopy pairsource vss sg13_lv_nmos w=7u l=0.5u ng=7 $ IF pair replica with its 1 um fingers
xnpairsink pairsource vbif vss vss sg13_lv_nmos w=8u l=1u ng=4 $ 50 uA, the replica current plus the divider current
* Place cmref 0.56 of the way from the pair source to vdd, about 0.4 V above the
* source at every corner (0.36 to 0.44 V). A reference current in one resistor
* would span 0.26 to 0.53 V, because the constant-gm current times a resistor
* follows the mobility.
xrtop vdd cmref vss rppd w=1u l=49.5u $ 12.6 kohm, upper leg of the divider
xrshift cmref pairsource vss rppd w=1u l=63u $ 16 kohm, lower leg, 25 uA at tt
.ends okemira_bias
