* Hold-phase network around the core, shared by the loop and model benches
* The flip switch is a resistor and the next stage a bare capacitor.
.include hold_core.inc
.param flip_ohms=250 step_volts=0 step_time=1

* hold network: flip switch, Cs feedback, next-stage load
rflipp bp fp {flip_ohms}
rflipn bn fn {flip_ohms}
xcsp inn cp cap_cmim w=25.8u l=25.8u
xcsn inp cn cap_cmim w=25.8u l=25.8u
xloadp bp 0 cap_cmim w=25.8u l=25.8u
xloadn bn 0 cap_cmim w=25.8u l=25.8u

* step in series with each sampling capacitor, zero unless a bench sets step_volts
* Charge on the input nodes holds, so the outputs move by step_volts, differential, as the
* sources fall to zero at step_time. Before it the network sits at rest, as a flip-around
* network does as its hold begins.
vstepp cp fp pulse({step_volts/2} 0 {step_time} 1n 1n 1 2)
vstepn cn fn pulse({-step_volts/2} 0 {step_time} 1n 1n 1 2)

