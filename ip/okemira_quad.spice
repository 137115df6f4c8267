* Okemira switching quad
.subckt okemira_quad sp sn gp gn op on vss

* pair on sp
* 0.3 mA at 10 uA/um keeps the overdrive near 75 mV for sharp switching
xma1 op gp sp vss sg13_lv_nmos w=30u l=0.13u ng=6
* 0.3 mA at 10 uA/um, matches xma1
xma2 on gn sp vss sg13_lv_nmos w=30u l=0.13u ng=6

* pair on sn
* 0.3 mA at 10 uA/um, matches xma1
xmb1 op gn sn vss sg13_lv_nmos w=30u l=0.13u ng=6
* 0.3 mA at 10 uA/um, matches xma1
xmb2 on gp sn vss sg13_lv_nmos w=30u l=0.13u ng=6

* secondary tuning
* 0.27 pF, tuned jointly with the primary. It also resonates out the switch-node capacitance.
xcsec sp sn cap_cmim w=13.5u l=13.5u

.ends okemira_quad
