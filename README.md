# tenbit-scaled-sample-hold

tenbit-scaled-sample-hold is a fully differential flip-around sample-and-hold for the multiplexed telemetry ADC of a power-management chip. It samples 0.8 Vpp differential at up to 2 MS/s onto 1 pF per side and drives the next stage's 1 pF per side to 10-bit accuracy. It is built on IHP SG13G2 with sg13_lv devices only, for 1.08 to 1.32 V and -40 to 85 °C.

The OTA is biased from a switched-capacitor reference, Iref = f·Cref·Vref, whose Cref is two units of the same MIM capacitor as the sampling capacitors. Every OTA current is mirrored from Iref, so the slew rate and bandwidth follow the clock rate and the capacitor spread, and the supply current falls with the rate. Nothing is trimmed.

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

| block | function |
|---|---|
| sh_scref | switched-capacitor reference, NMOS-input OTA loop, charge-per-period start-up |
| sh_bias | wide-swing cascode bias, self-cascode mirrors from iref, a self-cascode sink replica whose middle node is the folding-node reference |
| sh_boost | PMOS-input gain-boost amplifier for one NMOS cascode |
| sh_ota | fully differential folded cascode with boosted NMOS cascodes and a 0.94 pF output MIM |
| sh_cmfb | switched-capacitor common-mode feedback on half of the folding sinks |
| sh_core | sh_bias, sh_ota and sh_cmfb, the drawn block, with its common-mode loop brought out at two ports: 76 transistors in 385 fingers, where only the unit fingers that set a ratio are narrow |
| sh_bootsw | constant-Vgs bootstrapped NMOS switch |
| sh_sampler | bottom-plate sampling network and flip switches |
| sh_clkgen | two-phase non-overlap clock generator with an early phi1e |
| sh_cmgen | rhigh ladder for vocm and vcmi |
| sh_top | the whole sample-and-hold |

Each block is one hand-written SPICE subcircuit under spice/, with the reason for each device size beside it.

## Ports of sh_top

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | high runs; low stops every static current. Raise en only once vdd is within 1.08 to 1.32 V, because with en already high while vdd ramps the reference fails to start at the slow corners |
| clk | input | 200 kHz to 2 MHz, 50% duty; high samples, low holds |
| vref | input | 0.40 V reference for the current reference |
| vinp, vinn | input | 0.8 Vpp differential, common mode 0.50 to 0.70 V |
| voutp, voutn | output | held output, common mode vdd/2, into 1 pF per side |

## Ports of sh_core

sh_core is drawn and signed off from its extracted netlist. It brings its common-mode loop out at two ports, vcmfb and vcmgate, so that the loop benches can cut that loop on the core itself. sh_top joins the two ports in one net, and so must every other circuit that uses the core.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | high runs; low takes every bias to its off rail |
| iref | input | bias current from sh_scref |
| inp, inn | input | OTA inputs, the top plates of the sampling capacitors |
| outp, outn | output | OTA outputs, common mode vocm |
| vocm | input | output common-mode target, vdd/2 |
| phi1, phi1b, phi2, phi2b | input | CMFB refresh clocks and their complements |
| vcmfb | output | CMFB output, the common node of the sense capacitors |
| vcmgate | input | gates of the CMFB-controlled folding sinks, joined to vcmfb |

The loop and noise benches read the bias net vbn inside the core by its name, so the drawn core labels vbn in its top cell. No bench reads a device inside the core. The noise bench takes its gm figures from a schematic copy of the core that it builds from the block files.

## Layout of sh_core

![Layout of sh_core](doc/sh_core_layout.png)

layout/sh_core.tcl draws the core with the kit's Magic device generators, and `make layout` writes build/layout/sh_core.gds, which is not committed. The picture comes from `make picture`, which draws that GDS with KLayout's Python module. The core is 60,769 µm² by signoff's figure in the CI run of 9281973, most of it wiring.

The devices stand in eight rows of units, NMOS below and PMOS above, with the capacitors in a band at the top. Each row has a tap strip below it, and each PMOS row lies in one n-well. Source, drain and gate columns rise on Metal2 to one Metal3 track per net in the channel above the row, and Metal4 spines at both sides join a net's tracks across channels. Everything is placed about one vertical axis: the p-side branch and its booster on the left, the n-side on the right, each unit on the right mirrored.

