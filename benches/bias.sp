* Bias bench: OTA supply current from a dead start and after a reference step, at 200 kS/s and 2 MS/s
.include ../spice/sh_core.spice
.include ../spice/sh_scref.spice
.include ../spice/sh_clkgen.spice
.include ../spice/sh_cmgen.spice
.param fs=200k fast=2meg enable=1u periods=70 stepped=100 stepped_fast=115 vnominal=0.4 vstep=0.02

* Load the core as the sampler does, without its bootstrapped switches
* Each Cs stays in its hold-phase place, so the OTA works in a closed loop and its outputs do
* not rail. The top-plate switches and the equaliser switch as in the sampler.
.subckt bias_sampler_load vdd vss vcmi inp inn outp outn phi1 phi1b phi1e
XCSP inn outp cap_cmim w=25.8u l=25.8u $ Cs, top plate on the OTA input
XCSN inp outn cap_cmim w=25.8u l=25.8u $ Cs, top plate on the OTA input
XMTP inn phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u $ top-plate switch
XMTN inp phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u $ top-plate switch
XMEN outp phi1 outn vss sg13_lv_nmos w=0.5u l=0.13u $ equaliser
XMEP outp phi1b outn vdd sg13_lv_pmos w=1u l=0.13u $ equaliser
.ends bias_sampler_load

* Supply from a dead start, the core on its own
vdd vdd 0 pwl(0 0 200n {vdd})
vcore vddcore 0 pwl(0 0 200n {vdd})
ven en 0 pwl(0 0 {enable} 0 {enable+1n} {vdd})

* Step the reference by 5% at the start of period 70, and run 30 more periods at 200 kS/s and 45 at 2 MS/s
* The reference loop settles slowest at 2 MS/s, at ss_hot and ff_hot, with a time constant of about
* 10 periods, since the source is in moderate inversion there. The reference rises with the
* supply, because with 0.4 V on it over a supply near 0.5 V the solver stopped at ss_cold.
vref vrefsrc 0 pwl(0 0 200n {vnominal} {enable+periods/fs} {vnominal} {enable+periods/fs+10n} {vnominal+vstep})
rref vrefsrc vref 1k

* Clock
vclk clk 0 pulse(0 {vdd} {enable} 1n 1n {0.5/fs-1n} {1/fs})

* Circuit
xclk vdd 0 en clk phi1 phi1b phi1e phi1eb phi2 phi2b sh_clkgen
xcm vdd 0 en vcmi vocm sh_cmgen
xref vdd 0 en phi1 phi2 vref iref sh_scref
xsamp vdd 0 vcmi inp inn outp outn phi1 phi1b phi1e bias_sampler_load
xcore vddcore 0 en iref inp inn outp outn vocm phi1 phi1b phi2 phi2b vcmfb vcmfb sh_core
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

* Probe Cref at the corner
* Two units of the reference's kit capacitor, bench-only, take the charge of a current ramp that
* ends with the supply's ramp, about vnominal times 2 pF. The post script divides that charge by
* their voltage at enable. The solver stops with timestep too small on vref at instants that move
* with any small change, and a voltage source here, with a branch and corners of its own, made
* mismatch sample 2 stop. A current source adds no branch and no corner.
.param probe_current=8u probe_time=200n
iprobe 0 probe pwl(0 {probe_current} {probe_time} 0)
xprobe1 probe 0 cap_cmim w=25.8u l=25.8u
xprobe2 probe 0 cap_cmim w=25.8u l=25.8u

* Set the tolerances for a supply current
* The bias figures are per cent of a current, so this bench alone runs the simulator's default
* relative tolerance of 1e-3, which costs about 0.6 of a run at 1e-4. With the default trtol of
* 7 the start-up overshoot at ss_cold lay 0.21 points from a run at 1e-4, and ngspice stopped
* with timestep too small on vref at clock edges in some runs. A trtol of 3 brings every figure
* within 0.14 points and cleared those stops. On the drawn core a stop came back at ff_hot in
* the second period after enable, and a trtol of 2 clears it at no extra cost. A 10 Tohm path
* from every node to ground cleared two earlier stops. At 1 Tohm the leakage into gate and the
* filter, against the reference OTA's Gm of a few nS, raised the 200 kS/s current by 0.26%.
.option method=gear reltol=1e-3 rshunt=1e13 trtol=2
.save i(vcore) v(xref.gate) v(xref.tail_r) v(xref.run) v(xref.timer) v(probe)
.tran {0.01/fs} {enable+stepped/fs} 0 {0.02/fs} uic

* Hand the timing to the control block
.csparam slow_rate={fs}
.csparam fast_rate={fast}
.csparam enable_time={enable}
.csparam supply_volts={vdd}
.csparam reference_volts={vnominal}
.csparam probe_coulombs={probe_current*probe_time/2}
.csparam last_period={periods}
.csparam stop_period={stepped}
.csparam stop_period_fast={stepped_fast}

.control
set wr_singlescale
set wr_vecnames

* Keep the timing in variables, which survive a reset
set slow = $&slow_rate
set fast = $&fast_rate
set enable = $&enable_time
set supply = $&supply_volts
set nominal = $&reference_volts
set probe_charge = $&probe_coulombs
set span = $&last_period
set stop_slow = $&stop_period
set stop_fast = $&stop_period_fast

foreach rate $slow $fast
  if $rate = $slow
    set tag = "200k"
    set stop = $stop_slow
  else
    set tag = "2m"
    set stop = $stop_fast
    alterparam fs = $fast
    alterparam stepped = $stop_fast
    reset
  end
  echo "bias: running $tag, $stop periods from a dead start, reference step at period $span"
  run

  * Refuse a run that stopped short
  let stop_time = $enable + $stop/$rate
  let last_time = time[length(time) - 1]
  if last_time < stop_time - 1e-3/$rate
    echo "Error: the $tag run stopped at $&last_time s, before $&stop_time s"
    quit 1
  end

  * Write the supply current with its timing, the hand-over and the Cref probe
  let current = -i(vcore)
  let period = 0*time + 1/$rate
  let enable = 0*time + $enable
  let step = 0*time + $enable + $span/$rate
  let run = v(xref.run)
  let timer = v(xref.timer)
  let supply = 0*time + $supply
  let probe = v(probe)
  let charge = 0*time + $probe_charge
  let reference = 0*time + $nominal
  wrdata bias_{$tag}.txt current period enable step run timer supply probe charge reference

  * Measure the reference OTA output margin, 0.1 V short of either end of its range
  let window_start = $enable + ($span - 10)/$rate
  let window_end = $enable + $span/$rate
  meas tran gate avg v(xref.gate) from=$&window_start to=$&window_end
  meas tran tail avg v(xref.tail_r) from=$&window_start to=$&window_end
  let margin = 1000*($supply - gate - 0.1)
  if gate - tail < $supply - gate
    let margin = 1000*(gate - tail - 0.1)
  end
  echo "ref_margin_{$tag}_mv = $&margin"
end
.endc
