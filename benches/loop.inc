* Loop bench body, included with fs set
.include hold.inc
.csparam supply_half={vdd/2}
.csparam reference_level={reference_volts}

.control
* Turn off the transient operating point
* ngspice otherwise falls back to a transient when Newton, gmin and source stepping fail, and
* in it the DC-path inductors start with no current. A failed operating point is then an error.
optran 1 1 1 0 1u 0

* check the operating point
op
let common = (v(ap) + v(an))/2 - supply_half
let cm_offset_mv = 1000*common
echo "cm_offset_mv = $&cm_offset_mv"
* An inductor is a short only in a true DC solution.
let path_volts = abs(v(xref.timer) - v(vdd)) + abs(v(xref.x) - v(xref.held))
if path_volts > 1e-3
  echo "Error: a DC-path inductor carries voltage, so the operating point is not a DC solution, the run is void"
  quit
end
if abs(v(xref.x) - reference_level) > 0.1
  echo "Error: the reference is not in regulation, the run is void"
  quit
end
if abs(common) > 0.01
  echo "Error: the output common mode is more than 10 mV from vocm, the run is void"
  quit
end

* inject voltages, then currents (Middlebrook), into each loop alone
* Both loops run in the one core, so each sweep drives one source. Under mismatch a
* common-mode source would otherwise move the differential ratios, and the other way round.
alterparam vinj=1
reset
ac dec 40 10 1g
let gain = (v(ap) - v(an))/(v(inp) - v(inn))
let voltage_ratio = -(v(ap) - v(an))/(v(bp) - v(bn))
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10 1g
let current_diff = i(vinjp) - i(vinjn)
let current_ratio = current_diff/(1 - current_diff)
alterparam iinj=0
alterparam vcm=1
reset
ac dec 40 10 1g
let voltage_ratio_cm = -v(vcmfb)/v(vcmgate)
alterparam vcm=0
alterparam icm=1
reset
ac dec 40 10 1g
let current_ratio_cm = i(vinjc)/(1 - i(vinjc))
let loop = (ac1.voltage_ratio*ac2.current_ratio - 1)/(ac1.voltage_ratio + ac2.current_ratio + 2)
let loop_cm = (ac3.voltage_ratio_cm*current_ratio_cm - 1)/(ac3.voltage_ratio_cm + current_ratio_cm + 2)
let gain = ac1.gain
let gain_mag = db(gain)
let loop_mag = db(loop)
let loop_lag = -180/pi*cph(loop)
let loop_cm_mag = db(loop_cm)
let loop_cm_lag = -180/pi*cph(loop_cm)

* Count the falling 0 dB crossings of each loop gain
* A second one means a notch or a resonance, and no margin can be read.
let points = length(loop_mag)
let above = loop_mag gt 0
let above_cm = loop_cm_mag gt 0
let falls = (points - 1)*mean(above[0,points-2]*(1 - above[1,points-1]))
let falls_cm = (points - 1)*mean(above_cm[0,points-2]*(1 - above_cm[1,points-1]))
echo "loop_falls = $&falls"
echo "loop_cm_falls = $&falls_cm"
if falls <> 1 | falls_cm <> 1
  echo "Error: a loop gain does not cross 0 dB falling exactly once in the sweep, the run is void"
  quit
end

* read gain, crossover and margins
meas ac gain_db find gain_mag at=100
meas ac loop_db find loop_mag at=100
meas ac ugb when loop_mag=0 fall=1
meas ac lag find loop_lag when loop_mag=0 fall=1
meas ac ugb_cm when loop_cm_mag=0 fall=1
meas ac lag_cm find loop_cm_lag when loop_cm_mag=0 fall=1
meas ac cm_db find loop_cm_mag at=100
let ugb_mhz = ugb/1e6
let ugb_cm_mhz = ugb_cm/1e6
* Fold each lag into one turn, since cph starts on an arbitrary one.
let pm_deg = 180 - (lag - 360*floor(lag/360))
let cmfb_pm_deg = 180 - (lag_cm - 360*floor(lag_cm/360))
echo "ugb_mhz = $&ugb_mhz"
echo "ugb_cm_mhz = $&ugb_cm_mhz"
echo "pm_deg = $&pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"

* write the differential loop gain for the datasheet
set wr_singlescale
set wr_vecnames
let frequency = real(frequency)
wrdata loop_gain.txt loop_mag loop_lag

* gain at a swing extreme
alterparam icm=0
alterparam vinj=1
alterparam edge=0.2
reset
* The common mode moves with the swing through the CMFB's own equilibrium, so it is printed here, not checked.
op
let edge_cm_mv = 1000*((v(ap) + v(an))/2 - supply_half)
echo "edge_cm_mv = $&edge_cm_mv"
let edge_swing = v(ap) - v(an)
let path_volts = abs(v(xref.timer) - v(vdd)) + abs(v(xref.x) - v(xref.held))
if path_volts > 1e-3 | abs(v(xref.x) - reference_level) > 0.1
  echo "Error: the operating point at the swing extreme is not a DC solution with the reference in regulation, the run is void"
  quit
end
if abs(edge_cm_mv) > 50 | abs(edge_swing - 0.4) > 0.02
  echo "Error: the operating point at the swing extreme is not the hold state, the run is void"
  quit
end
ac dec 10 100 1k
let gain_edge = db((v(ap) - v(an))/(v(inp) - v(inn)))
meas ac gain_edge_db find gain_edge at=100
.endc
