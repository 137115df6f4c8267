* Okemira switching quad
.subckt okemira_quad sp sn gp gn op on vss

* pair on sp
xma1 op gp sp vss sg13_lv_nmos w=30u l=0.13u ng=6 $ 0.3 mA at 10 uA/um, overdrive near 75 mV for sharp switching
xma2 on gn sp vss sg13_lv_nmos w=30u l=0.13u ng=6 $ same as xma1

* pair on sn
xmb1 op gn sn vss sg13_lv_nmos w=30u l=0.13u ng=6 $ same as xma1
xmb2 on gp sn vss sg13_lv_nmos w=30u l=0.13u ng=6 $ same as xma1

* secondary tuning
xcsec sp sn cap_cmim w=16.4u l=16.4u $ 0.40 pF, larger than a matched tuning with the primary smaller, for a broader response over the MIM corners

.ends okemira_quad
