* Reference with its clocks held still, for the small-signal and model benches
.include ../spice/sh_scref.spice
.param cunit={25.8*25.8*cap_carea + 4*25.8*40e-18}
.param reference_volts=0.4 dc_henry=1e15 reference_henry={dc_henry}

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
lsense xref.x xref.held {reference_henry}
ltimer xref.timer vdd {reference_henry}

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
