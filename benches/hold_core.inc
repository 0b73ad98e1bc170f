* Core in hold with its DC paths, shared by the loop, noise and model benches
* The floating nodes get DC paths through inductors of 1e15 H, which are open at every
* frequency that is read. A 1 Tohm path is not enough here: the input pair's gate leakage would
* move the inputs by 0.4 V. With 1e15 H the paths ring with 50 fF near 0.02 Hz, well over two
* decades below the 10 Hz start of the sweeps, where 1e9 H rang near 13 Hz.
.include ../spice/sh_core.spice
.include reference.inc
.param edge=0 incm=0.6 vinj=0 iinj=0 vcm=0 icm=0
.param cm_henry={dc_henry} input_henry={dc_henry}

.nodeset v(inp)={vdd*0.75-incm} v(inn)={vdd*0.75-incm} v(ap)={vdd/2+edge} v(an)={vdd/2-edge}

* core in hold
xcore vdd 0 en iref inp inn ap an vocm 0 vdd vdd 0 vcmfb vcmgate sh_core

* common-mode loop injection between the core's vcmfb and vcmgate ports
vinjc vcmgate vcmfb dc 0 ac {vcm}
iinjc 0 vcmgate dc 0 ac {icm}

* loop injection between the core outputs and the network
vinjp bp ap dc 0 ac {vinj/2}
vinjn bn an dc 0 ac {-vinj/2}
iinjp 0 bp dc 0 ac {iinj/2}
iinjn 0 bn dc 0 ac {-iinj/2}

* input parasitics
xcip inp 0 cparasitic c=15f
xcin inn 0 cparasitic c=15f

* DC paths to the hold-phase values: each input sits one sampled voltage below its output
vshiftp shiftp 0 {incm+edge-vdd/4}
vshiftn shiftn 0 {incm-edge-vdd/4}
binn dcinn 0 v=v(bp)-v(shiftp)
binp dcinp 0 v=v(bn)-v(shiftn)
linn inn dcinn {input_henry}
linp inp dcinp {input_henry}
* Hold vcmfb at the CMFB's equilibrium
* The path sits on the sense side of the cut, and vinjc carries its DC value on to vcmgate.
bcm dccm 0 v=v(xcore.vbn)+(v(ap)+v(an))/2-v(vocm)
lcm vcmfb dccm {cm_henry}
