* Model bench: the OTA core with its outputs held, for its transfer, capacitances and gm figures
.param fs=2meg incm=0.6 vac_in=0 vac_out=0
.include reference.inc
.include ../spice/sh_core.spice
* blocks of the schematic copy, named here since a drawn core will not include them
.include ../spice/sh_bias.spice
.include ../spice/sh_boost.spice
.include ../spice/sh_ota.spice
.include ../spice/sh_cmfb.spice
.param input_cm={vdd*0.75-incm} output_cm={vdd/2} sweep_volts=0.25 sweep_step=2.5m probe_hz=10meg noise_hz=100meg
.param gamma_gate=0 gamma_source=0 gamma_drain=0

* core in hold, its inputs driven about the hold-phase common mode and its outputs held at vocm
* Each n side follows its p side through a behavioural source, so that one source sweeps or
* drives the differential input, and one the differential output.
vinp inp 0 dc {input_cm} ac {vac_in/2}
binn inn 0 v=2*input_cm-v(inp)
voutp outp 0 dc {output_cm} ac {vac_out/2}
boutn outn 0 v=2*output_cm-v(outp)
xcip inp 0 cparasitic c=15f
xcin inn 0 cparasitic c=15f
xcore vdd 0 en iref inp inn outp outn vocm 0 vdd vdd 0 vcmfb vcmgate sh_core
vjoin vcmgate vcmfb 0
* Hold vcmfb at the CMFB's equilibrium, vbn with the outputs at vocm
bcm dccm 0 v=v(xcore.vbn)
lcm vcmfb dccm {dc_henry}

* sampling capacitor alone, a unit like the next-stage load
vcs cs 0 dc 0 ac {vac_in}
xcsprobe cs 0 cap_cmim w=25.8u l=25.8u

* schematic copy of the core for its gm figures
* The drawn core's extraction renumbers its devices and splits them into fingers, so no device
* inside xcore can be read by name. The copy has its own reference and is held like the core.
rrefcopy vrefsrc copy_vref 1k
xcopy_ref vdd 0 en 0 vdd copy_vref copy_iref sh_scref
rcrefcopy xcopy_ref.x 0 {1/(fs*2*cunit)}
rsharecopy xcopy_ref.gate xcopy_ref.filter {1/(fs*2*cunit)}
lsensecopy xcopy_ref.x xcopy_ref.held {dc_henry}
ltimercopy xcopy_ref.timer vdd {dc_henry}
xcopy_bias vdd 0 en copy_iref copy_vbp copy_vbpc copy_vbnc copy_vbn copy_vbb copy_vfold sh_bias
xcopy_ota vdd 0 copy_inp copy_inn copy_outp copy_outn copy_vbp copy_vbpc copy_vbnc copy_vbn copy_vbb copy_vfold copy_vcmfb sh_ota
xcopy_cmfb vdd 0 copy_outp copy_outn vocm copy_vbn copy_vcmfb 0 vdd vdd 0 sh_cmfb
vcopyinp copy_inp 0 {input_cm}
vcopyinn copy_inn 0 {input_cm}
vcopyoutp copy_outp 0 {output_cm}
vcopyoutn copy_outn 0 {output_cm}
bcopycm copy_dccm 0 v=v(copy_vbn)
lcopycm copy_vcmfb copy_dccm {dc_henry}
.nodeset v(xcopy_ref.x)={reference_volts} v(xcopy_ref.held)={reference_volts} v(xcopy_ref.gate)={vdd-0.45} v(xcopy_ref.bias)={vdd/4} v(copy_iref)={vdd/4} v(xcopy_ref.tail_x)={reference_volts-0.15} v(xcopy_ref.tail_r)={reference_volts-0.15}
.nodeset v(xcopy_ref.flag)={vdd} v(xcopy_ref.run)=0 v(xcopy_ref.run_n)={vdd} v(xcopy_ref.timer)={vdd} v(xcopy_ref.latch_p)={vdd} v(xcopy_ref.clock_b_n)=0

