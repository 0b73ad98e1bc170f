* Noise bench body, included with fs set, an estimate from .noise
.include hold_core.inc
.include load.spice
* blocks of the schematic copy, named here since a drawn core will not include them
.include ../spice/sh_bias.spice
.include ../spice/sh_boost.spice
.include ../spice/sh_ota.spice
.include ../spice/sh_cmfb.spice
* sampler
.include ../spice/sh_bootsw.spice
.include ../spice/sh_sampler.spice

* sampling network in phase 1, on its own copy of the sampler
vsp srcp 0 dc {incm} ac 1
vsn srcn 0 dc {incm}
rsp srcp sinp 500
rsn srcn sinn 500
vcmi vcmi 0 {vdd/4}
xsamp vdd 0 sinp sinn vcmi sinpp sinnn souts souts vdd 0 vdd 0 0 vdd sh_sampler
xsout souts 0 cparasitic c=10f
rsout souts vocm 1meg
* Give the boost capacitors their charge, which the operating point cannot know.
vboost boost 0 {incm+vdd}
ltopp xsamp.xsip.top boost {dc_henry}
ltopn xsamp.xsin.top boost {dc_henry}
ltopfp xsamp.xsfp.top vdd {dc_henry}
ltopfn xsamp.xsfn.top vdd {dc_henry}

* hold network as sh_top loads it, on a sampler in phase 2 and the next stage
vhp holdp 0 {incm}
vhn holdn 0 {incm}
rhp holdp hinp 500
rhn holdn hinn 500
xhold vdd 0 hinp hinn vcmi inp inn bp bn 0 vdd 0 vdd vdd 0 sh_sampler
xhwirep bp 0 cparasitic c=10f
xhwiren bn 0 cparasitic c=10f
xnextp vdd 0 0 bp vocm sh_load
xnextn vdd 0 0 bn vocm sh_load
* Give the flip switches' boost capacitors their charge, one vdd above the switched plate
bflipp flipp 0 v=v(xhold.bottomp)+v(vdd)
bflipn flipn 0 v=v(xhold.bottomn)+v(vdd)
lflipp xhold.xsfp.top flipp {dc_henry}
lflipn xhold.xsfn.top flipn {dc_henry}

* Read the gm figures on a schematic copy of the core
* The drawn core's extraction renumbers its devices and splits them into fingers, so no device
* inside xcore can be read by name. The copy is built from the blocks with its own reference,
* its own 1 kohm from vref and its own hold network, at the core's operating point. It shares
* only ideal sources with the core, so it adds nothing to the noise that is read.
rrefcopy vrefsrc copy_vref 1k
xcopy_ref vdd 0 en 0 vdd copy_vref copy_iref sh_scref
rcrefcopy xcopy_ref.x 0 {1/(fs*2*cunit)}
rsharecopy xcopy_ref.gate xcopy_ref.filter {1/(fs*2*cunit)}
lsensecopy xcopy_ref.x xcopy_ref.held {dc_henry}
ltimercopy xcopy_ref.timer vdd {dc_henry}
xcopy_bias vdd 0 en copy_iref copy_vbp copy_vbpc copy_vbnc copy_vbn copy_vbb copy_vfold sh_bias
xcopy_ota vdd 0 copy_inp copy_inn copy_outp copy_outn copy_vbp copy_vbpc copy_vbnc copy_vbn copy_vbb copy_vfold copy_vcmfb sh_ota
xcopy_cmfb vdd 0 copy_outp copy_outn vocm copy_vbn copy_vcmfb 0 vdd vdd 0 sh_cmfb

* hold network of the copy
* The copy serves the operating point alone, so its flip switches are resistors.
rflipcopyp copy_outp copy_fp 250
rflipcopyn copy_outn copy_fn 250
xcscopyp copy_inn copy_fp cap_cmim w=25.8u l=25.8u
xcscopyn copy_inp copy_fn cap_cmim w=25.8u l=25.8u
xcicopyp copy_inp 0 cparasitic c=15f
xcicopyn copy_inn 0 cparasitic c=15f
xloadcopyp copy_outp 0 cap_cmim w=25.8u l=25.8u
xloadcopyn copy_outn 0 cap_cmim w=25.8u l=25.8u

