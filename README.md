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
| sh_bias | wide-swing cascode bias, self-cascode mirrors from iref, folding-node reference |
| sh_boost | PMOS-input gain-boost amplifier for one NMOS cascode |
| sh_ota | fully differential folded cascode with boosted NMOS cascodes and a 0.6 pF output MIM |
| sh_cmfb | switched-capacitor common-mode feedback on half of the folding sinks |
| sh_core | sh_bias, sh_ota and sh_cmfb, the drawn block, with its common-mode loop brought out at two ports: 74 transistors in 308 fingers, where only the unit fingers that set a ratio are narrow |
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
| en | input | high runs; low stops every static current |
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

layout/sh_core.tcl draws the core with the kit's Magic device generators, and `make layout` writes build/layout/sh_core.gds, which is not committed. The picture comes from `make picture`, which draws that GDS with KLayout's Python module. The core is 44,494 µm² by signoff's figure in the CI run of 3de0c39, most of it wiring.

The devices stand in seven rows of units, NMOS below and PMOS above, with the capacitors in a band at the top. Each row has a tap strip below it, and each PMOS row lies in one n-well. Source, drain and gate columns rise on Metal2 to one Metal3 track per net in the channel above the row, and Metal4 spines at both sides join a net's tracks across channels. Everything is placed about one vertical axis: the p-side branch and its booster on the left, the n-side on the right, each unit on the right mirrored.

| part | how it is drawn |
|---|---|
| input pair | four units of two fingers in the order A B B A, with a dummy at each end |
| ratioed mirrors | each row of one gate net interleaves its devices' two-finger units evenly over both halves, with a dummy at each end |
| reference mirrors | the 16 um lower devices and their upper devices in two rows of their own, interleaved the same way |
| output branches and boosters | wholly on their own side, mirrored unit for unit about the axis |
| CMFB capacitors | the sense and refresh pairs are equal units placed symmetrically about the 0.6 pF output capacitor |
| channels | the common-mode nets first, then vss, the bias nets, vdd, the enable nets, the branch signals in p and n pairs, and the clocks, so that the supplies shield the bias and both branches see the same wiring |
| ports | labelled on their Metal3 tracks in the top cell; vbn is labelled too, since the hold network reads it |

`make extraction` runs `signoff extract` on layout/extraction.toml, which writes Magic's flat netlist with each finger as a device, and then scripts/merge_fingers.tcl, which merges each device's parallel fingers into one. Both configurations sign off on the merged netlist, which keeps all of Magic's wiring capacitance. signoff/core.toml holds the core's DRC, LVS and extraction and its one row, the hold-loop phase margin at the 2 MS/s bias on the extracted core. Its planted fault, tests/faults/core_cascode_gate_wrong_net.patch, straps the n-side cascode's gate to the p-side booster in the layout script, and LVS catches it.

## Results over the corners

The figures below come from the `signoff run signoff/sample_hold.toml` that `.ci/run` made on a fresh clone of commit 3de0c39. sh_core is simulated from its extracted layout, Magic's extraction with its parallel fingers merged. The reference, sampler, clock generator and common-mode generator are schematics with estimated wire loads, which is why signoff prints "met on the schematic" for each row. The noise row is the specification's estimate from .noise, measured on the extracted core; its gm figures come from a schematic copy of the core that the noise bench builds. The corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C), ss_hot (1.08 V, 85 °C) and ff_hot (1.32 V, 85 °C). signoff/pending lists every row that is not met yet.

