* Model bench: the clock generator's hold phase at 2 MS/s
.include ../spice/sh_clkgen.spice
.param fs=2meg enable=100n

* supply, enable and a 2 MS/s clock with 1 ns edges
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {enable} 0 {enable+1n} {vdd})
vclk clk 0 pulse(0 {vdd} {2*enable} 1n 1n {0.5/fs-1n} {1/fs})

* generator, its phases loaded like the switch gates
xclk vdd 0 en clk phi1 phi1b phi1e phi1eb phi2 phi2b sh_clkgen
xl1 phi1 0 cparasitic c=60f
xl1b phi1b 0 cparasitic c=60f
xl1e phi1e 0 cparasitic c=20f
xl1eb phi1eb 0 cparasitic c=20f
xl2 phi2 0 cparasitic c=50f
xl2b phi2b 0 cparasitic c=50f

.csparam stop={2*enable+3.2/fs}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(phi1) v(phi2)
tran 0.05n $&stop 0 0.2n
let clk = v(clk)
let phi1 = v(phi1)
let phi2 = v(phi2)
wrdata clock.txt clk phi1 phi2
echo "model clock run done"
.endc
