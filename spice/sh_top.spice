* Flip-around sample-and-hold
.include sh_core.spice
.include sh_scref.spice
.include sh_bootsw.spice
.include sh_sampler.spice
.include sh_clkgen.spice
.include sh_cmgen.spice

.subckt sh_top vdd vss en clk vref vinp vinn voutp voutn
XCLK vdd vss en clk phi1 phi1b phi1e phi1eb phi2 phi2b sh_clkgen
XCM vdd vss en vcmi vocm sh_cmgen
XREF vdd vss en phi1 phi2 vref iref sh_scref
XSAMP vdd vss vinp vinn vcmi inp inn voutp voutn phi1 phi1b phi1e phi1eb phi2 phi2b sh_sampler
XCORE vdd vss en iref inp inn voutp voutn vocm phi1 phi1b phi2 phi2b vcmfb vcmfb sh_core
* wire loads
XW1 phi1 vss cparasitic c=20f
XW2 phi1b vss cparasitic c=20f
XW3 phi1e vss cparasitic c=10f
XW4 phi1eb vss cparasitic c=5f
XW5 phi2 vss cparasitic c=20f
XW6 phi2b vss cparasitic c=20f
XW7 vcmi vss cparasitic c=5f
XW8 vocm vss cparasitic c=5f
XW9 iref vss cparasitic c=5f
XW10 inp vss cparasitic c=5f
XW11 inn vss cparasitic c=5f
XW12 voutp vss cparasitic c=10f
XW13 voutn vss cparasitic c=10f
.ends sh_top
