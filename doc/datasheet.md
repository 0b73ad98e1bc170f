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
| en | input | logic level | high runs the block; low stops every static current. Raise en only once vdd is within 1.08 to 1.32 V, because with en already high while vdd ramps the reference fails to start at the slow corners |
| clk | input | 200 kHz to 2 MHz, 50% duty | high samples, low holds. The bias follows a fall in clock rate within a few periods but a rise only slowly, so samples taken soon after the rate rises are held with too little bias to settle |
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

- **Schematic:** every block from its schematic, sh_core without wire loads and the other blocks with estimated wire loads. Each bench ran once at each corner with `signoff sim --schematic`, as `make views` runs them. The transistor benches ran at commit 7d6eba8, and the model bench at 9281973 and, at tt, at 8eb9f3d, where its network deck needed its second attempt. The circuits of the three commits are the same. With the schematic's parameters the model's end-of-hold error at 2 MS/s is 0.0004 / 0.0024 / 0.0159 mV, its agreement at most 0.035, and its agreement at half a hold 0.61 to 0.66.
- **Extracted core:** sh_core from its extracted layout, Magic's extraction with parallel fingers merged, and the other blocks from their schematics. These are the figures of the `signoff run` that `.ci/run` made on a fresh clone of commit 9281973.
- **Model:** the real-number model with every parameter taken at that corner from the extracted core's transistor decks, by the model bench in the same CI run.

Each cell gives min / typ / max.

| figure | unit | limit | schematic | extracted core | model |
|---|---|---|---|---|---|
| Largest held-sample residual at 2 MS/s | LSB | at most 1 | 0.003 / 0.003 / 0.060 | 0.005 / 0.005 / 0.091 |  |
| End-of-hold error after a full-scale step, 200 kS/s | mV | at most 0.5 | 0.0000 / 0.0000 / 0.0021 ¹ | 0.0001 / 0.0001 / 0.0009 |  |
| End-of-hold error after a full-scale step, 1 MS/s | mV | at most 0.5 | 0.0008 / 0.0008 / 0.0038 | 0.0009 / 0.0010 / 0.0059 |  |
| End-of-hold error after a full-scale step, 2 MS/s | mV | at most 0.5 | 0.0015 / 0.0035 / 0.0244 | 0.0020 / 0.0058 / 0.0373 |  |
| Hold network, end-of-hold error of a 0.4 V step at 2 MS/s | mV | at most 0.5 (model) | 0.0003 / 0.0029 / 0.0194 | 0.0007 / 0.0050 / 0.0301 | 0.0006 / 0.0042 / 0.0252 |
| Hold network, error of the same step at half a hold | mV | 1 to 10 (transistors) | 1.45 / 2.75 / 5.73 | 2.06 / 3.81 / 7.42 | 1.61 / 3.12 / 6.12 |
| Model agreement at the end of hold |  | at most 1 |  |  | 0.001 / 0.007 / 0.049 |
| Model agreement at half a hold |  | at most 1 |  |  | 0.58 / 0.60 / 0.73 |
| OTA DC gain in hold, 200 kS/s bias | dB | at least 55 | 68.3 / 72.6 / 76.0 | 68.3 / 72.5 / 75.9 |  |
| OTA DC gain in hold, 2 MS/s bias | dB | at least 55 | 64.2 / 68.6 / 68.6 | 64.2 / 68.6 / 68.6 |  |
| Loop crossover, 200 kS/s bias | MHz |  | 1.05 / 1.26 / 1.63 | 0.97 / 1.18 / 1.54 |  |
| Loop crossover, 2 MS/s bias | MHz |  | 7.20 / 8.57 / 10.18 | 6.78 / 8.03 / 9.69 | |
| Loop phase margin, 200 kS/s bias | ° | at least 60 | 88.6 / 88.9 / 89.2 | 86.7 / 87.4 / 88.1 |  |
| Loop phase margin, 2 MS/s bias | ° | at least 60 | 88.2 / 88.4 / 88.7 | 86.4 / 86.9 / 87.3 |  |
| CMFB phase margin, 200 kS/s bias | ° | at least 45 | 86.9 / 88.7 / 88.7 | 85.9 / 89.1 / 89.1 |  |
| CMFB phase margin, 2 MS/s bias | ° | at least 45 | 85.0 / 88.1 / 88.4 | 88.0 / 89.6 / 90.1 |  |
| Input-referred hold noise at 85 °C, 2 MS/s bias, an estimate ² | µV rms | at most 200 | 172 / 176 / 186 | 168 / 173 / 181 | 125 / 148 / 169 |
| Input-referred hold noise at 85 °C, 200 kS/s bias, an estimate ² | µV rms | at most 200 | 163 / 169 / 180 | 160 / 167 / 176 |  |
| Supply power at 1 MS/s | µW | at most 70 at tt (stretch 40) | 31.2 / 32.1 / 32.9 | 31.3 / 32.2 / 33.1 |  |
| OTA supply current, 200 kS/s | µA |  | 4.34 / 4.82 / 5.30 ³ | 4.33 / 4.82 / 5.30 |  |
| OTA supply current, 2 MS/s | µA |  | 42.9 / 47.7 / 52.1 ³ | 42.9 / 47.7 / 52.1 |  |
| OTA supply current, 2 MS/s over 200 kS/s |  | 9 to 11 | 9.84 / 9.90 / 9.90 ³ | 9.83 / 9.90 / 9.91 |  |
| Bias error 50 periods after enable, 200 kS/s | % | at most 5 | 0.003 / 0.003 / 0.039 ³ | 0.001 / 0.003 / 0.026 |  |
| Bias error 50 periods after enable, 2 MS/s | % | at most 5 | 0.021 / 0.021 / 0.178 ³ | 0.020 / 0.020 / 0.178 |  |
| Bias overshoot after enable, 200 kS/s | % | at most 10 | 1.06 / 1.06 / 8.41 ³ | 0.14 / 1.04 / 8.41 |  |
| Bias overshoot after enable, 2 MS/s | % | at most 10 | 0.54 / 0.65 / 3.69 ³ | 0.02 / 0.69 / 3.72 |  |
| SNDR at 2 MS/s, 0.9995 MHz full scale, 0.5 ps rms jitter | dB | at least 60 (stretch) |  |  | 64.4 / 65.5 / 67.0 |

