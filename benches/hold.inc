* Hold-phase network around the core, shared by the loop and noise benches
* The floating nodes get DC paths through inductors of 1e15 H, which are open at every
* frequency that is read. A 1 Tohm path is not enough here: the input pair's gate leakage would
* move the inputs by 0.4 V. With 1e15 H the paths ring with 50 fF near 0.02 Hz, well over two
* decades below the 10 Hz start of the sweeps, where 1e9 H rang near 13 Hz.
.include ../spice/sh_core.spice
.include ../spice/sh_scref.spice
.param edge=0 incm=0.6 flip_ohms=250 vinj=0 iinj=0 vcm=0 icm=0
.param cunit={25.8*25.8*cap_carea + 4*25.8*40e-18}
.param reference_volts=0.4 dc_henry=1e15

* Tie every node to ground through 1 Tohm
* With the reference's clocks held still, several start-up nodes sit between two off
* transistors. At ss_cold their leakage is too small for the Jacobian, and Newton, gmin and
* source stepping all failed without this path. It carries under 1 pA.
.option rshunt=1e12

* supplies and references
vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vrefsrc 0 {reference_volts}
rref vrefsrc vref 1k
vocm vocm 0 {vdd/2}

* reference with its clocks held still, start-up handed over
* Cref and the filter's share capacitor, two units each, are represented by their averages 1/(f C).
xref vdd 0 en 0 vdd vref iref sh_scref
rcref xref.x 0 {1/(fs*2*cunit)}
rshare xref.gate xref.filter {1/(fs*2*cunit)}
lsense xref.x xref.held {dc_henry}
ltimer xref.timer vdd {dc_henry}

* Start Newton from the live reference
* Only its ports and main nodes are named, at values that follow from its function (x at vref,
* the source and the tails conducting, start-up over), so a resized reference keeps them.
* The source gate sits 0.3 to 0.5 V below vdd and the OTA's tails one pair gate voltage below
* vref. Once the tails carried Iref/64, Newton failed at ss_cold without these two, and at
* ss_cold with bcs passives or ff_cold_high with either one alone. The start-up latch and the
* inverted clk_b are named on every copy of the reference. Named on one of two copies only, they
* left Newton failing at ss_cold, and left out, at ss_cold_high and ss_cold with bcs passives.
.nodeset v(xref.x)={reference_volts} v(xref.held)={reference_volts} v(xref.gate)={vdd-0.45} v(xref.bias)={vdd/4} v(iref)={vdd/4} v(xref.tail_x)={reference_volts-0.15} v(xref.tail_r)={reference_volts-0.15}
.nodeset v(xref.flag)={vdd} v(xref.run)=0 v(xref.run_n)={vdd} v(xref.timer)={vdd} v(xref.latch_p)={vdd} v(xref.clock_b_n)=0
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

* hold network: flip switch, Cs feedback, input parasitics, next-stage load
rflipp bp fp {flip_ohms}
rflipn bn fn {flip_ohms}
xcsp inn fp cap_cmim w=25.8u l=25.8u
xcsn inp fn cap_cmim w=25.8u l=25.8u
xcip inp 0 cparasitic c=15f
xcin inn 0 cparasitic c=15f
xloadp bp 0 cap_cmim w=25.8u l=25.8u
xloadn bn 0 cap_cmim w=25.8u l=25.8u

* DC paths to the hold-phase values: each input sits one sampled voltage below its output
vshiftp shiftp 0 {incm+edge-vdd/4}
vshiftn shiftn 0 {incm-edge-vdd/4}
binn dcinn 0 v=v(bp)-v(shiftp)
binp dcinp 0 v=v(bn)-v(shiftn)
linn inn dcinn {dc_henry}
linp inp dcinp {dc_henry}
* Hold vcmfb at the CMFB's equilibrium
* The path sits on the sense side of the cut, and vinjc carries its DC value on to vcmgate.
bcm dccm 0 v=v(xcore.vbn)+(v(ap)+v(an))/2-v(vocm)
lcm vcmfb dccm {dc_henry}