| part | how it is drawn |
|---|---|
| input pair | four units of two fingers in the order A B B A, with a dummy at each end |
| ratioed mirrors | each row of one gate net interleaves its devices' two-finger units evenly over both halves, with a dummy at each end |
| reference mirrors | the 16 um lower devices, with the sink replica's long diode, and their upper devices in two rows of their own, interleaved the same way |
| sink replica | its four unit fingers and its own sink unit in the row of the folding sinks, at the axis, and its wide upper device in a row of its own |
| output branches and boosters | wholly on their own side, mirrored unit for unit about the axis |
| CMFB capacitors | the sense and refresh pairs are equal units placed symmetrically about the 0.94 pF output capacitor |
| channels | the common-mode nets first, then vss, the bias nets, vdd, the enable nets, the branch signals in p and n pairs, and the clocks, so that the supplies shield the bias and both branches see the same wiring |
| ports | labelled on their Metal3 tracks in the top cell; vbn is labelled too, since the hold network reads it |

`make extraction` runs `signoff extract` on layout/extraction.toml, which writes Magic's flat netlist with each finger as a device, and then scripts/merge_fingers.tcl, which merges each device's parallel fingers into one. Both configurations sign off on the merged netlist, which keeps all of Magic's wiring capacitance. signoff/core.toml holds the core's DRC, LVS and extraction and its one row, the hold-loop phase margin at the 2 MS/s bias on the extracted core. Its planted fault, tests/faults/core_cascode_gate_wrong_net.patch, straps the n-side cascode's gate to the p-side booster in the layout script, and LVS catches it.

## Datasheet

[doc/datasheet.md](doc/datasheet.md) is what you read before using the block. It gives the pins, the default conditions, one table of minimum, typical and maximum over the four corners for the schematic, the extracted core and the model, the mismatch samples, the main curves as plots, and the model's ports and parameters.

## Results over the corners

The figures below come from the `signoff run signoff/sample_hold.toml` that `.ci/run` made on a fresh clone of commit 9281973. sh_core is simulated from its extracted layout, and the reference, sampler, clock generator and common-mode generator from their schematics with estimated wire loads, which is why signoff prints "met on the schematic" for each row. The noise figures are the specification's estimate from .noise, with the hold network loaded as sh_top loads it. signoff/pending lists every row that is not met yet.

| figure | tt | worst of the four corners | limit |
|---|---|---|---|
| largest held-sample residual at 2 MS/s | 0.0049 LSB | 0.091 LSB at ss_cold | at most 1 LSB |
| end-of-hold error after a full-scale step, 2 MS/s | 0.0058 mV | 0.037 mV at ss_hot | at most 0.5 mV |
| OTA DC gain in hold, 200 kS/s and 2 MS/s bias | 72.5 and 68.6 dB | 68.3 and 64.2 dB at ss_hot | at least 55 dB |
| loop phase margin in hold, 200 kS/s and 2 MS/s bias | 87.4° and 86.9° | 86.7° and 86.4° at ff_hot | at least 60° |
| input-referred hold noise at 85 °C, 2 MS/s bias, an estimate | 173 µV rms | 181 µV rms at ff_hot | at most 200 µV rms |
| input-referred hold noise at 85 °C, 200 kS/s bias, an estimate | 167 µV rms | 176 µV rms at ff_hot | at most 200 µV rms |
| supply power at 1 MS/s | 32.2 µW | bound at tt only | at most 70 µW (stretch 40 µW) |
| OTA supply current, 2 MS/s over 200 kS/s | 9.90 | 9.83 at ss_hot | 9 to 11 |
| bias overshoot after enable, 200 kS/s and 2 MS/s | 1.0% and 0.69% | 8.4% and 3.7% at ff_hot | at most 10% |
| model against transistors, end-of-hold error at 2 MS/s | 0.007 | 0.049 at ss_hot | at most 1 |
| model SNDR at 2 MS/s with 0.5 ps rms jitter | 65.5 dB | 64.4 dB at ff_hot | at least 60 dB (stretch) |

