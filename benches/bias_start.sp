Okemira bias generator start-up, block alone

* Run the held case first, then the ramp. Both take their start voltage and
* the PMOS gate state from these parameters, which alterparam changes between runs.
.param vstart={vdd}
.param pgatestart={vdd}

* supply
vdd vdd 0 pwl(0 {vstart} 10u {vdd})

* tails held at their working voltage, outputs on small capacitors
vtailp itailp 0 0.25
vtailn itailn 0 0.25
cgm vbgm 0 1p
clo vblo 0 1p
cqg vbqg 0 1p
cif vbif 0 1p
ccm cmref 0 1p

* device under test
xdut vdd 0 vbgm vblo vbqg vbif cmref itailp itailn okemira_bias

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
.save i(vtailp) i(vtailn)

.control
* tail currents at the designed state
op
let tailp = -i(vtailp)
let tailn = -i(vtailn)
let tail_ua = tailp*1e6
echo "tail_ua = $&tail_ua"

* held run, released from the zero-current state
* The held run stops 5 us after release, because the reference leaves the
* zero-current state on leakage alone after about 10 us at tt, so a longer run
* would pass without the start-up leg.
tran 20n 5u
let last = length(time) - 1
let held_p = -i(vtailp)[last]/op1.tailp
let held_n = -i(vtailn)[last]/op1.tailn
let held_start = -i(vtailp)[0]/op1.tailp

* ramp run from vdd = 0
alterparam vstart=0
alterparam pgatestart=0
reset
tran 20n 30u
let last = length(time) - 1
let ramp_p = -i(vtailp)[last]/op1.tailp
let ramp_n = -i(vtailn)[last]/op1.tailn
let held_ratio = tran1.held_p
echo "held_ratio = $&held_ratio"
let held_start = tran1.held_start
echo "held_start = $&held_start"
echo "ramp_ratio = $&ramp_p"

* the ratio furthest from 1 over both runs and both tails
let ratios = vector(4)
let ratios[0] = tran1.held_p
let ratios[1] = tran1.held_n
let ratios[2] = ramp_p
let ratios[3] = ramp_n
let bias_start = ratios[0]
let k = 1
while k < 4
  if abs(ratios[k] - 1) > abs(bias_start - 1)
    let bias_start = ratios[k]
  end
  let k = k + 1
end
echo "bias_start = $&bias_start"
.endc
.end