¹ Over tt and ff_hot only, see below.

² The schematic and extracted columns are the specification's estimate from .noise on the transistors, with the hold network loaded as sh_top loads it: the sampler's bootstrapped flip switches and the next stage's sampling network on each output. The model column is the model's own expression, 2kT[1/Cs + (1 + gm2/gm1 + gm3/gm1)·γ/(β·CL,eff)], with its parameters at each corner's own temperature and the 2 MS/s bias.

³ Over tt, ss_cold and ff_hot only, see below.

Three schematic runs stopped with "timestep too small" on vref: settle_200k at ss_cold and ss_hot, 31 µs and 20 µs into their runs, and the bias bench at ss_hot 20 µs into its 200 kS/s run. Those cells are empty. The same benches run to the end on the extracted core, which is the signed-off view. The noise rows run at 85 °C at every corner, so ss_cold and ss_hot give the same figure there.

## Mismatch

Five fixed-seed mismatch samples run at tt on the extracted core in every CI run. The figures below are those of the CI run of 9281973. Offset is not bound and is printed for information.

| figure | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|
| end-of-hold error at 2 MS/s (settle_2m) | 0.0088 mV | 0.0065 mV | 0.0077 mV | 0.0085 mV | 0.0114 mV |
| output offset at 2 MS/s (settle_2m) | −1.81 mV | 2.90 mV | −6.64 mV | 0.42 mV | 1.73 mV |
| OTA supply current at 2 MS/s (bias) | 49.3 µA | 48.2 µA | 47.2 µA | 46.9 µA | 46.4 µA |
| ratio of the 2 MS/s and 200 kS/s currents | 9.84 | 9.85 | 9.94 | 9.91 | 10.12 |
| bias overshoot after enable, 200 kS/s / 2 MS/s | 4.2% / 2.4% | 0.03% / 0.01% | 0.34% / 0.32% | 5.7% / 3.3% | 0.00% / 0.02% |
| bias error 50 periods after enable, 2 MS/s | 0.055% | 0.068% | 0.054% | 0.12% | 0.13% |
| overshoot after a 5% vref step, 200 kS/s / 2 MS/s, share of the step | 0.21% / 0.73% | 0.17% / 0.72% | 0.80% / 1.3% | 0.29% / 0.78% | 0.58% / 1.1% |
| in-period ripple, 200 kS/s / 2 MS/s | 0.14% / 0.054% | 0.14% / 0.060% | 0.12% / 0.051% | 0.14% / 0.058% | 0.14% / 0.077% |
| bias over periods 30 to 40 against final, 2 MS/s | +0.31% | −0.39% | −0.24% | +0.63% | −0.62% |

Every locked mismatch row is met in every sample. The project's own row on periods 30 to 40 at 2 MS/s is missed in samples 4 and 5, and stands on signoff/pending.

## Plots

