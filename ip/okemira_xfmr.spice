* Okemira transformer model
.subckt okemira_xfmr p1 p2 pct s1 s2 sctp sctn

* primary half-windings
lp1 p1 p1loss 1.053n $ 4 nH differential with the halves coupled at 0.9
rp1 p1loss pct 3.08 $ Q of 10 at 2.45 GHz on the 2.0 nH each half shows differentially
lp2 pct p2loss 1.053n $ same as lp1
rp2 p2loss p2 3.08 $ same as rp1

* secondary half-windings
ls1 s1 s1loss 1.053n $ 4 nH differential with the halves coupled at 0.9
rs1 s1loss sctp 3.08 $ Q of 10 at 2.45 GHz
ls2 sctn s2loss 1.053n $ same as ls1
rs2 s2loss s2 3.08 $ same as rs1

* split centre tap
* Each half of the secondary keeps its own tail sink at the IF, so the two
* switch pairs never share one tail.
xcbridge sctp sctn cap_cmim w=82u l=82u $ 10.2 pF, 6.4 ohm at 2.45 GHz and 16 kohm at 1 MHz

* coupling
* Couple every pair of windings, because ngspice treats a missing pair as
* uncoupled and the matrix then no longer describes one coil. The matrix
* eigenvalues are 3.23, 0.57, 0.1 and 0.1, all positive.
kp lp1 lp2 0.9 $ halves of one winding, which with 1.053 nH each make 4 nH
ks ls1 ls2 0.9 $ same as kp
k11 lp1 ls1 0.665 $ 0.665 from each primary half to each secondary half gives k = 0.7 between the windings
k12 lp1 ls2 0.665 $ same as k11
k21 lp2 ls1 0.665 $ same as k11
k22 lp2 ls2 0.665 $ same as k11

* winding capacitance
cpw p1 p2 30f $ turn-to-turn capacitance across the primary
csw s1 s2 30f $ same as cpw
cps1 p1 s1 20f $ overlap of the primary and secondary traces
cps2 p2 s2 20f $ same as cps1

* substrate capacitance
* The block has no vss pin, so the substrate capacitance returns to pct, which
* sits on vdd and is an AC ground like the substrate.
csubp1 p1 pct 40f $ 40 fF for each terminal
csubp2 p2 pct 40f $ same as csubp1
csubs1 s1 pct 40f $ same as csubp1
csubs2 s2 pct 40f $ same as csubp1

.ends okemira_xfmr
