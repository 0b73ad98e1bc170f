* Function bench: sh_top at 2 MS/s sampling a full-scale sine
.include ../spice/sh_top.spice
.include load.spice
.param fs=2meg fin={7*fs/16} amplitude=0.4 enable=1u first=30

* supplies from a dead start, and references
vdd vdd 0 pwl(0 0 200n {vdd})
vload vddload 0 pwl(0 0 200n {vdd})
ven en 0 pwl(0 0 {enable} 0 {enable+1n} {vdd})
vref vrefsrc 0 0.4
rref vrefsrc vref 1k
vreset vreset 0 {vdd/2}

* clock, rising edges at enable plus whole periods
vclk clk 0 pulse(0 {vdd} {enable} 1n 1n {0.5/fs-1n} {1/fs})

* full-scale differential sine through 500 ohm a side
vinp sinp 0 sin({0.6} {amplitude/2} {fin})
vinn sinn 0 sin({0.6} {-amplitude/2} {fin})
rinp sinp vinp 500
rinn sinn vinn 500

* circuit and next-stage load
xdut vdd 0 en clk vref vinp vinn voutp voutn sh_top
xloadp vddload 0 clk voutp vreset sh_load
xloadn vddload 0 clk voutn vreset sh_load

.option method=gear reltol=1e-4
.save v(voutp) v(voutn)
.tran 1n {enable+(first+16)/fs+5n} 0 {0.01/fs} uic

* hand the timing to the control block
.csparam period={1/fs}
.csparam start={enable+first/fs}
.csparam input_amplitude={amplitude}
.csparam input_frequency={fin}

.control
run
let difference = v(voutp) - v(voutn)

* collect the held samples
* sample k is taken as clk falls in period first+k and held until clk rises
let k = 0
let held = vector(16)
let when = vector(16)
while k < 16
  let nominal = start + (k + 0.5)*period + 0.5e-9
  let finish = start + (k + 1)*period
  let when[k] = nominal
  meas tran sample find difference at=$&finish
  let held[k] = sample
  let k = k + 1
end

* write them for the fit
setplot new
let time = tran1.when
let held = tran1.held
let amplitude = 0*time + input_amplitude
let frequency = 0*time + input_frequency
setscale time
set wr_singlescale
set wr_vecnames
wrdata function_samples.txt held amplitude frequency
.endc
