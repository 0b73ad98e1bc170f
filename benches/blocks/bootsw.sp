* sh_bootsw block bench
.include ../../spice/sh_bootsw.spice

* Drive the supply and static clock levels
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* Measure on-resistance while a ramps over the signal range
von1 on1 0 pwl(0 0 50n 0 50.3n {vdd})
vonb1 onb1 0 pwl(0 {vdd} 50n {vdd} 50.3n 0)
va1 a1 0 pwl(0 0.25 300n 0.25 2.8u 0.95 3u 0.95)
vb1 b1 0 pwl(0 0.24 300n 0.24 2.8u 0.94 3u 0.94)
x1 vdd 0 on1 onb1 a1 b1 sh_bootsw

* Clock a sampling switch at 2 MHz with a moving signal
von2 on2 0 pulse(0 {vdd} 100n 0.3n 0.3n 249.7n 500n)
vonb2 onb2 0 pulse({vdd} 0 100n 0.3n 0.3n 249.7n 500n)
vsig sig 0 sin(0.6 0.35 875k)
rsig sig a2 500
vsw vdd2 0 {vdd}
x2 vdd2 0 on2 onb2 a2 b2 sh_bootsw
xcs b2 0 cap_cmim w=25.8u l=25.8u

* Close a flip switch from a full-scale sample onto the equalised output
* Resistors restore both plates while the switch is off.
va5 a5src 0 0.9
ra5 a5src a5 5k
xca5 a5 0 cap_cmim w=25.8u l=25.8u
vb5 b5src 0 {vdd/2}
rb5 b5src b5 5k
xcb5 b5 0 cap_cmim w=36.5u l=36.5u
x5 vdd 0 on2 onb2 a5 b5 sh_bootsw

* Hold two switches off across the range, both ways round
va3 a3 0 0.95
vb3 b3 0 0.25
x3 vdd 0 low high a3 b3 sh_bootsw
va4 a4 0 0.25
vb4 b4 0 0.95
x4 vdd 0 low high a4 b4 sh_bootsw

.option method=gear reltol=1e-4

.control
save v(vdd) v(a1) i(vb1) v(x1.gate) v(on2) v(onb2) v(a2) v(b2) v(x2.gate) v(x2.top) v(x2.bottom) v(x2.pull) v(x2.mid)
save i(va3) i(vb3) i(va4) i(vb4) i(vsw) v(a5) v(b5) v(x5.gate)
tran 0.1n 3u 0 2n

* Measure on-resistance from 10 mV across the switch
meas tran supply_v find v(vdd) at=1n
let ron = 0.01 / i(vb1)
meas tran ron_min min ron from=350n to=2.75u
meas tran ron_max max ron from=350n to=2.75u
let vgs1 = v(x1.gate) - v(a1)
meas tran vgs_on find vgs1 when v(a1)=0.6
meas tran vgs_end find vgs1 at=2.95u
meas tran ron_low find ron when v(a1)=0.3
meas tran ron_mid find ron when v(a1)=0.6
meas tran ron_high find ron when v(a1)=0.9

* Time turn-on and turn-off in the third period
let half = supply_v / 2
let vgs2 = v(x2.gate) - v(a2)
meas tran vgs_settled find vgs2 at=1.345u
let ontarget = 0.9 * vgs_settled
let offtarget = 0.1 * supply_v
meas tran turn_on trig v(on2) val=half rise=3 targ vgs2 val=ontarget rise=1 td=1.1u
meas tran turn_off trig v(on2) val=half fall=3 targ v(x2.gate) val=offtarget fall=1 td=1.3u

* Find the largest voltage across any gate oxide, gate to source and drain
* Gate to bulk counts only where no channel shields it.
let g = v(x2.gate)
let t = v(x2.top)
let bt = v(x2.bottom)
let p = v(x2.pull)
let m = v(x2.mid)
let on = v(on2)
let onb = v(onb2)
let a = v(a2)
let b = v(b2)
let sup = v(vdd)
let ox = max(abs(g - a), abs(g - b))
let ox = max(ox, max(abs(g - t), abs(g - sup)))
let ox = max(ox, max(abs(onb - bt), abs(onb)))
let ox = max(ox, max(abs(p - g), abs(p - t)))
let ox = max(ox, max(abs(g - bt), abs(g - p)))
let ox = max(ox, max(abs(on - p), abs(on - bt)))
let ox = max(ox, max(abs(on - sup), abs(on)))
let ox = max(ox, max(abs(sup - m), abs(onb - m)))
meas tran oxide max ox from=550n to=3u
let g5 = v(x5.gate)
let ox5 = max(abs(g5 - v(a5)), abs(g5 - v(b5)))
meas tran flip_oxide max ox5 from=550n to=3u
let vgsoff = g - a
meas tran off_vgs max vgsoff from=1.36u to=1.59u

* Measure supply charge of the clocked switch over one period
meas tran qsw integ i(vsw) from=1.6u to=2.1u

* Measure leakage when off at both ends of the range
meas tran ia3 avg i(va3) from=2.5u to=3u
meas tran ib3 avg i(vb3) from=2.5u to=3u
meas tran ia4 avg i(va4) from=2.5u to=3u
meas tran ib4 avg i(vb4) from=2.5u to=3u

* Report
let ronmin = ron_min
let ronmax = ron_max
let spread = ron_max - ron_min
let charge = -qsw * 1e12
let ton = turn_on * 1e9
let toff = turn_off * 1e9
let leak_b = max(abs(ib3), abs(ib4)) * 1e9
let leak_a = max(abs(ia3), abs(ia4)) * 1e9
echo "ron_min_ohm = $&ronmin"
echo "ron_max_ohm = $&ronmax"
echo "ron_spread_ohm = $&spread"
echo "vgs_on_v = $&vgs_on"
echo "vgs_end_v = $&vgs_end"
echo "turn_on_ns = $&ton"
echo "turn_off_ns = $&toff"
let oxmax = max(oxide, flip_oxide)
echo "max_oxide_v = $&oxmax"
echo "flip_oxide_v = $&flip_oxide"

* Give each switch's oxide as a share of the supply
let oxide_pct = 100 * oxide / supply_v
let flip_pct = 100 * flip_oxide / supply_v
echo "oxide_vdd_pct = $&oxide_pct"
echo "flip_oxide_vdd_pct = $&flip_pct"
echo "off_vgs_max_v = $&off_vgs"
echo "leak_b_na = $&leak_b"
echo "leak_a_na = $&leak_a"
echo "charge_per_period_pc = $&charge"
.endc
.end