* one input device alone at the copy's bias, for its channel noise
* Its drain current flows through vgammad, and hgamma turns it into volts for .noise.
vgammas gamma_s 0 {gamma_source}
vgammag gamma_g 0 dc {gamma_gate} ac 1
vgammad gamma_d 0 {gamma_drain}
xgamma gamma_d gamma_g gamma_s vdd sg13_lv_pmos w=20u l=0.4u ng=4 $ the size of the input device XMIP, whose noise it stands for
hgamma gamma_i 0 vgammad 1

.csparam reference_level={reference_volts}
.csparam input_cm={input_cm}
.csparam sweep_volts={sweep_volts}
.csparam sweep_step={sweep_step}
.csparam probe_hz={probe_hz}
.csparam noise_hz={noise_hz}
.csparam supply_volts={vdd}

.control
* Turn off the transient operating point
optran 1 1 1 0 1u 0
set wr_singlescale
set wr_vecnames

* check the operating point
op
let path_volts = abs(v(xref.timer) - v(vdd)) + abs(v(xref.x) - v(xref.held))
let path_volts = path_volts + abs(v(xcopy_ref.timer) - v(vdd)) + abs(v(xcopy_ref.x) - v(xcopy_ref.held))
if path_volts > 1e-3
  echo "Error: a DC-path inductor carries voltage, so the operating point is not a DC solution, the run is void"
  quit 1
end
if abs(v(xref.x) - reference_level) > 0.1 | abs(v(xcopy_ref.x) - reference_level) > 0.1
  echo "Error: a reference is not in regulation, the run is void"
  quit 1
end

* gm figures of the copy, and the bias of its p-side input device
let gm1 = @n.xcopy_ota.xmip.nsg13_lv_pmos[gm]
let gm2 = @n.xcopy_ota.xmpp.nsg13_lv_pmos[gm]
let gm3 = @n.xcopy_ota.xmsp.nsg13_lv_nmos[gm] + @n.xcopy_ota.xmcmp.nsg13_lv_nmos[gm]
echo "gm1 = $&gm1"
echo "gm2 = $&gm2"
echo "gm3 = $&gm3"
let gate_volts = v(copy_inp)
let source_volts = v(xcopy_ota.tail)
let drain_volts = v(xcopy_ota.foldn)
set gate_volts = $&gate_volts
set source_volts = $&source_volts
set drain_volts = $&drain_volts

* transfer of the differential input with the outputs held
let low = input_cm - sweep_volts
let high = input_cm + sweep_volts
dc vinp $&low $&high $&sweep_step
let input = 2*(v(inp) - input_cm)
let current = i(voutp) - i(boutn)
setscale input
wrdata transfer.txt current

* input, output and sampling capacitances at the probe frequency
alterparam vac_in=1
reset
ac lin 1 $&probe_hz $&probe_hz
let input_cap = abs(imag(i(vinp)))/(2*pi*probe_hz*0.5)
let sample_cap = abs(imag(i(vcs)))/(2*pi*probe_hz)
alterparam vac_in=0
alterparam vac_out=1
reset
ac lin 1 $&probe_hz $&probe_hz
let output_cap = abs(imag(i(voutp)))/(2*pi*probe_hz*0.5)
let input_cap = ac1.input_cap
let sample_cap = ac1.sample_cap
echo "input_cap = $&input_cap"
echo "output_cap = $&output_cap"
echo "sample_cap = $&sample_cap"

* channel noise of the lone input device at the copy's bias
* It is read at 100 MHz, above the flicker corner (1.2 times the white level at 1 MHz, at tt)
* and below the rise that gate coupling brings near 1 GHz.
alterparam vac_out=0
alterparam gamma_gate=$gate_volts
alterparam gamma_source=$source_volts
alterparam gamma_drain=$drain_volts
reset
op
let noise_gm = @n.xgamma.nsg13_lv_pmos[gm]
echo "noise_gm = $&noise_gm"
noise v(gamma_i) vgammag lin 1 $&noise_hz $&noise_hz
let drain_noise = onoise_spectrum^2
echo "drain_noise = $&drain_noise"
echo "model ota run done"
.endc
