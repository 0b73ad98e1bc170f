* OTA core with bias and CMFB
.include sh_bias.spice
.include sh_boost.spice
.include sh_ota.spice
.include sh_cmfb.spice

* The common-mode loop leaves the core at vcmfb and comes back at vcmgate, so that a bench
* can cut it on the drawn core. The level above joins the two ports.
.subckt sh_core vdd vss en iref inp inn outp outn vocm phi1 phi1b phi2 phi2b vcmfb vcmgate
XBIAS vdd vss en iref vbp vbpc vbnc vbn vbb vfold sh_bias
XOTA vdd vss inp inn outp outn vbp vbpc vbnc vbn vbb vfold vcmgate sh_ota
XCMFB vdd vss outp outn vocm vbn vcmfb phi1 phi1b phi2 phi2b sh_cmfb
.ends sh_core
