# tenbit-scaled-sample-hold datasheet

tenbit-scaled-sample-hold is a fully differential flip-around sample-and-hold on IHP SG13G2 for the telemetry ADC of a power-management chip. It samples 0.8 Vpp differential at 200 kS/s to 2 MS/s onto 1 pF per side and drives a next stage of 1 pF per side to 10-bit accuracy, from 1.08 to 1.32 V and −40 to 85 °C, with sg13_lv devices only.

Its OTA is biased from a switched-capacitor reference, Iref = f·Cref·Vref, with Cref made of the same MIM capacitor as the sampling capacitors. Every OTA current is mirrored from Iref, so the slew rate and bandwidth follow the clock rate and the capacitor spread, and the supply current falls in proportion to the rate. Nothing is trimmed.

## Block diagram

```
 vinp, vinn ──► sh_sampler ── bootstrapped input switches, Cs 2 × 1 pF,
                   │          top-plate switches to vcmi, bootstrapped flip switches,
                   │          output equaliser
                   │ inp, inn                          ▲ voutp, voutn
                   ▼                                   │
 vref ──► sh_scref ──iref──► sh_core = sh_bias + sh_ota (2 × sh_boost) + sh_cmfb ──► next stage
                                          ▲
 clk ───► sh_clkgen ── phi1, phi1e, phi2 and complements to every clocked block
 en ────► every block           sh_cmgen ──► vcmi = vdd/4, vocm = vdd/2
```

While clk is high the input is sampled onto the two 1 pF capacitors, with their top plates at vcmi and the OTA outputs equalised. When clk falls, the clock generator opens the top-plate switches first (phi1e), then the input switches, and after a non-overlap of 2.6 to 5.9 ns over the corners (the model bench's clock deck in the CI run of 13773fc) it flips each capacitor's bottom plate onto the OTA output (phi2). The output then holds the sample until clk rises. The next stage takes the output at the end of the hold.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |
| en | input | logic level | high runs the block; low stops every static current |
| clk | input | 200 kHz to 2 MHz, 50% duty | high samples, low holds |
| vref | input | 0.40 V | reference voltage of the current reference, which sets Iref with the clock rate |
| vinp, vinn | input | 0.8 Vpp differential, common mode 0.50 to 0.70 V | analog input |
| voutp, voutn | output | 0.8 Vpp differential, common mode vdd/2 | held output into 1 pF per side |

## Default conditions

Every figure below was simulated under these conditions unless its row says otherwise.

| condition | value |
|---|---|
| corners | tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C, wcs passives), ss_hot (1.08 V, 85 °C, wcs passives), ff_hot (1.32 V, 85 °C, bcs passives) |
| supply | from 0 V at t = 0 with a 200 ns ramp, enable 1 µs later (a dead start) |
| vref | 0.40 V through 1 kΩ |
| clk | 50% duty with 1 ns edges |
| input | common mode 0.6 V, 500 Ω in series on each side |
| load | the next stage's sampling network on each output: a 1 pF MIM unit through a transmission gate in hold, reset to vdd/2 in sampling |
| start of measurement | period 30 after enable in the whole-circuit benches, once the bias has started up |

## Results

The table gives the minimum, the typical (tt) and the maximum over the four corners for each view.

- **Schematic:** every block from its schematic, sh_core without wire loads and the other blocks with estimated wire loads. Each bench ran once at each corner with `signoff sim --schematic`, as `make views` runs them. The transistor benches ran at commit 7563374 and the model bench at d631c97. Up to 13773fc neither the circuits nor those benches changed, except that 13773fc removed a nodeset from the model's core deck, which leaves its operating point as it was.
- **Extracted core:** sh_core from its extracted layout, Magic's extraction with parallel fingers merged, and the other blocks from their schematics. These are the figures of the `signoff run` that `.ci/run` made on a fresh clone of commit 13773fc.
- **Model:** the real-number model with every parameter taken at that corner from the extracted core's transistor decks, by the model bench in the same CI run. With the schematic's parameters instead (the model bench of the schematic view), its end-of-hold error at 2 MS/s is 0.0004 / 0.0025 / 0.0170 mV, its agreement at most 0.039, and its agreement at half a hold 0.62 to 0.69.

