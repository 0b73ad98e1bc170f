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
| sh_core | sh_bias, sh_ota and sh_cmfb with wire loads, the block that will be drawn: 74 transistors in 308 fingers, where only the unit fingers that set a ratio are narrow |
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

## Results over the corners

The figures below come from the `signoff run signoff/sample_hold.toml` that `.ci/run` made on a fresh clone of commit f4a87c2. Every figure is a schematic simulation with estimated wire loads, since no block is drawn yet. The corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C), ss_hot (1.08 V, 85 °C) and ff_hot (1.32 V, 85 °C). signoff/pending lists every row that is not met yet.

| figure | tt | worst of the four corners | limit | bench |
|---|---|---|---|---|
| largest held-sample residual at 2 MS/s | 0.0051 LSB | 0.086 LSB at ss_cold | at most 1 LSB | function |
| end-of-hold error after a full-scale step, 200 kS/s | 0.0009 mV | 0.022 mV at ff_hot | at most 0.5 mV | settle_200k |
| end-of-hold error after a full-scale step, 1 MS/s | 0.0007 mV | 0.0047 mV at ss_hot | at most 0.5 mV | settle_1m |
| end-of-hold error after a full-scale step, 2 MS/s | 0.0041 mV | 0.031 mV at ss_hot | at most 0.5 mV | settle_2m |
| OTA DC gain in hold, 200 kS/s bias | 70.6 dB | 59.5 dB at ff_hot | at least 55 dB | loop_200k |
| OTA DC gain in hold, 2 MS/s bias | 69.4 dB | 63.7 dB at ss_hot | at least 55 dB | loop_2m |
| loop phase margin in hold, 200 kS/s bias | 88.5° | 86.6° at ff_hot | at least 60° | loop_200k |
| loop phase margin in hold, 2 MS/s bias | 88.4° | 88.1° at ff_hot | at least 60° | loop_2m |
| CMFB phase margin in hold, 200 kS/s bias | 87.5° | 84.7° at ff_hot | at least 45° | loop_200k |
| CMFB phase margin in hold, 2 MS/s bias | 87.7° | 84.6° at ss_cold | at least 45° | loop_2m |
| input-referred hold noise at 85 °C, an estimate from .noise | 179 µV rms | 190 µV rms at ff_hot | at most 200 µV rms | noise |
| supply power at 1 MS/s | 26.6 µW | bound at tt only | at most 70 µW (stretch 40 µW) | settle_1m |
| OTA supply current, 2 MS/s over 200 kS/s | 9.81 | 9.10 at ff_hot | 9 to 11 | bias |
| bias current error 50 periods after enable, 200 kS/s / 2 MS/s | 0.0096% / 0.062% | 0.035% at ff_hot / 0.22% at ss_hot | at most 5% | bias |
| bias current overshoot after enable, 200 kS/s / 2 MS/s | 2.9% / 1.7% | 7.5% at ss_cold / 4.3% at ff_hot | at most 10% | bias |
| bias overshoot after a 5% step of vref, as a share of the step, 200 kS/s / 2 MS/s | 0.55% / 0.99% | 4.4% at ss_cold / 2.9% at ff_hot | at most 10% (the project's own rows) | bias |

The OTA supply current at tt is 3.79 µA at 200 kS/s and 37.2 µA at 2 MS/s. At 2 MS/s, periods 30 to 40 lie within 0.88% of the final current at every corner (worst at ss_hot), against the bias bench's own 1% check, from the currents that the bias runs saved.

### Over mismatch

Five fixed-seed mismatch samples run at tt. Every mismatch row is met in every sample. Offset is not bound and is printed for information. The reference gained five devices in this change, which moves every later device's draw, so these samples differ from those of earlier commits.

| figure | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|
| end-of-hold error at 2 MS/s (settle_2m) | 0.0045 mV | 0.0038 mV | 0.0028 mV | 0.0053 mV | 0.0068 mV |
| output offset at 2 MS/s (settle_2m) | −2.37 mV | 1.90 mV | 4.69 mV | −3.56 mV | 4.69 mV |
| OTA supply current at 2 MS/s (bias) | 36.9 µA | 39.0 µA | 37.8 µA | 36.2 µA | 38.4 µA |
| ratio of the 2 MS/s and 200 kS/s currents | 9.95 | 9.64 | 9.69 | 9.88 | 9.72 |
| bias overshoot after enable, 200 kS/s / 2 MS/s | 4.2% / 3.0% | 2.0% / 0.71% | 2.4% / 1.4% | 5.3% / 4.2% | 1.5% / 0.03% |
| bias error 50 periods after enable, 2 MS/s | 0.014% | 0.098% | 0.091% | 0.077% | 0.18% |
| overshoot after a 5% vref step, 200 kS/s / 2 MS/s, share of the step | 0.27% / 0.74% | 0.22% / 0.71% | 0.85% / 1.2% | 0.34% / 0.76% | 0.63% / 1.0% |

The 2 MS/s OTA current spreads from −2.6% to +4.8% about its nominal 37.2 µA, against −15% to +14% in the first cut. The reference OTA's degeneration had turned the mismatch of its tails and loads into an offset of about 26 mV sigma at node X, which the start-up's target did not follow. Its tails now carry a quarter of their former current through wider bridges, with larger tails and loads, so the start-up lands near the final current in every sample. Periods 30 to 40 at 2 MS/s lie within 0.86% of the final current in every sample. doc/failures.rst gives the sizes and doc/design_review.rst the review row R3.5.

### Crossed corners

`make crossings` runs each block's shortest bench once at seven corners beyond the locked four: slow and cold at 1.32 V, fast and hot at 1.08 V, fast and cold at both supplies, slow transistors with fast passives (cold and hot), and fast transistors with slow passives. doc/crossings.rst holds the last table, which names the commit of each run. 49 of its 56 cases pass. The reference, loop, noise and settling runs ran on the final netlists before they were committed, so the table marks them 1152e71+changes. The seven failures are the bootstrapped switch's gate oxide, which exceeds vdd by up to 5% for about 0.2 ns at the on edge (at the locked corners too). This case stands on the pending list.

## Using it

You need ngspice, Tcl 8.6, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff`, which is installed on the project's machines and is not part of this repository.

| command | what it does |
|---|---|
| `make` | runs the function bench at the typical corner and prints its figures (about 5 minutes) |
| `make test` | runs the project's own tests, then `signoff run` on each configuration in signoff/ (22 to 26 minutes on eight cores and 7,800 to 8,900 CPU-seconds in the last two clean-clone runs) |
| `make bench BENCH=settle_2m CORNER=ss_hot` | runs one sign-off bench at one corner |
| `make block DECK=benches/blocks/clkgen.sp CORNER=ff_cold_low` | runs one bench of the crossings configuration at one of its corners |
| `make crossings` | runs each block's shortest bench at the seven crossed corners and writes doc/crossings.rst (about 20 minutes on two cores) |

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is the one list of figures not met yet and of parts not built yet.

## Repository

| folder | holds |
|---|---|
| spice/ | one block a file |
| benches/ | the sign-off decks, the next-stage load, benches/blocks/ with one short bench a block, and crossings.toml with the crossed corners |
| scripts/ | the Tcl measurement scripts and the crossings runner |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | tcltest files, their own inputs in cases/, and the planted faults |
| doc/ | the design review table, the design failure notes and the crossings table |
