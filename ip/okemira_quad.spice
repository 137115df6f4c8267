* Okemira switching quad
.subckt okemira_quad sp sn gp gn op on vss

* pair on sp
xma1 op gp sp vss sg13_lv_nmos w=30u l=0.13u ng=6 $ 0.3 mA at 10 uA/um, overdrive near 75 mV for sharp switching
xma2 on gn sp vss sg13_lv_nmos w=30u l=0.13u ng=6 $ same as xma1

* pair on sn
xmb1 op gn sn vss sg13_lv_nmos w=30u l=0.13u ng=6 $ same as xma1
xmb2 on gp sn vss sg13_lv_nmos w=30u l=0.13u ng=6 $ same as xma1

* secondary tuning
xcsec sp sn cap_cmim w=13.5u l=13.5u $ 0.27 pF, tuned with the primary and the switch-node capacitance for the most quad current at 2.45 GHz

.ends okemira_quad