Each cell gives min / typ / max.

| figure | unit | limit | schematic | extracted core | model |
|---|---|---|---|---|---|
| Largest held-sample residual at 2 MS/s | LSB | at most 1 | 0.004 / 0.004 / 0.077 | 0.004 / 0.004 / 0.095 |  |
| End-of-hold error after a full-scale step, 200 kS/s | mV | at most 0.5 | 0.0009 / 0.0009 / 0.0249 ¹ | 0.0004 / 0.0004 / 0.0221 |  |
| End-of-hold error after a full-scale step, 1 MS/s | mV | at most 0.5 | 0.0002 / 0.0007 / 0.0046 | 0.0011 / 0.0013 / 0.0074 |  |
| End-of-hold error after a full-scale step, 2 MS/s | mV | at most 0.5 | 0.0016 / 0.0039 / 0.0286 | 0.0023 / 0.0070 / 0.0447 |  |
| Hold network, end-of-hold error of a 0.4 V step at 2 MS/s | mV | at most 0.5 (model) | 0.0005 / 0.0031 / 0.0209 | 0.0010 / 0.0056 / 0.0335 | 0.0007 / 0.0046 / 0.0278 |
| Hold network, error of the same step at half a hold | mV | 1 to 10 (transistors) | 1.58 / 2.97 / 6.18 | 2.31 / 4.23 / 8.15 | 1.78 / 3.47 / 6.73 |
| Model agreement at the end of hold |  | at most 1 |  |  | 0.003 / 0.010 / 0.057 |
| Model agreement at half a hold |  | at most 1 |  |  | 0.58 / 0.60 / 0.77 |
| OTA DC gain in hold, 200 kS/s bias | dB | at least 55 | 58.5 / 70.6 / 75.4 | 58.5 / 70.6 / 75.3 |  |
| OTA DC gain in hold, 2 MS/s bias | dB | at least 55 | 63.8 / 69.5 / 69.5 | 63.8 / 69.5 / 69.5 |  |
| Loop crossover, 200 kS/s bias | MHz |  | 1.00 / 1.23 / 1.60 | 0.88 / 1.14 / 1.50 |  |
| Loop crossover, 2 MS/s bias | MHz |  | 7.21 / 8.61 / 10.28 | 6.77 / 8.04 / 9.76 | |
| Loop phase margin, 200 kS/s bias | ° | at least 60 | 86.4 / 88.4 / 89.0 | 83.0 / 86.5 / 87.7 |  |
| Loop phase margin, 2 MS/s bias | ° | at least 60 | 88.1 / 88.4 / 88.7 | 86.1 / 86.8 / 87.2 |  |
| CMFB phase margin, 200 kS/s bias | ° | at least 45 | 84.3 / 87.4 / 87.4 | 83.9 / 86.6 / 86.6 |  |
| CMFB phase margin, 2 MS/s bias | ° | at least 45 | 84.7 / 87.7 / 87.7 | 86.1 / 87.5 / 87.6 |  |
| Input-referred hold noise at 85 °C, an estimate ² | µV rms | at most 200 | 172 / 179 / 190 | 170 / 176 / 186 | 135 / 159 / 181 |
| Supply power at 1 MS/s | µW | at most 70 at tt (stretch 40) | 24.7 / 25.5 / 26.3 | 24.8 / 25.6 / 26.4 |  |
| OTA supply current, 200 kS/s | µA |  | 3.34 / 3.71 / 4.05 ¹ | 3.33 / 3.71 / 4.07 |  |
| OTA supply current, 2 MS/s | µA |  | 33.0 / 36.7 / 39.8 ¹ | 33.0 / 36.7 / 40.1 |  |
| OTA supply current, 2 MS/s over 200 kS/s |  | 9 to 11 | 9.83 / 9.90 / 9.90 ¹ | 9.83 / 9.90 / 9.90 |  |
| Bias error 50 periods after enable, 200 kS/s | % | at most 5 | 0.003 / 0.003 / 0.025 ¹ | 0.001 / 0.003 / 0.025 |  |
| Bias error 50 periods after enable, 2 MS/s | % | at most 5 | 0.021 / 0.021 / 0.179 ¹ | 0.021 / 0.021 / 0.175 |  |
| Bias overshoot after enable, 200 kS/s | % | at most 10 | 0.13 / 1.05 / 8.40 ¹ | 0.14 / 1.04 / 8.38 |  |
| Bias overshoot after enable, 2 MS/s | % | at most 10 | 0.02 / 0.62 / 3.67 ¹ | 0.02 / 0.66 / 3.67 |  |
| SNDR at 2 MS/s, 0.9995 MHz full scale, 0.5 ps rms jitter | dB | at least 60 (stretch) |  |  | 63.8 / 64.9 / 66.3 |

