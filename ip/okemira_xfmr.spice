* Okemira transformer model
.subckt okemira_xfmr p1 p2 pct s1 s2 sctp sctn

* primary half-windings
* 1.053 nH, so the primary is 4 nH differential with the halves coupled at 0.9
lp1 p1 p1loss 1.053n
* 3.08 ohm, Q of 10 at 2.45 GHz on the 2.0 nH each half shows differentially
rp1 p1loss pct 3.08
* 1.053 nH, matches lp1
lp2 pct p2loss 1.053n
* 3.08 ohm, matches rp1
rp2 p2loss p2 3.08

* secondary half-windings
* 1.053 nH, so the secondary is 4 nH differential with the halves coupled at 0.9
ls1 s1 s1loss 1.053n
* 3.08 ohm, Q of 10 at 2.45 GHz
rs1 s1loss sctp 3.08
* 1.053 nH, matches ls1
ls2 sctn s2loss 1.053n
* 3.08 ohm, matches rs1
rs2 s2loss s2 3.08

* split centre tap
* Each half of the secondary keeps its own tail sink at the IF, so the two
* switch pairs never share one tail. The 10.2 pF bridge is 6.4 ohm at 2.45 GHz
* and 16 kohm at 1 MHz.
xcbridge sctp sctn cap_cmim w=82u l=82u

* coupling
* Every pair of windings is coupled, or ngspice treats the missing pairs as
* independent and the matrix stops matching the coil. Each primary half couples
* at 0.665 to each secondary half, which gives k = 0.7 between the differential
* windings. The matrix eigenvalues are 3.23, 0.57, 0.1 and 0.1, all positive.
kp lp1 lp2 0.9
ks ls1 ls2 0.9
k11 lp1 ls1 0.665
k12 lp1 ls2 0.665
k21 lp2 ls1 0.665
k22 lp2 ls2 0.665

* winding capacitance
* 30 fF turn-to-turn capacitance across each winding
cpw p1 p2 30f
* 30 fF, matches cpw
csw s1 s2 30f
* 20 fF between the overlapping primary and secondary traces
cps1 p1 s1 20f
* 20 fF, matches cps1
cps2 p2 s2 20f

* substrate capacitance
* The block has no vss pin, so the substrate capacitance returns to pct. pct
* sits on vdd, which is an AC ground like the substrate. 40 fF per terminal.
csubp1 p1 pct 40f
* 40 fF, matches csubp1
csubp2 p2 pct 40f
* 40 fF, matches csubp1
csubs1 s1 pct 40f
* 40 fF, matches csubp1
csubs2 s2 pct 40f

.ends okemira_xfmr
