* Settling bench body, included with fs set
.include ../spice/sh_top.spice
.include load.spice
.param enable=1u first=30 fullscale=0.4
.param step={enable+(first+0.75)/fs} stop={enable+(first+1.75)/fs}

* supplies from a dead start, and references
vdd vdd 0 pwl(0 0 200n {vdd})
vload vddload 0 pwl(0 0 200n {vdd})
ven en 0 pwl(0 0 {enable} 0 {enable+1n} {vdd})
vref vrefsrc 0 0.4
rref vrefsrc vref 1k
vreset vreset 0 {vdd/2}

* clock, held low after the second sample for a hold four times as long
vclkfree clkfree 0 pulse(0 {vdd} {enable} 1n 1n {0.5/fs-1n} {1/fs})
bclk clk 0 v=v(clkfree)*(time < {stop} ? 1 : 0)

* a -FS sample in period first, then a +FS sample, through 500 ohm a side
vinp stepp 0 pwl(0 {0.6-fullscale/2} {step} {0.6-fullscale/2} {step+1n} {0.6+fullscale/2})
vinn stepn 0 pwl(0 {0.6+fullscale/2} {step} {0.6+fullscale/2} {step+1n} {0.6-fullscale/2})
rinp stepp vinp 500
rinn stepn vinn 500

* circuit and next-stage load
xdut vdd 0 en clk vref vinp vinn voutp voutn sh_top
xloadp vddload 0 clk voutp vreset sh_load
xloadn vddload 0 clk voutn vreset sh_load

.option method=gear reltol=1e-4
.save v(voutp) v(voutn) i(vdd)
.tran 1n {enable+(first+3.5)/fs+5n} 0 {0.01/fs} uic

* hand the timing to the control block
.csparam minus_end={enable+(first+1)/fs}
.csparam plus_end={enable+(first+2)/fs}
.csparam long_end={enable+(first+3.5)/fs}
.csparam power_from={enable+first/fs}
.csparam power_to={enable+(first+2)/fs}
.csparam input_step={fullscale}
.csparam supply_volts={vdd}

.control
run
let difference = v(voutp) - v(voutn)

* held outputs and supply
* The supply is averaged over the two sampled periods, a full-scale step each, since the
* start-up may still move the bias before period 30 and the clock stops after period 31.
meas tran held_minus find difference at=$&minus_end
meas tran held_plus find difference at=$&plus_end
meas tran held_long find difference at=$&long_end
meas tran supply avg i(vdd) from=$&power_from to=$&power_to

* void the run unless the step was held
* The offset is not bound, so the check is on the step between the two samples.
let step = held_plus - held_minus
if abs(step - 2*input_step) > 0.02*2*input_step
  echo "Error: the held step is more than 2% from the input step, the run is void"
else
  let error = 1000*abs(held_plus - held_long)
  let offset = 500*(held_plus + held_minus)
  let power = -1e6*supply*supply_volts
  echo "error_mv = $&error"
  echo "offset_mv = $&offset"
  echo "power_uw = $&power"
end
.endc