| figure | tt | worst of the four corners | limit | bench |
|---|---|---|---|---|
| largest held-sample residual at 2 MS/s | 0.0045 LSB | 0.095 LSB at ss_cold | at most 1 LSB | function |
| end-of-hold error after a full-scale step, 200 kS/s | 0.0004 mV | 0.022 mV at ff_hot | at most 0.5 mV | settle_200k |
| end-of-hold error after a full-scale step, 1 MS/s | 0.0013 mV | 0.0074 mV at ss_hot | at most 0.5 mV | settle_1m |
| end-of-hold error after a full-scale step, 2 MS/s | 0.0070 mV | 0.045 mV at ss_hot | at most 0.5 mV | settle_2m |
| OTA DC gain in hold, 200 kS/s bias | 70.6 dB | 58.5 dB at ff_hot | at least 55 dB | loop_200k |
| OTA DC gain in hold, 2 MS/s bias | 69.5 dB | 63.8 dB at ss_hot | at least 55 dB | loop_2m |
| loop phase margin in hold, 200 kS/s bias | 86.5° | 83.0° at ff_hot | at least 60° | loop_200k |
| loop phase margin in hold, 2 MS/s bias | 86.8° | 86.1° at ff_hot | at least 60° | loop_2m, and core.toml's ota_pm_2m |
| CMFB phase margin in hold, 200 kS/s bias | 86.6° | 83.9° at ff_hot | at least 45° | loop_200k |
| CMFB phase margin in hold, 2 MS/s bias | 87.5° | 86.1° at ss_cold | at least 45° | loop_2m |
| input-referred hold noise at 85 °C, an estimate from .noise | 176 µV rms | 186 µV rms at ff_hot | at most 200 µV rms | noise |
| supply power at 1 MS/s, over the two sampled periods from period 30 | 25.6 µW | bound at tt only | at most 70 µW (stretch 40 µW) | settle_1m |
| OTA supply current, 2 MS/s over 200 kS/s | 9.90 | 9.83 at ss_hot | 9 to 11 | bias |
| bias current error 50 periods after enable, 200 kS/s / 2 MS/s | 0.0033% / 0.021% | 0.025% / 0.17% at ff_hot | at most 5% | bias |
| bias current overshoot after enable, 200 kS/s / 2 MS/s | 1.0% / 0.66% | 8.4% / 3.7% at ff_hot | at most 10% | bias |
| bias overshoot after a 5% step of vref, as a share of the step, 200 kS/s / 2 MS/s | 0.50% / 1.0% | 5.3% at ss_cold / 2.9% at ff_hot | at most 10% (the project's own rows) | bias |
| in-period ripple of the bias current, 200 kS/s / 2 MS/s | 0.11% / 0.047% | 0.26% / 0.13% at ss_cold | at most 1% (the project's own rows) | bias |
| bias current over periods 30 to 40 against its final value, 2 MS/s | −0.096% | +0.60% at ff_hot | within 0.5% (the project's own row, not met) | bias |
| hand-over of the start-up, in periods after enable, 200 kS/s / 2 MS/s | 21.5 / 22.5 | 24.5 / 25.5 at ss_cold | by period 30, or the run is void | bias |
| final bias current over 22.5 f·Cref·vref, 200 kS/s / 2 MS/s | 1.026 / 1.016 | 1.019 to 1.027 / 1.003 to 1.016 | 0.8 to 1.2, or the run is void | bias |

The OTA supply current at tt is 3.71 µA at 200 kS/s and 36.7 µA at 2 MS/s. The bias bench takes Cref at each corner from a probe of the same kit capacitor, and 22.5 is the design's ratio of the core's supply current to Iref. Its ripple figure leaves out the two twentieth-period windows that hold the clock edges, since the OTA's switching charge lands there.

Against the schematic core with its estimated wire loads (CI run of d60129f), the extracted core lowered the loop phase margins by up to 3.5°, raised the worst end-of-hold error at 2 MS/s from 0.032 to 0.045 mV and the worst residual from 0.079 to 0.095 LSB, and lowered the worst noise estimate from 190 to 186 µV. The bias figures moved by under 0.1 percentage points at the corners.

signoff/core.toml signs the drawn core off on its own: DRC and LVS are clean, the extraction holds 1,849 fF of wiring capacitance, and the hold-loop phase margin at the 2 MS/s bias is 86.1° at its worst corner, ff_hot. Its planted layout fault fails LVS.

### Margin at the worst corners

A binding row should sit at its worst corner at least three standard deviations of the five tt mismatch samples inside its limit, because the worst corners are also run under mismatch at review. The sigmas come from the tt samples of the same run.

| row | limit | worst corner | figure there | sigma of the tt samples | margin |
|---|---|---|---|---|---|
| ota_current_ratio | at least 9 | ss_hot | 9.83 | 0.12 | 7.1 sigma |
| startup_200k | at most 5% | ff_hot | 0.025% | 0.0048% | over 1,000 sigma |
| startup_2m | at most 5% | ff_hot | 0.17% | 0.037% | 132 sigma |
| ref_loop_200k | at most 10% | ff_hot | 8.4% | 2.70% | 0.60 sigma, short |
| ref_loop_2m | at most 10% | ff_hot | 3.7% | 1.50% | 4.2 sigma |
| ref_step_200k | at most 10% of the step | ss_cold | 5.3% | 0.27% | 17 sigma |
| ref_step_2m | at most 10% of the step | ff_hot | 2.9% | 0.24% | 29 sigma |
| bias_ripple_200k | at most 1% | ss_cold | 0.26% | 0.019% | 38 sigma |
| bias_ripple_2m | at most 1% | ss_cold | 0.13% | 0.018% | 48 sigma |
| bias_early_2m (the project's own goal) | within 0.5% | ff_hot | +0.60% | 0.51% | outside, short |
| settle_2m | at most 0.5 mV | ss_hot | 0.045 mV | 0.0029 mV | about 160 sigma |

The rows without mismatch samples (function, settle_200k, settle_1m, the loop rows and noise) have no tt-sample sigma in this run, so their margin in sigmas is not known. The closest of them to its limit is the noise estimate, 186 of 200 µV at ff_hot.

The start-up overshoot at ff_hot and 200 kS/s comes from the start-up itself, near period 7, before the hand-over, and its target lies about 3% above the final current there. Over the tt samples the overshoot at 200 kS/s spreads from 0% to 5.7%, because mismatch moves the final current while the start-up's target stays. The same spread moves periods 30 to 40 at 2 MS/s by ±0.63%, against a main loop that closes with a time constant of about ten periods at 2 MS/s. Both stand on the pending list, and doc/failures.rst gives the attempts.

### Over mismatch

Five fixed-seed mismatch samples run at tt on the extracted core. They differ from those of the schematic CI run of d60129f, where sample 1's offset was −0.66 mV, because the extracted core's devices are other instances with draws of their own. Every locked mismatch row is met in every sample. The project's own row on periods 30 to 40 at 2 MS/s is missed in samples 4 and 5. Offset is not bound and is printed for information.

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

### Crossed corners

`make crossings` runs each block's shortest bench once at seven corners beyond the locked four: slow and cold at 1.32 V, fast and hot at 1.08 V, fast and cold at both supplies, slow transistors with fast passives (cold and hot), and fast transistors with slow passives. doc/crossings.rst holds the last table, which names the commit of each run. 49 of its 56 cases pass. The reference, loop, noise and settling runs ran on the final netlists before they were committed, so the table marks them 1152e71+changes. The seven failures are the bootstrapped switch's gate oxide, which exceeds vdd by up to 5% for about 0.2 ns at the on edge (at the locked corners too). This case stands on the pending list. The reference and the bias changed after that table was made, and make crossings was not run again, so its reference, loop, noise and settling rows describe the earlier netlists.

## Using it

You need ngspice, Magic, Tcl 8.6, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff`, which is installed on the project's machines and is not part of this repository.

| command | what it does |
|---|---|
| `make` | runs the function bench at the typical corner and prints its figures (about 5 minutes) |
| `make test` | runs the project's own tests, draws and extracts sh_core, then runs `signoff run` on each configuration in signoff/ (17.5 minutes on eight cores and 6,639 CPU-seconds in the last clean-clone run) |
| `make layout` | draws sh_core with Magic into build/layout/sh_core.gds (about 2 seconds) |
| `make extraction` | draws and extracts sh_core and merges its fingers into build/extracted/sh_core_merged.spice (about 5 seconds) |
| `make picture` | redraws doc/sh_core_layout.png from the layout, with KLayout's Python module in `$PYTHON_EXE` |
| `make bench BENCH=settle_2m CORNER=ss_hot` | runs one sign-off bench at one corner, on the extraction that is already built |
| `make block DECK=benches/blocks/clkgen.sp CORNER=ff_cold_low` | runs one bench of the crossings configuration at one of its corners |
| `make crossings` | runs each block's shortest bench at the seven crossed corners and writes doc/crossings.rst (about 20 minutes on two cores) |

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is the one list of figures not met yet and of parts not built yet.

### Merging a drawn block's fingers

`signoff extract` writes every finger of a drawn block as a device of its own, so the core's 74 devices would reach every whole-circuit transient as 308 fingers. `tclsh scripts/merge_fingers.tcl build/extracted/sh_core.spice OUT` writes OUT with each set of parallel fingers as one device, shorted dummies dropped and parallel capacitors summed into one. It prints the devices, capacitors and total capacitance before and after, and it fails on a missing file or a line it cannot read. You then give OUT to signoff as the block's `extracted = "OUT"`.

A merged device keeps its fingers' w and ng and counts them in m, because the kit gives a device of ng fingers the outer fringe capacitance of one finger only. With `-ng` the script writes w and ng summed, as the schematic does, and the device then keeps one finger's outer fringe.

## Repository

| folder | holds |
|---|---|
| spice/ | one block a file |
| layout/ | the Magic script that draws sh_core, and the configuration that extracts it |
| benches/ | the sign-off decks, the next-stage load, benches/blocks/ with one short bench a block, and crossings.toml with the crossed corners |
| scripts/ | the Tcl measurement scripts, the crossings runner, the finger merger for extractions and the layout picture script |
| signoff/ | the two configurations, the copies of the locked limits, and the pending list |
| tests/ | tcltest files, their own inputs in cases/, and the planted faults |
| doc/ | the design review table, the design failure notes, the crossings table and the layout picture |