¹ Over tt, ss_hot and ff_hot only, see below.

² The schematic and extracted columns are the specification's estimate from .noise on the transistors. The model column is the model's own expression, 2kT[1/Cs + (1 + gm2/gm1 + gm3/gm1)·γ/(β·CL,eff)], with its parameters at each corner's own temperature.

Two schematic runs stopped at ss_cold with "timestep too small" on vref: the bias bench 31 µs into its 200 kS/s run, and settle_200k at 141 µs. Those cells are empty. The same benches run to the end on the extracted core, which is the signed-off view. The noise row runs at 85 °C at every corner, so ss_cold and ss_hot give the same figure there.

## Mismatch

Five fixed-seed mismatch samples run at tt on the extracted core in every CI run. The figures below are those of the CI run of 13773fc. Offset is not bound and is printed for information.

| figure | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|
| end-of-hold error at 2 MS/s (settle_2m) | 0.0032 mV | 0.0106 mV | 0.0056 mV | 0.0076 mV | 0.0050 mV |
| output offset at 2 MS/s (settle_2m) | 2.66 mV | 1.48 mV | 3.90 mV | 3.21 mV | −1.07 mV |
| OTA supply current at 2 MS/s (bias) | 36.5 µA | 36.1 µA | 37.2 µA | 36.2 µA | 37.0 µA |
| ratio of the 2 MS/s and 200 kS/s currents | 9.89 | 10.12 | 9.82 | 10.00 | 9.95 |
| bias overshoot after enable, 200 kS/s / 2 MS/s | 4.2% / 2.3% | 0.04% / 0.01% | 0.35% / 0.29% | 5.7% / 3.2% | 0.00% / 0.02% |
| bias error 50 periods after enable, 2 MS/s | 0.054% | 0.068% | 0.053% | 0.12% | 0.13% |
| overshoot after a 5% vref step, 200 kS/s / 2 MS/s, share of the step | 0.21% / 0.74% | 0.17% / 0.72% | 0.80% / 1.3% | 0.29% / 0.77% | 0.58% / 1.1% |
| in-period ripple, 200 kS/s / 2 MS/s | 0.14% / 0.049% | 0.13% / 0.051% | 0.11% / 0.038% | 0.14% / 0.050% | 0.10% / 0.086% |
| bias over periods 30 to 40 against final, 2 MS/s | +0.31% | −0.39% | −0.23% | +0.63% | −0.61% |

Every locked mismatch row is met in every sample. The project's own row on periods 30 to 40 at 2 MS/s is missed in samples 4 and 5, and stands on signoff/pending.

## Plots