* DC paths of the copy, as in the core's hold network
bcopyinn copy_dcinn 0 v=v(copy_outp)-v(shiftp)
bcopyinp copy_dcinp 0 v=v(copy_outn)-v(shiftn)
lcopyinn copy_inn copy_dcinn {dc_henry}
lcopyinp copy_inp copy_dcinp {dc_henry}
bcopycm copy_dccm 0 v=v(copy_vbn)+(v(copy_outp)+v(copy_outn))/2-v(vocm)
lcopycm copy_vcmfb copy_dccm {dc_henry}

* Start Newton from the live reference, as on the core's
.nodeset v(xcopy_ref.x)={reference_volts} v(xcopy_ref.held)={reference_volts} v(xcopy_ref.gate)={vdd-0.45} v(xcopy_ref.bias)={vdd/4} v(copy_iref)={vdd/4} v(xcopy_ref.tail_x)={reference_volts-0.15} v(xcopy_ref.tail_r)={reference_volts-0.15}
.nodeset v(xcopy_ref.flag)={vdd} v(xcopy_ref.run)=0 v(xcopy_ref.run_n)={vdd} v(xcopy_ref.timer)={vdd} v(xcopy_ref.latch_p)={vdd} v(xcopy_ref.clock_b_n)=0
.nodeset v(copy_inp)={vdd*0.75-incm} v(copy_inn)={vdd*0.75-incm} v(copy_outp)={vdd/2+edge} v(copy_outn)={vdd/2-edge}

.csparam supply_half={vdd/2}
.csparam reference_level={reference_volts}

.control
* Turn off the transient operating point
* A failed operating point is then an error, not a transient with the DC-path inductors open.
optran 1 1 1 0 1u 0

* check the operating point
op
let common = (v(ap) + v(an))/2 - supply_half
let common_copy = (v(copy_outp) + v(copy_outn))/2 - supply_half
let path_volts = abs(v(xref.timer) - v(vdd)) + abs(v(xref.x) - v(xref.held))
let path_volts = path_volts + abs(v(xcopy_ref.timer) - v(vdd)) + abs(v(xcopy_ref.x) - v(xcopy_ref.held))
let path_volts = path_volts + abs(v(xsamp.xsip.top) - v(boost)) + abs(v(xsamp.xsfp.top) - v(vdd))
let path_volts = path_volts + abs(v(xhold.xsfp.top) - v(flipp)) + abs(v(xhold.xsfn.top) - v(flipn))
if path_volts > 1e-3
  echo "Error: a DC-path inductor carries voltage, so the operating point is not a DC solution, the run is void"
  quit
end
if abs(v(xref.x) - reference_level) > 0.1 | abs(common) > 0.01
  echo "Error: the reference is not in regulation or the output common mode is more than 10 mV from vocm, the run is void"
  quit
end
if abs(v(xcopy_ref.x) - reference_level) > 0.1 | abs(common_copy) > 0.01
  echo "Error: the copy's reference is not in regulation or its output common mode is more than 10 mV from vocm, the run is void"
  quit
end

* sampled noise: the voltage across one capacitor as phi1e opens, both sides alike
noise v(xsamp.bottomp, sinnn) vsp dec 20 1k 10g
let sample_uv = 1e6*sqrt(2)*onoise_total
set sample = $&sample_uv

* hold noise: the held differential output, with a closed-loop gain of one
noise v(bp, bn) vinjp dec 20 1k 10g
let hold_uv = 1e6*onoise_total
let sample_uv = $sample
let noise_uv = sqrt(sample_uv^2 + hold_uv^2)
echo "sample_uv = $&sample_uv"
echo "hold_uv = $&hold_uv"
echo "noise_uv = $&noise_uv"
echo "note: noise_uv is an estimate, the two .noise integrals added as powers"

* gm ratios of the hold-noise expression, on the schematic copy
* The devices still hold the operating point of the noise analyses.
let gm1 = @n.xcopy_ota.xmip.nsg13_lv_pmos[gm]
let gm2 = @n.xcopy_ota.xmpp.nsg13_lv_pmos[gm]
let gm3 = @n.xcopy_ota.xmsp.nsg13_lv_nmos[gm] + @n.xcopy_ota.xmcmp.nsg13_lv_nmos[gm]
let gm2_gm1 = gm2/gm1
let gm3_gm1 = gm3/gm1
let gm1_us = 1e6*gm1
echo "gm1_us = $&gm1_us"
echo "gm2_gm1 = $&gm2_gm1"
echo "gm3_gm1 = $&gm3_gm1"
echo "note: gm1_us, gm2_gm1 and gm3_gm1 come from a schematic copy of the core at its operating point"
.endc
