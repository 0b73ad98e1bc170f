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
| sh_core | sh_bias, sh_ota and sh_cmfb with wire loads, the block that will be drawn |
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

## Results at the typical corner

The figures below come from the `signoff run signoff/sample_hold.toml` that `.ci/run` made on a fresh clone of this design, at the typical corner (1.2 V, 27 °C). They are schematic simulations with estimated wire loads, since no block is drawn yet. signoff/pending lists the rows that are not yet met at every corner.

| figure | value at tt | limit | bench | source |
|---|---|---|---|---|
| largest held-sample residual at 2 MS/s | 0.0053 LSB | at most 1 LSB | function | schematic |
| end-of-hold error after a full-scale step, 200 kS/s | 0.0002 mV | at most 0.5 mV | settle_200k | schematic |
| end-of-hold error after a full-scale step, 1 MS/s | 0.0006 mV | at most 0.5 mV | settle_1m | schematic |
| end-of-hold error after a full-scale step, 2 MS/s | 0.0041 mV | at most 0.5 mV | settle_2m | schematic |
| OTA DC gain in hold, 200 kS/s bias | 70.6 dB | at least 55 dB | loop_200k | schematic |
| OTA DC gain in hold, 2 MS/s bias | 69.4 dB | at least 55 dB | loop_2m | schematic |
| loop phase margin in hold, 200 kS/s bias | 88.5° | at least 60° | loop_200k | schematic |
| loop phase margin in hold, 2 MS/s bias | 88.4° | at least 60° | loop_2m | schematic |
| CMFB phase margin in hold, 200 kS/s bias | 87.5° | at least 45° | loop_200k | schematic |
| CMFB phase margin in hold, 2 MS/s bias | 74.9° | at least 45° | loop_2m | schematic |
| input-referred hold noise at 85 °C, an estimate from .noise | 179 µV rms | at most 200 µV rms | noise | schematic |
| supply power at 1 MS/s | 26.2 µW | at most 70 µW (stretch 40 µW) | settle_1m | schematic |
| OTA supply current, 2 MS/s over 200 kS/s | 9.76 | 9 to 11 | bias | schematic |
| bias current error 50 periods after enable, 200 kS/s / 2 MS/s | 0.002% / 0.011% | at most 5% | bias | schematic |
| bias current overshoot after enable, 200 kS/s / 2 MS/s | 1.5% / 0.5% | at most 10% | bias | schematic |

## Using it

You need ngspice, Tcl 8.6, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff`, which is installed on the project's machines and is not part of this repository.

| command | what it does |
|---|---|
| `make` | runs the function bench at the typical corner and prints its figures |
| `make test` | runs the project's own tests, then `signoff run` on each configuration in signoff/ |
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
| doc/ | the design review table and the design failure notes |
