* Noise bench at the 2 MS/s bias, an estimate from .noise
.param fs=2meg
.include hold.inc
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

.csparam supply_half={vdd/2}
.csparam reference_level={reference_volts}

.control
* Turn off the transient operating point
* A failed operating point is then an error, not a transient with the DC-path inductors open.
optran 1 1 1 0 1u 0

* check the operating point
op
let common = (v(ap) + v(an))/2 - supply_half
let path_volts = abs(v(xref.timer) - v(vdd)) + abs(v(xref.x) - v(xref.held))
let path_volts = path_volts + abs(v(xsamp.xsip.top) - v(boost)) + abs(v(xsamp.xsfp.top) - v(vdd))
if path_volts > 1e-3
  echo "Error: a DC-path inductor carries voltage, so the operating point is not a DC solution, the run is void"
  quit
end
if abs(v(xref.x) - reference_level) > 0.1 | abs(common) > 0.01
  echo "Error: the reference is not in regulation or the output common mode is more than 10 mV from vocm, the run is void"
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

* gm ratios of the hold-noise expression
* The devices still hold the operating point of the noise analyses.
let gm1 = @n.xcore.xota.xmip.nsg13_lv_pmos[gm]
let gm2 = @n.xcore.xota.xmpp.nsg13_lv_pmos[gm]
let gm3 = @n.xcore.xota.xmsp.nsg13_lv_nmos[gm] + @n.xcore.xota.xmcmp.nsg13_lv_nmos[gm]
let gm2_gm1 = gm2/gm1
let gm3_gm1 = gm3/gm1
let gm1_us = 1e6*gm1
echo "gm1_us = $&gm1_us"
echo "gm2_gm1 = $&gm2_gm1"
echo "gm3_gm1 = $&gm3_gm1"
.endc