The plots are drawn by `make plots` (scripts/datasheet_plots.tcl with gnuplot) from the run folder of a `signoff run` and from two loop runs at tt. Each names its run in its title. They come from the CI run of 13773fc on the extracted core, except the loop plot, which comes from two signoff sim runs of the loop benches at tt on the extracted core of the same commit. The figures quoted below each plot come from the same runs.

![End-of-hold error against clock rate](plot_settling.png)

The end-of-hold error after a full-scale step stays at least ten times under the 0.5 mV limit at every rate and corner. At 2 MS/s, where the hold is shortest, ss_hot is the slowest corner with 0.045 mV. At 200 kS/s ff_hot reads the most, 0.022 mV.

![Supply current against clock rate](plot_current.png)

The OTA current follows the clock rate, which is the point of the scaled bias. The whole circuit's current includes the clock generator, the switches and the common-mode ladder, whose share is largest at 200 kS/s.

![Loop gain at both biases](plot_loop.png)

The hold loop's gain and phase at tt, with the hold-phase load, at the 200 kS/s and 2 MS/s biases. The crossover moves with the bias while the phase margin stays near 87°.

![Bias start-up from a dead start](plot_startup.png)

The OTA current from a dead start at tt, averaged over each clock period. The start-up hands over to the main reference loop near period 22, and the current is within 1% of its final value by period 30.

![Offset over the mismatch samples](plot_offset.png)

The held output offset of the tt run and of each mismatch sample at 2 MS/s.

![Model spectrum at 2 MS/s](plot_spectrum.png)

The model's output spectrum at 2 MS/s for a full-scale input at 0.9995 MHz, with 0.5 ps rms sampling jitter and the sampled noise of the expression below, over 4,096 coherent samples at tt. Its SNDR is 64.9 dB, and 63.8 to 66.3 dB over the corners.

![Layout of sh_core](sh_core_layout.png)

The drawn core, 44,494 µm² by signoff's figure in the CI run of 13773fc. The picture comes from `make picture`.

## The model

model/sh_model.sv is a real-number SystemVerilog model of the whole sample-and-hold for records too long for ngspice, such as full linearity runs and long spectra. It runs in Verilator and in Icarus Verilog and gives the same numbers in both.

| port | direction | type | function |
|---|---|---|---|
| tick | input | logic | update clock, period TICK |
| clock | input | logic | sample clock, high samples and low holds |
| input_volts | input | real | differential input, V |
| input_slope | input | real | its time derivative, V/s, used for the jitter error |
| output_volts | output | real | differential output, V, zero while the clock is high |

On each tick the model registers the clock. When it sees the clock fall it takes the sample, vs = vin + δ·dvin/dt + n, where δ is a normal sampling-time error of σt = JITTER and n a normal noise of variance 2kT[1/Cs + (1 + gm2/gm1 + gm3/gm1)·γ/(β·CL,eff)], both from its own seeded generator. HOLD_DELAY later the hold starts at the charge-sharing value of the flip, vs·(1 − β)·Cs/CL,eff. The output slews toward vs at SR until the remaining step falls to Vlin/β, and then follows the open loop a0/((1 + s/ω1)(1 + s/ω2)) closed with feedback β, starting from rest as in the piecewise model of "Modeling and nonlinear analysis of 14 bit 100MS/s pipelined ADC", section 1.1. The linear loop is discretised exactly from the 2 by 2 matrix exponential, so the tick adds no error of its own. The value on the last tick before the clock rises is the held sample.

