Okemira transformer winding scaled by alter

* benches/iq_skew.sp scales chain Q's secondary with alter. This bench drives
* four transformers alike and compares their secondary voltages: the product
* transformer unchanged, the same transformer altered, a copy written with the
* scaled secondary (okemira_xfmr_wide), and a copy whose couplings are lowered
* so that the mutual inductances keep their old values (okemira_xfmr_stale).
* The altered one must equal the wide copy, and differ from both others.
.param winding=1.01
.csparam winding={winding}

.include ip/okemira_xfmr.spice

* the transformer with its secondary scaled
.subckt okemira_xfmr_wide p1 p2 pct s1 s2 sctp sctn
lp1 p1 p1loss 1.053n
rp1 p1loss pct 3.08
lp2 pct p2loss 1.053n
rp2 p2loss p2 3.08
ls1 s1 s1loss {1.053n * winding}
rs1 s1loss sctp 3.08
ls2 sctn s2loss {1.053n * winding}
rs2 s2loss s2 3.08
xcbridge sctp sctn cap_cmim w=82u l=82u
kp lp1 lp2 0.9
ks ls1 ls2 0.9
k11 lp1 ls1 0.665
k12 lp1 ls2 0.665
k21 lp2 ls1 0.665
k22 lp2 ls2 0.665
cpw p1 p2 30f
csw s1 s2 30f
cps1 p1 s1 20f
cps2 p2 s2 20f
csubp1 p1 pct 40f
csubp2 p2 pct 40f
csubs1 s1 pct 40f
csubs2 s2 pct 40f
.ends okemira_xfmr_wide

* the same, with the mutual inductances held at the unscaled values
.subckt okemira_xfmr_stale p1 p2 pct s1 s2 sctp sctn
lp1 p1 p1loss 1.053n
rp1 p1loss pct 3.08
lp2 pct p2loss 1.053n
rp2 p2loss p2 3.08
ls1 s1 s1loss {1.053n * winding}
rs1 s1loss sctp 3.08
ls2 sctn s2loss {1.053n * winding}
rs2 s2loss s2 3.08
xcbridge sctp sctn cap_cmim w=82u l=82u
kp lp1 lp2 0.9
ks ls1 ls2 {0.9 / winding}
k11 lp1 ls1 {0.665 / sqrt(winding)}
k12 lp1 ls2 {0.665 / sqrt(winding)}
k21 lp2 ls1 {0.665 / sqrt(winding)}
k22 lp2 ls2 {0.665 / sqrt(winding)}
cpw p1 p2 30f
csw s1 s2 30f
cps1 p1 s1 20f
cps2 p2 s2 20f
csubp1 p1 pct 40f
csubp2 p2 pct 40f
csubs1 s1 pct 40f
csubs2 s2 pct 40f
.ends okemira_xfmr_stale

* supply and primary drive, 1 mA peak differential at 2.45 GHz
vdd vdd 0 {vdd}
ip1 vdd pn dc 0 ac 1m sin(0 1m 2.45e9)
ip2 vdd nn dc 0 ac -1m sin(0 -1m 2.45e9)
iq1 vdd pa dc 0 ac 1m sin(0 1m 2.45e9)
iq2 vdd na dc 0 ac -1m sin(0 -1m 2.45e9)
iw1 vdd pw dc 0 ac 1m sin(0 1m 2.45e9)
iw2 vdd nw dc 0 ac -1m sin(0 -1m 2.45e9)
is1 vdd ps dc 0 ac 1m sin(0 1m 2.45e9)
is2 vdd ns dc 0 ac -1m sin(0 -1m 2.45e9)

* transformers, switch-node loads and tail resistors
xnominal pn nn vdd sn1 sn2 tn1 tn2 okemira_xfmr
xaltered pa na vdd sa1 sa2 ta1 ta2 okemira_xfmr
xwide pw nw vdd sw1 sw2 tw1 tw2 okemira_xfmr_wide
xstale ps ns vdd ss1 ss2 ts1 ts2 okemira_xfmr_stale
rsn1 sn1 0 150
rsn2 sn2 0 150
rsa1 sa1 0 150
rsa2 sa2 0 150
rsw1 sw1 0 150
rsw2 sw2 0 150
rss1 ss1 0 150
rss2 ss2 0 150
rtn1 tn1 0 10k
rtn2 tn2 0 10k
rta1 ta1 0 10k
rta2 ta2 0 10k
rtw1 tw1 0 10k
rtw2 tw2 0 10k
rts1 ts1 0 10k
rts2 ts2 0 10k

.option method=gear reltol=1e-4

.control
* scale the secondary as benches/iq_skew.sp does
let secondary = @l.xaltered.ls1[inductance]
alter @l.xaltered.ls1[inductance] = secondary * winding
alter @l.xaltered.ls2[inductance] = secondary * winding

* compare the transient, the first analysis as in the rejection bench
tran 1p 4n
let nominal = v(sn1) - v(sn2)
let altered = v(sa1) - v(sa2)
let wide = v(sw1) - v(sw2)
let stale = v(ss1) - v(ss2)
let peak = vecmax(abs(wide))
let tran_error = vecmax(abs(altered - wide)) / peak
let tran_step = vecmax(abs(altered - nominal)) / peak
let tran_stale = vecmax(abs(altered - stale)) / peak
echo "tran_error = $&tran_error"
echo "tran_step = $&tran_step"
echo "tran_stale = $&tran_stale"

* compare the transfer over 1 to 4 GHz
ac lin 301 1e9 4e9
let nominal = v(sn1) - v(sn2)
let altered = v(sa1) - v(sa2)
let wide = v(sw1) - v(sw2)
let stale = v(ss1) - v(ss2)
let ac_error = vecmax(abs(altered - wide) / abs(wide))
let ac_step = vecmax(abs(altered - nominal) / abs(wide))
let ac_stale = vecmax(abs(altered - stale) / abs(wide))
echo "ac_error = $&ac_error"
echo "ac_step = $&ac_step"
echo "ac_stale = $&ac_stale"
.endc
.end
