Okemira quadrature bias generator start-up, block alone

* Run the held case first, then the ramp. Both take their start voltage and
* the PMOS gate state from these parameters, which alterparam changes between runs.
.param vstart={vdd}
.param pgatestart={vdd}

* supply
vdd vdd 0 pwl(0 {vstart} 10u {vdd})

* tails held at their working voltage, outputs on small capacitors
vtailip itailip 0 0.25
vtailin itailin 0 0.25
vtailqp itailqp 0 0.25
vtailqn itailqn 0 0.25
cgm vbgm 0 1p
clo vblo 0 1p
cqg vbqg 0 1p
cif vbif 0 1p
ccm cmref 0 1p

* device under test
xdut vdd 0 vbgm vblo vbqg vbif cmref itailip itailin itailqp itailqn okemira_iq_bias

* designed state for the operating point
.nodeset v(xdut.ngate)=0.45 v(xdut.pgate)=0.75 v(xdut.sense)=0
.nodeset v(xdut.gmgate)=0.6 v(xdut.gmmirror)=0.6

* zero-current state of the reference and start-up nodes
* In the ramp run every value is zero, which is the state at vdd = 0 anyway.
.ic v(xdut.ngate)=0 v(xdut.degen)=0 v(xdut.sense)=0 v(xdut.kick)=0
+ v(xdut.pgate)={pgatestart}
+ v(xdut.gmgate)=0 v(xdut.gmdegen)=0 v(xdut.gmmirror)={pgatestart}
+ v(xdut.thdrive)=0 v(xdut.thnode)=0 v(xdut.thmirror)={pgatestart}

.option method=gear reltol=1e-4
.save i(vtailip) i(vtailin) i(vtailqp) i(vtailqn)

.control
* tail currents at the designed state
op
let tailip = -i(vtailip)
let tailin = -i(vtailin)
let tailqp = -i(vtailqp)
let tailqn = -i(vtailqn)
let tail_ua = tailip*1e6
echo "tail_ua = $&tail_ua"

* held run, released from the zero-current state
* The held run stops 5 us after release, because the reference leaves the
* zero-current state on leakage alone after about 10 us at tt, so a longer run
* would pass without the start-up leg.
tran 20n 5u
let last = length(time) - 1
let ratios = vector(8)
let ratios[0] = -i(vtailip)[last]/op1.tailip
let ratios[1] = -i(vtailin)[last]/op1.tailin
let ratios[2] = -i(vtailqp)[last]/op1.tailqp
let ratios[3] = -i(vtailqn)[last]/op1.tailqn
let held_start = -i(vtailip)[0]/op1.tailip

* ramp run from vdd = 0
alterparam vstart=0
alterparam pgatestart=0
reset
tran 20n 30u
let last = length(time) - 1
let ratios = tran1.ratios
let ratios[4] = -i(vtailip)[last]/op1.tailip
let ratios[5] = -i(vtailin)[last]/op1.tailin
let ratios[6] = -i(vtailqp)[last]/op1.tailqp
let ratios[7] = -i(vtailqn)[last]/op1.tailqn
let held_start = tran1.held_start
echo "held_start = $&held_start"

* the ratio furthest from 1 over both runs and all four tails
let iq_bias_start = ratios[0]
let k = 1
while k < 8
  if abs(ratios[k] - 1) > abs(iq_bias_start - 1)
    let iq_bias_start = ratios[k]
  end
  let k = k + 1
end
echo "iq_bias_start = $&iq_bias_start"
.endc
.end
