* Model bench: the hold network at the 2 MS/s bias, its open-loop gain and two steps
.param fs=2meg
.include hold.inc
.param slew_volts=0.8 full_volts=0.4 step_at=20n slew_stop=1.1u full_stop=1.1u
.param transient_cm_henry=1e3 transient_reference_henry=1e3 transient_input_henry=1e6

.csparam supply_half={vdd/2}
.csparam reference_level={reference_volts}
.csparam step_at={step_at}
.csparam slew_volts={slew_volts}
.csparam full_volts={full_volts}
.csparam slew_stop={slew_stop}
.csparam full_stop={full_stop}
.csparam transient_cm_henry={transient_cm_henry}
.csparam transient_reference_henry={transient_reference_henry}
.csparam transient_input_henry={transient_input_henry}

.control
* Turn off the transient operating point
* A failed operating point is then an error, not a transient with the DC-path inductors open.
optran 1 1 1 0 1u 0
set wr_singlescale
set wr_vecnames

* check the operating point
op
let common = (v(ap) + v(an))/2 - supply_half
let path_volts = abs(v(xref.timer) - v(vdd)) + abs(v(xref.x) - v(xref.held))
if path_volts > 1e-3
  echo "Error: a DC-path inductor carries voltage, so the operating point is not a DC solution, the run is void"
  quit 1
end
if abs(v(xref.x) - reference_level) > 0.1 | abs(common) > 0.01
  echo "Error: the reference is not in regulation or the output common mode is more than 10 mV from vocm, the run is void"
  quit 1
end

* hand the steps to the bench command
echo "step_at = $&step_at"
echo "slew_volts = $&slew_volts"
echo "full_volts = $&full_volts"
echo "slew_stop = $&slew_stop"
echo "full_stop = $&full_stop"

* loop gain, from a voltage and a current injection (Middlebrook)
* The open-loop gain with the hold-phase load is this loop gain over the feedback factor. The
* plain ratio of output to input voltage is not, since above the crossover it is set by the
* injection source and the load, and levels off near -2.6 dB.
alterparam vinj=1
reset
ac dec 20 100 1g
let voltage_ratio = -(v(ap) - v(an))/(v(bp) - v(bn))
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 100 1g
let current_diff = i(vinjp) - i(vinjn)
let current_ratio = current_diff/(1 - current_diff)
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let gain_db = db(loop)
let gain_deg = 180/pi*cph(loop)
let frequency = real(frequency)
wrdata open_loop.txt gain_db gain_deg

* large step for the slew rate, from one end of the swing to the other
* Lower the DC-path inductors for the transients
* With 1e15 H on every path ngspice stopped at the first timepoint in 5 of 12 runs at
* temperatures a few hundredths of a degree apart, likely because a current solved to about
* 1 pA is a large flux there. With 1e3 H on the common-mode and reference paths and 1e6 H on
* the input paths it stopped in 1 of 48 such runs, and with 1e4 H and 1e7 H in another 1 of
* 48, so the model bench runs the deck once more with those when it stops. Over a run 1e7 H
* moves the held input charge by under 1 uV, and the steps agree with those of the 1e15 H
* runs within 0.5 uV.
alterparam iinj=0
alterparam cm_henry=$&transient_cm_henry
alterparam reference_henry=$&transient_reference_henry
alterparam input_henry=$&transient_input_henry
alterparam edge=-0.2
alterparam step_volts=$&slew_volts
alterparam step_time=$&step_at
reset
tran 0.1n $&slew_stop 0 0.5n
let output = v(ap) - v(an)
wrdata slew_step.txt output

* full-scale step from the equalised output, as a hold at 2 MS/s begins
alterparam edge=0
alterparam step_volts=$&full_volts
reset
tran 0.1n $&full_stop 0 0.5n
let output = v(ap) - v(an)
wrdata full_step.txt output
echo "network run done"
.endc
