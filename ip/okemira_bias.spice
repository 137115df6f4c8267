* Okemira bias generator
.subckt okemira_bias vdd vss vbgm vblo vbqg vbif cmref itailp itailn

* constant-gm reference
xpleft ngate pgate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ 10 uA at 1 uA/um, matches xpdiode
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ mirror master, 0.53 V at slow keeps the stack under 1.08 V
xnref ngate ngate vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ 1 uA/um, 0.38 V at slow
xnwide pgate ngate degen vss sg13_lv_nmos w=40u l=0.5u ng=8 $ four times xnref, sets the gm ratio
xrdegen degen vss vss rppd w=1u l=26u $ about 6.8 kohm for 10 uA at tt, the drop across it reads the reference current

* start-up
* The pull-up is very long so that the sense branch stays below 1 % of the reference current.
xpsense sense vss vdd vdd sg13_lv_pmos w=0.15u l=80u ng=1 $ weak pull-up, about 0.07 uA
xnsense sense ngate vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ same as xnref, so it sinks far more than the pull-up once the reference runs
xnkick pgate sense kick vss sg13_lv_nmos w=1u l=0.5u ng=1 $ start-up leg, off with its gate below its source in operation
* The leg current reads as the drop from kick to ngate. Its geometry matches xrdegen, so that drop over the one across xrdegen is the leg fraction at any corner.
xrkick kick ngate vss rppd w=1u l=26u $ same as xrdegen

* gate bias replicas
xpgm vbgm pgate vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24 $ 120 uA for the transconductor replica
xngm vbgm vbgm vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ one tenth of a transconductor device
xcgm vbgm vss cap_cmim w=20u l=20u $ 0.6 pF holds vbgm against RF through the gate feeds
xplo vblo pgate vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 $ 100 uA for the LO buffer replica
xnlo vblo vblo vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ one tenth of an LO buffer device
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
xnif vbif vbif vss vss sg13_lv_nmos w=2u l=1u ng=1 $ one tenth of an IF sink

* common-mode reference
xrdrain vdd draincopy vss rppd w=1u l=38u $ 24 times R_L, so 25 uA gives the 0.27 V quad load drop
xndrain draincopy vbif vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 25 uA, same as xnif
xnpair vdd draincopy pairsource vss sg13_lv_nmos w=1u l=0.5u ng=1 $ IF pair replica at 25 uA/um
xnpairsink pairsource vbif vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 50 uA, the replica current plus the shift current
xpshift cmref pgate vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5 $ 25 uA shift current
xrshift cmref pairsource vss rppd w=1u l=63u $ about 16 kohm for the 0.4 V shift
.ends okemira_bias