The plots are drawn by `make plots` (scripts/datasheet_plots.tcl with gnuplot) from the run folder of a `signoff run` and from two loop runs at tt. Each names its run in its title. They come from the CI run of 9281973 on the extracted core, except the loop plot, which comes from two signoff sim runs of the loop benches at tt on the extracted core of the same commit. The figures quoted below each plot come from the same runs.

![End-of-hold error against clock rate](plot_settling.png)

The end-of-hold error after a full-scale step stays at least ten times under the 0.5 mV limit at every rate and corner. At 2 MS/s, where the hold is shortest, ss_hot is the slowest corner with 0.037 mV. At 200 kS/s ss_cold reads the most, 0.0009 mV.

![Supply current against clock rate](plot_current.png)

The OTA current follows the clock rate, which is the point of the scaled bias. The whole circuit's current includes the clock generator, the switches and the common-mode ladder, whose share is largest at 200 kS/s.

![Loop gain at both biases](plot_loop.png)

The hold loop's gain and phase at tt, with the hold-phase load, at the 200 kS/s and 2 MS/s biases. The crossover moves with the bias while the phase margin stays near 87°.

![Bias start-up from a dead start](plot_startup.png)

The OTA current from a dead start at tt, averaged over each clock period. The start-up hands over to the main reference loop near period 22, and the current is within 1% of its final value by period 30.

![Offset over the mismatch samples](plot_offset.png)

The held output offset of the tt run and of each mismatch sample at 2 MS/s.

![Model spectrum at 2 MS/s](plot_spectrum.png)

The model's output spectrum at 2 MS/s for a full-scale input at 0.9995 MHz, with 0.5 ps rms sampling jitter and the sampled noise of the expression below, over 4,096 coherent samples at tt. Its SNDR is 65.5 dB, and 64.4 to 67.0 dB over the corners.

![Layout of sh_core](sh_core_layout.png)

The drawn core, 60,769 µm² by signoff's figure in the CI run of 9281973. The picture comes from `make picture`.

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

| parameter | meaning | tt value on the extracted core, CI run of 9281973 |
|---|---|---|
| SLEW_RATE | SR, differential output | 5.06 V/µs |
| LINEAR_RANGE | Vlin, differential input that steers the full tail current | 93.4 mV |
| DC_GAIN | a0, the OTA's DC gain with the hold-phase load | 2,541 (68.1 dB) |
| POLE1, POLE2 | ω1 and ω2 | 2π·3.42 kHz, 2π·148.4 MHz |
| FEEDBACK | β = Cs/(Cs + Cin) | 0.924 |
| LOAD | CL,eff, the whole hold-phase load of one side | 3.27 pF |
| SAMPLE_CAP | Cs | 1.003 pF |
| GM1, GM2, GM3 | input device, PMOS source, folding sinks | 180.0, 155.2, 383.5 µS |
| GAMMA | γ, channel noise factor of the input device | 1.23 |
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

The transistor decks bias the core from the real reference with its clocks held and its Cref represented by the resistor 1/(f·Cref), as the loop and noise benches do, so that a step needs no start-up. The bench then runs a 0.4 V step of the same hold network on the transistors, the same step on the model in Verilator and in Icarus Verilog, and a 4,096-sample sine on the model in Verilator. It prints the end-of-hold error of both, their agreement |e_model − e_transistor| / max(0.1 mV, 0.3·|e_transistor|), the same at a stressed point where the hold is cut to half its length, and the model's SNDR. It exits non-zero when any simulation fails or the two simulators differ by more than 1 nV. The network deck's transients stop at their first timepoint in about 1 of 50 runs, so when that deck stops with timestep too small the bench runs it once more with other values of its DC-path inductors, keeps the first attempt's deck and log, and says so in its log.

To run the model yourself, include model/sh_model.sv, set its parameters from a model bench's model_parameters.svh (in its run folder), drive tick at TICK and clock at your sample rate, and give it your input and its slope. model/sh_model_run.sv is a complete example, and model/sh_model_tb.sv checks the model's slewing, its linear settling against a closed form, its noise variance and its jitter term (`make model`).

## Limits of these figures

- The noise rows are estimates from .noise, combined as the specification's expression, because ngspice has no periodic noise analysis and its devices are silent in transient.
- The model's agreement is held to the transistors on the hold network's step, which biases the core with its Cref represented by a resistor. The whole-circuit settling rows run the real switched reference.
- Periods 30 to 40 at 2 MS/s sit up to 0.61% above the final bias current at ff_hot, against the project's own goal of 0.5%, and the start-up overshoot at 200 kS/s and ff_hot sits 0.59 tt-sample sigmas inside its 10% limit against a goal of three. Both stand on signoff/pending.
- The bootstrapped switch's gate oxide sees up to 105% of vdd for about 0.2 ns at its on edge (signoff/pending).