| parameter | meaning | tt value on the extracted core, CI run of 13773fc |
|---|---|---|
| SLEW_RATE | SR, differential output | 4.86 V/µs |
| LINEAR_RANGE | Vlin, differential input that steers the full tail current | 91.1 mV |
| DC_GAIN | a0, the OTA's DC gain with the hold-phase load | 2,804 (69.0 dB) |
| POLE1, POLE2 | ω1 and ω2 | 2π·3.08 kHz, 2π·144.8 MHz |
| FEEDBACK | β = Cs/(Cs + Cin) | 0.933 |
| LOAD | CL,eff, the whole hold-phase load of one side | 2.54 pF |
| SAMPLE_CAP | Cs | 1.003 pF |
| GM1, GM2, GM3 | input device, PMOS source, folding sinks | 138.6, 116.4, 295.0 µS |
| GAMMA | γ, channel noise factor of the input device | 1.22 |
| TEMPERATURE | the corner's temperature | 300.15 K |
| JITTER | σt, rms sampling-time error | 0.5 ps in the bench's sine |
| HOLD_DELAY | clk fall to the start of hold | 3.57 ns |
| TICK | update period | 0.25 ns |
| SEED, NOISE | generator seed, and 1 to add the sampled noise | 1, and 1 in the bench's sine |

The model bench (`tclsh scripts/model_bench.tcl`, run by signoff at each corner) takes these parameters from three short transistor decks at that corner:

| parameter | how it is taken | deck |
|---|---|---|
| HOLD_DELAY, the hold time | phi2's rise after clk falls, and the time from there to clk's rise, at 2 MS/s | benches/model_clock.sp |
| LINEAR_RANGE | the full tail current over gm, from a DC sweep of the core's differential input with its outputs held at vocm | benches/model_ota.sp |
| FEEDBACK, LOAD | Cs/(Cs + Cin) and Cload + Cout + Cs·Cin/(Cs + Cin), from the core's input and output capacitance and a sampling capacitor at 10 MHz | benches/model_ota.sp |
| SAMPLE_CAP | a 1 pF MIM unit at 10 MHz | benches/model_ota.sp |
| GM1, GM2, GM3 | the input device, the PMOS source and the folding sinks of a schematic copy of the core at the same operating point | benches/model_ota.sp |
| GAMMA | the drain noise of one input device alone at the copy's bias, over 4kT·gm, at 100 MHz | benches/model_ota.sp |
| DC_GAIN, POLE1, POLE2 | a two-pole fit to the hold loop's gain (voltage and current injection) over β, at its flat top and at its crossover | benches/model_network.sp |
| SLEW_RATE | the mean rate of a 0.8 V step of the hold network from 10% of the step to where Vlin/β of it is left | benches/model_network.sp |

The transistor decks bias the core from the real reference with its clocks held and its Cref represented by the resistor 1/(f·Cref), as the loop and noise benches do, so that a step needs no start-up. The bench then runs a 0.4 V step of the same hold network on the transistors, the same step on the model in Verilator and in Icarus Verilog, and a 4,096-sample sine on the model in Verilator. It prints the end-of-hold error of both, their agreement |e_model − e_transistor| / max(0.1 mV, 0.3·|e_transistor|), the same at a stressed point where the hold is cut to half its length, and the model's SNDR. It exits non-zero when any simulation fails or the two simulators differ by more than 1 nV.

To run the model yourself, include model/sh_model.sv, set its parameters from a model bench's model_parameters.svh (in its run folder), drive tick at TICK and clock at your sample rate, and give it your input and its slope. model/sh_model_run.sv is a complete example, and model/sh_model_tb.sv checks the model's slewing, its linear settling against a closed form, its noise variance and its jitter term (`make model`).

## Limits of these figures

- The noise row is an estimate from .noise, combined as the specification's expression, because ngspice has no periodic noise analysis and its devices are silent in transient.
- The model's agreement is held to the transistors on the hold network's step, which biases the core with its Cref represented by a resistor. The whole-circuit settling rows run the real switched reference.
- Periods 30 to 40 at 2 MS/s sit up to 0.60% above the final bias current at ff_hot, against the project's own goal of 0.5%, and the start-up overshoot at 200 kS/s and ff_hot sits 0.60 tt-sample sigmas inside its 10% limit against a goal of three. Both stand on signoff/pending.
- The bootstrapped switch's gate oxide sees up to 105% of vdd for about 0.2 ns at its on edge (signoff/pending).
