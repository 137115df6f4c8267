Okemira quadrature bias start-up

* The bias start-up of benches/startup.sp with the quadrature top level as its
* load: one bias for both chains, four tail sinks. benches/post/startup.py reads
* its files as it reads the mixer's.

.include ip/okemira_iq_top.spice

* Run the held case first, then the ramp. Both take their start voltage and
* the PMOS gate state from these parameters, which alterparam changes between runs.
.param vstart={vdd}
.param pgatestart={vdd}

* supply
vdd vdd 0 pwl(0 {vstart} 10u {vdd})

* idle RF and LO sources, 100 ohm differential each
rrfp rfp 0 50
rrfn rfn 0 50
rloip loip 0 50
rloin loin 0 50
rloqp loqp 0 50
rloqn loqn 0 50

* device under test and IF loads, one on each pair
xdut vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn okemira_iq_top
rloadi ifip ifin 10k
cloadi ifip ifin 1p
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 1p

* designed state for the operating point
.nodeset v(xdut.xbias.ngate)=0.45 v(xdut.xbias.pgate)=0.75 v(xdut.xbias.sense)=0
.nodeset v(xdut.xbias.gmgate)=0.6 v(xdut.xbias.gmmirror)=0.6

* zero-current state of the reference and start-up nodes
* In the ramp run every value is zero, which is the state at vdd = 0 anyway.
.ic v(xdut.xbias.ngate)=0 v(xdut.xbias.degen)=0 v(xdut.xbias.sense)=0 v(xdut.xbias.kick)=0
+ v(xdut.xbias.pgate)={pgatestart}
+ v(xdut.xbias.gmgate)=0 v(xdut.xbias.gmdegen)=0 v(xdut.xbias.gmmirror)={pgatestart}
+ v(xdut.xbias.thdrive)=0 v(xdut.xbias.thnode)=0 v(xdut.xbias.thmirror)={pgatestart}

.option method=gear reltol=1e-4
.save @n.xdut.xbias.xnwide.nsg13_lv_nmos[ids] @n.xdut.xbias.xnkick.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xngmwide.nsg13_lv_nmos[ids] @n.xdut.xbias.xnthfollow.nsg13_lv_nmos[ids]

.control
* loop currents at the designed state
op
let reference = @n.xdut.xbias.xnwide.nsg13_lv_nmos[ids]
let gmloop = @n.xdut.xbias.xngmwide.nsg13_lv_nmos[ids]
let threshold = @n.xdut.xbias.xnthfollow.nsg13_lv_nmos[ids]

* held run, released from the zero-current state
tran 20n 30u
let reference = @n.xdut.xbias.xnwide.nsg13_lv_nmos[ids]
let leg = @n.xdut.xbias.xnkick.nsg13_lv_nmos[ids]
let designed = 0*reference + op1.reference
wrdata startup_held.txt reference leg designed
let gmloop = @n.xdut.xbias.xngmwide.nsg13_lv_nmos[ids]
let gmdesigned = 0*gmloop + op1.gmloop
let threshold = @n.xdut.xbias.xnthfollow.nsg13_lv_nmos[ids]
let thdesigned = 0*threshold + op1.threshold
wrdata startup_held_loops.txt gmloop gmdesigned threshold thdesigned

* ramp run from vdd = 0
alterparam vstart=0
alterparam pgatestart=0
reset
tran 20n 30u
let reference = @n.xdut.xbias.xnwide.nsg13_lv_nmos[ids]
let leg = @n.xdut.xbias.xnkick.nsg13_lv_nmos[ids]
let designed = 0*reference + op1.reference
wrdata startup_ramp.txt reference leg designed
let gmloop = @n.xdut.xbias.xngmwide.nsg13_lv_nmos[ids]
let gmdesigned = 0*gmloop + op1.gmloop
let threshold = @n.xdut.xbias.xnthfollow.nsg13_lv_nmos[ids]
let thdesigned = 0*threshold + op1.threshold
wrdata startup_ramp_loops.txt gmloop gmdesigned threshold thdesigned
.endc
.end