signoff/core.toml signs the drawn core off on its own: DRC and LVS are clean, the extraction holds 2,281 fF of wiring capacitance, and the hold-loop phase margin at the 2 MS/s bias is 86.4° at its worst corner, ff_hot. Its planted layout fault fails LVS. The sample-and-hold's three planted faults are caught: phi2 stuck low and an input switch without its bootstrap fail function_tt, and a reference output copy of half its width fails the model's own end-of-hold error row at every corner, with 0.62 to 3.5 mV against 0.5 mV.

### Margin at the worst corners

A binding row should sit at its worst corner at least three standard deviations of the five tt mismatch samples inside its limit, because the worst corners are also run under mismatch at review. The figures and sigmas come from the CI run of 9281973.

| row | limit | worst corner | figure there | sigma of the tt samples | margin |
|---|---|---|---|---|---|
| ota_current_ratio | at least 9 | ss_hot | 9.83 | 0.11 | 7.5 sigma |
| startup_200k | at most 5% | ff_hot | 0.026% | 0.0050% | over 1,000 sigma |
| startup_2m | at most 5% | ff_hot | 0.18% | 0.037% | 130 sigma |
| ref_loop_200k | at most 10% | ff_hot | 8.4% | 2.69% | 0.59 sigma, short |
| ref_loop_2m | at most 10% | ff_hot | 3.7% | 1.52% | 4.1 sigma |
| ref_step_200k | at most 10% of the step | ss_cold | 5.3% | 0.27% | 17 sigma |
| ref_step_2m | at most 10% of the step | ff_hot | 2.9% | 0.25% | 28 sigma |
| bias_ripple_200k | at most 1% | ss_cold | 0.34% | 0.0089% | 74 sigma |
| bias_ripple_2m | at most 1% | ss_cold | 0.19% | 0.010% | 80 sigma |
| bias_early_2m (the project's own goal) | within 0.5% | ff_hot | +0.61% | 0.52% | outside, short |
| settle_2m | at most 0.5 mV | ss_hot | 0.037 mV | 0.0018 mV | about 250 sigma |

The rows without mismatch samples (function, settle_200k, settle_1m, the loop rows, both noise rows and the model rows) have no tt-sample sigma in this run, so their margin in sigmas is not known. The closest of them to its limit is the noise estimate at the 2 MS/s bias, 181 of 200 µV at ff_hot, and 186 µV on the schematic. The model's stressed agreement is next, at 0.73 of its limit of 1 at ss_cold, and its stressed point reads 7.4 mV at ss_hot against the project's bound of 10 mV.

The start-up overshoot at ff_hot and 200 kS/s comes from the start-up itself, near period 7, before the hand-over, and its target lies about 3% above the final current there. Over the tt samples the overshoot at 200 kS/s spreads from 0% to 5.7%, because mismatch moves the final current while the start-up's target stays. The same spread moves periods 30 to 40 at 2 MS/s by +0.63% and −0.62%, against a main loop that closes with a time constant of about ten periods at 2 MS/s. Both stand on the pending list, and doc/failures.rst gives the attempts.

### Over mismatch

The datasheet gives the five tt mismatch samples of the same run. Every locked mismatch row is met in every sample, and the project's own row on periods 30 to 40 at 2 MS/s is missed in samples 4 and 5. Offset is not bound and spreads from −6.64 to 2.90 mV over the samples.

### Crossed corners

`make crossings` runs each block's shortest bench once at seven corners beyond the locked four: slow and cold at 1.32 V, fast and hot at 1.08 V, fast and cold at both supplies, slow transistors with fast passives (cold and hot), and fast transistors with slow passives. doc/crossings.rst holds the last table, which names the commit of each run. 56 of its 63 cases pass, and every case ran at commit 7d6eba8, whose circuits are those of the present design. The seven failures are the bootstrapped switch's gate oxide, which exceeds vdd by up to 5.2% for about 0.2 ns at the on edge (at the locked corners too). This case stands on the pending list.

## The model

model/sh_model.sv is a real-number SystemVerilog model of the whole sample-and-hold, for records too long for ngspice. It slews at SR until Vlin/β of the step is left, then settles as a two-pole loop closed with β, and adds the sampled noise and the jitter of the specification's expressions from its own seeded generator. It runs in Verilator and Icarus Verilog with the same numbers in both. Its self-checking bench, model/sh_model_tb.sv, runs in both simulators in `make model` and in CI.

Every parameter comes from ngspice at the corner being signed off. The model bench, scripts/model_bench.tcl, runs three short decks on the configured netlists (the clock generator, the core with its outputs held, and the hold network with two steps), reduces them with the procedures of scripts/model_figures.tcl, writes the model's parameter file and runs the model in both simulators. It prints the model's end-of-hold error at 2 MS/s, its agreement with the transistors at the full hold and at half a hold, and its SNDR with 0.5 ps rms jitter from a 4,096-point FFT in scripts/spectrum.tcl. The datasheet gives the parameters, the decks and the figures.

## Logic

The design has no synthesised logic. The non-overlap clock generator and the enable gating are transistor circuits, judged in the whole-circuit benches at every corner. So there is no OpenROAD flow and no logic fault.

## Using it

You need ngspice, Magic, Verilator, Icarus Verilog, Tcl 8.6, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff`, which is installed on the project's machines and is not part of this repository. `make plots` also needs gnuplot, from the Debian package gnuplot-nox.

| command | what it does |
|---|---|
| `make` | draws and extracts sh_core, then runs the function bench at the typical corner, says so, and prints its figures when it ends (about 4 minutes) |
| `make test` | builds and runs the model's bench and the project's own tests, draws and extracts sh_core, then runs `signoff run` on each configuration in signoff/ (14.3 minutes on eight cores and 4,890 CPU-seconds in the clean-clone run of 9281973) |
| `make model` | builds and runs the model's self-checking bench in Verilator and in Icarus Verilog (about 70 seconds) |
| `make layout` | draws sh_core with Magic into build/layout/sh_core.gds (about 2 seconds) |
| `make extraction` | draws and extracts sh_core and merges its fingers into build/extracted/sh_core_merged.spice (about 5 seconds) |
| `make picture` | redraws doc/sh_core_layout.png from the layout, with KLayout's Python module in `$PYTHON_EXE` |
| `make bench BENCH=settle_2m CORNER=ss_hot` | runs one sign-off bench at one corner on the drawn core (2 to 6 minutes for a whole-circuit bench, about a minute for the model bench) |
| `make views` | runs every bench at the four corners on the schematic core, without mismatch samples, into build/views/schematic (about 25 minutes on four cores) |
| `make plots RUN=... LABEL=...` | redraws the datasheet's plots from a sign-off run folder and two loop runs at tt (about 15 seconds) |
| `make block DECK=benches/blocks/clkgen.sp CORNER=ff_cold_low` | runs one bench of the crossings configuration at one of its corners |
| `make crossings` | runs each block's shortest bench at the seven crossed corners and writes doc/crossings.rst (about 20 minutes on two cores) |

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is the one list of figures not met yet and of parts not built yet.

### Merging a drawn block's fingers

`signoff extract` writes every finger of a drawn block as a device of its own, so the core's 76 devices would reach every whole-circuit transient as 385 fingers. `tclsh scripts/merge_fingers.tcl build/extracted/sh_core.spice OUT` writes OUT with each set of parallel fingers as one device, shorted dummies dropped and parallel capacitors summed into one. It prints the devices, capacitors and total capacitance before and after, and it fails on a missing file or a line it cannot read. You then give OUT to signoff as the block's `extracted = "OUT"`.

A merged device keeps its fingers' w and ng and counts them in m, because the kit gives a device of ng fingers the outer fringe capacitance of one finger only. With `-ng` the script writes w and ng summed, as the schematic does, and the device then keeps one finger's outer fringe.

## Repository

| folder | holds |
|---|---|
| spice/ | one block a file |
| layout/ | the Magic script that draws sh_core, and the configuration that extracts it |
| model/ | the real-number model, its self-checking bench and the runner that the model bench builds |
| benches/ | the sign-off decks, the model's transistor decks, the next-stage load, benches/blocks/ with one short bench a block, and crossings.toml with the crossed corners |
| scripts/ | the Tcl measurement scripts, the model bench and its parameter procedures, the FFT, the crossings runner, the finger merger for extractions, the datasheet plots and the layout picture script |
| signoff/ | the two configurations, the copies of the locked limits, and the pending list |
| tests/ | tcltest files, their own inputs in cases/, and the planted faults |
| doc/ | the datasheet and its plots, the design review table, the design failure notes, the crossings table and the layout picture |
