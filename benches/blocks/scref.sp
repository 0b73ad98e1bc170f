* sh_scref bench, start-up and final current at 200 kS/s and 2 MS/s
.include ../../spice/sh_scref.spice

.param freq=200e3
.param tper={1/freq}

* Supply, enable and reference
VDD vdd 0 PWL(0 0 10n {vdd})
VSS vss 0 0
VEN en 0 PWL(0 0 1u 0 1.001u {vdd})
VREF vref_source 0 0.40
RREF vref_source vref 1k

* Clock phases, 1 ns edges and 2 ns gaps
VCA clk_a 0 PULSE(0 {vdd} 0 1n 1n {tper/2-4n} {tper})
VCB clk_b 0 PULSE(0 {vdd} {tper/2} 1n 1n {tper/2-4n} {tper})

XREF vdd vss en clk_a clk_b vref iref sh_scref

* Load iref with the bias block's diode
VMEAS iref iref_diode 0
XMD iref_diode iref_diode vss vss sg13_lv_nmos w=4u l=1u

.option method=gear reltol=1e-4

* Tie every node to ground through 100 Tohm
* At ff_cold_low the solver once stopped with timestep too small during the kick at 2 MS/s,
* and this path cleared it. At 1 Tohm the leakage into gate and the filter, against the OTA's
* Gm of a few nS, raised the 200 kS/s current by 0.25%. At 100 Tohm the figures do not move.
.option rshunt=1e14

.control
let ton = 1u
let finals = vector(2)
let index = 0
foreach rate 200e3 2e6
  if index = 0
    set tag = "200k"
  else
    set tag = "2m"
  end
  alterparam freq=$rate
  reset
  save i(vmeas) i(vdd) v(vdd) v(xref.gate) v(xref.tail_r) v(xref.run)
  save @n.xref.xmg.nsg13_lv_pmos[vdss] @n.xref.xm2.nsg13_lv_nmos[vdss]
  let tper = 1/$rate
  let tstop = ton + 70*tper
  let tstep = tper/200
  let tmax = tper/100
  echo "scref: running $tag, 70 periods after enable"
  tran $&tstep $&tstop 0 $&tmax uic

  * Average the diode current over whole periods after enable
  let t1 = ton + 60*tper
  meas tran late avg i(vmeas) from=$&t1 to=$&tstop
  let t1 = ton + 30*tper
  let t2 = ton + 40*tper
  meas tran early avg i(vmeas) from=$&t1 to=$&t2
  let t1 = ton + 50*tper
  let t2 = ton + 51*tper
  meas tran at50 avg i(vmeas) from=$&t1 to=$&t2

  * Find the largest period average, and the largest step from the final in periods 60 to 70
  let peak = 0
  let spread = 0
  let n = 0
  while n < 70
    let t1 = ton + n*tper
    let t2 = t1 + tper
    meas tran period avg i(vmeas) from=$&t1 to=$&t2
    if period > peak
      let peak = period
    end
    if n >= 60
      let step = abs(period - late)
      if step > spread
        let spread = step
      end
    end
    let n = n + 1
  end

  * Spread of twentieth-period averages in the last period
  * Averaging over 1/20 of a period hides the switching spikes of a few ns.
  let top = 0
  let bottom = 1
  let n = 0
  while n < 20
    let t1 = ton + 69*tper + n*tper/20
    let t2 = t1 + tper/20
    meas tran window avg i(vmeas) from=$&t1 to=$&t2
    if window > top
      let top = window
    end
    if window < bottom
      let bottom = window
    end
    let n = n + 1
  end

  * Find the end of start-up
  meas tran handover when v(xref.run)=0.6 fall=1
  let handover_period = (handover - ton)/tper

  * Measure the OTA output margin at the end
  * Take the saturation voltages at the last time point, they barely move
  let sat_p_vector = @n.xref.xmg.nsg13_lv_pmos[vdss]
  let sat_n_vector = @n.xref.xm2.nsg13_lv_nmos[vdss]
  let sat_p = sat_p_vector[length(sat_p_vector)-1]
  let sat_n = sat_n_vector[length(sat_n_vector)-1]
  let t1 = ton + 60*tper
  meas tran vgate avg v(xref.gate) from=$&t1 to=$&tstop
  meas tran vtail avg v(xref.tail_r) from=$&t1 to=$&tstop
  meas tran vsupply avg v(vdd) from=$&t1 to=$&tstop
  meas tran supply avg i(vdd) from=$&t1 to=$&tstop
  let t1 = 0.5u
  meas tran idle avg i(vdd) from=$&t1 to=$&ton
  let high_margin = vsupply - vgate - abs(sat_p)
  let low_margin = vgate - vtail - abs(sat_n)
  let margin = high_margin
  if low_margin < margin
    let margin = low_margin
  end

  * Report, or fail when the reference did not start
  let expected = $rate*2e-12*0.4
  if late < 0.5*expected or late > 2*expected
    echo "error: scref at $tag has a final current of $&late A against $&expected A"
  else
    let finals[index] = late
    let final_na = late*1e9
    let early_na = early*1e9
    let error_pct = 100*(at50 - late)/late
    let overshoot_pct = 100*(peak - late)/late
    let early_pct = 100*(early - late)/late
    let spread_pct = 100*spread/late
    let ripple_pct = 100*(top - bottom)/late
    let margin_mv = margin*1000
    let supply_ua = (-supply - late)*1e6
    let idle_na = -idle*1e9
    echo "final_{$tag}_na = $&final_na"
    echo "early_{$tag}_na = $&early_na"
    echo "error_{$tag}_pct = $&error_pct"
    echo "overshoot_{$tag}_pct = $&overshoot_pct"
    echo "early_{$tag}_pct = $&early_pct"
    echo "spread_{$tag}_pct = $&spread_pct"
    echo "ripple_{$tag}_pct = $&ripple_pct"
    echo "handover_{$tag}_periods = $&handover_period"
    let high_mv = high_margin*1000
    let low_mv = low_margin*1000
    let sat_p_mv = abs(sat_p)*1000
    let sat_n_mv = abs(sat_n)*1000
    echo "margin_{$tag}_mv = $&margin_mv"
    echo "margin_high_{$tag}_mv = $&high_mv"
    echo "margin_low_{$tag}_mv = $&low_mv"
    echo "vdsat_load_{$tag}_mv = $&sat_p_mv"
    echo "vdsat_input_{$tag}_mv = $&sat_n_mv"
    echo "supply_{$tag}_ua = $&supply_ua"
    echo "idle_{$tag}_na = $&idle_na"
  end
  let index = index + 1
end
if finals[0] > 0 and finals[1] > 0
  let ratio = finals[1]/finals[0]
  echo "ratio = $&ratio"
else
  echo "error: scref ratio not measured"
end
.endc
.end
