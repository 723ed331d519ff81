# tayra

tayra is a 3.2 GHz hybrid PLL that clocks the write path of a 6400 MT/s DDR PHY. It multiplies a 400 MHz reference by an integer N from 6 to 10, so its output covers 2.4 to 4.0 GHz, with a loop bandwidth of 10 MHz. It is designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V, as a pre-layout design.

The proportional path is a sample-reset filter. A PFD drives a differential charge pump onto one of two pairs of sample capacitors. The pair that sampled the last phase error is switched onto a transconductor for the next reference period while the other pair is reset by charge sharing, so the oscillator sees a staircase control current with no ripple pole. The integral path is digital. A sampling flop decides early or late at every reference edge, and a SystemVerilog accumulator at 400 MHz drives a current DAC through a first-order delta-sigma modulator. The oscillator is a three-stage current-starved ring with 16 capacitor bands, and the pump current comes from a switched-capacitor reference, so that the loop gain depends on capacitor and resistor ratios only.

```
                 +------+  up/dn  +------+   pair e/o  +--------+ i_prop
 ref_in --buf-+->| pfd  |-------->|  cp  |------------>| srfilt |--------+
              |  +------+         +------+             | gmprop |        |
              |      | rst            srctl (even/odd, +--------+        v
              |      +---------------> sample, hold, reset)         +---------+  out  +--------+
              |                                                     |   vco   |------>| outbuf |--> clk_out
              |  +---------+ early  +-----------------+ code[9:0]   | 3-stage |  |    +--------+
              +->| sampler |------->| logic (SV):     |-----------> | ring,   |  |
              |  +---------+        | integrator, dsm,|   idac      | bands,  |  |
              |      ^              | searches, lock  |------------>| clamp   |  |
              |      | fb           +-----------------+             +---------+  |
              |  +---------+                                                     |
              +--| divider |<----------------------------------------------------+
                 | TSPC /N |     bias: i_base, i_dac, i_gm, i_cp, v_cm
                 +---------+
```

## Results

The figures below come from the clean-clone sign-off of commit 5a0a2d7 (`.ci/run` with an empty HOME and nothing else running, whole `signoff run signoff/tayra.toml`, SIGNOFF OPEN), whose circuits, benches, model and logic are the ones committed. Loop, range and duty figures are from the transistor schematics on the ASAP7 models. Model figures are from the sampled model with the logic's RTL, with parameters measured on the schematics at the same corner. The jitter figure is an estimate from the schematic's ISF and device noise through the model. Logic figures are from the RTL closed around the model, and flow figures are from the routed logic in the kit's stock OpenROAD flow. Rows that are not met are listed with their reasons in `signoff/pending`. The datasheet (`doc/datasheet.rst`) gives each row's figure and margin at each corner from earlier runs, each named there. It was not regenerated from this run. `doc/wire_loads.rst` gives every margin with the wire loads doubled.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lowest frequency, band 0 at code 0 | 2.4 GHz at most | 1.706 GHz | 1.466 GHz | 1.996 GHz | schematic, range bench |
| highest frequency, band 15 at code 1023 | 4.0 GHz at least | 5.528 GHz | 4.621 GHz | 6.187 GHz | schematic, range bench |
| least overlap of adjacent bands | above 0 | 1132 MHz | 775 MHz | 1456 MHz | schematic, range bench |
| largest band step; band reversals | 7.5 %; 0 (project rows) | 5.86 %; 0 | 6.43 %; 0 | 4.97 %; 0 | schematic, range bench |
| least DAC span about mid code | 15 % at least (project row) | 25.0 % | 20.2 % | 27.2 % | schematic, range bench |
| fixed-code drift, -40 to 125 C | 8 % at most (project row) | 0.20 % | 2.98 % | 2.99 % | schematic, range bench |
| divider at 1.1 times the clamped ring (clamp) | divides (project row) | yes (7.14 GHz) | yes (6.22 GHz) | yes (7.77 GHz) | schematic, range bench |
| output duty over 2.4, 3.2, 4.0 GHz and ten mismatch seeds | 47 to 53 % | 49.32 to 50.90 % | 49.08 to 50.51 % | 49.45 to 51.29 % | schematic, duty bench |
| closed loop on transistors locks at 3.2 GHz | locked | locked (123 updates) | locked (132) | locked (126) | schematic, loop bench |
| reference spur | -35 dBc at most | -55.2 dBc | -60.9 dBc | -74.2 dBc | schematic, loop bench |
| static phase error with the flop's 3-sigma offset | 20 ps at most | 2.50 ps | 4.95 ps | 1.22 ps | schematic, loop bench |
| supply power in lock | 20 mW at most (tt) | 2.53 mW | | | schematic, loop bench |
| model against transistors, worst of a +50 and a -50 ps phase step and a 0.6 % frequency step | 20 % at most | 13.0 % | 14.6 % | 10.9 % | model and schematic, loop bench (2) |
| proportional gain, early against late | 10 % at most (project row) | 3.65 % | 3.10 % | 6.19 % | schematic, loop bench |
| loop gain a at the preset | 0.126 to 0.188 (project rows) | 0.162 | 0.155 | 0.168 | schematic, loop bench |
| integrated jitter, 100 kHz to 200 MHz | 4 ps at most (ss) | | 4.52 ps (missed) | | estimate, schematic through the model, jitter bench |
| cold start to lock, worst of 40 starts and 10 starts led onto the worse band | 10 us at most | 5.75 us | 5.71 us | 5.80 us | model with RTL, model bench |
| phase error through the temperature ramps, worst over N = 6 to 10 | 31 ps at most | 5.09 ps | 13.72 ps | 14.95 ps | model with RTL, model bench |
| band changes in the ramps | 0 | 0 | 0 | 0 | model with RTL, model bench |
| jitter peaking | 0.1 dB at most (stretch) | 0 dB | 0 dB | 0 dB | model, model bench |
| locked limit cycle, rms and largest tone | tone -35 dBc at most (project row) | 0.66 ps, -42.7 dBc | 0.42 ps, -47.9 dBc | 0.75 ps, -38.3 dBc | model, model bench |
| logic bench failures, cases, unknown outputs after reset | 0, 5 at least, 0 | 0, 24 (7 listed misses), 0 | | | RTL, logic bench |
| routing violations; setup and hold slack at the kit's slow and fast corners with 5 % derate | 0; 0 ns at least | 0; 0.0417 ns; 0.0258 ns | | | flow (1) |
| routed logic power at 400 MHz | stretch; total with the loop 20 mW at most | 0.253 mW (total 2.78 mW) | | | flow (1) |

The loop bench at ff runs through since 4da18de. The kit cells now carry the project's junction areas, and the root of the `fb` clock tree drives the counter's 24 clock pins (`doc/failures/loop-ff-timestep-stop.rst`). With these two changes, the spur at tt (schematic, loop bench) moved from -63.9 dBc in the sign-off of b8e9b82 to -55.2 dBc, and at ss from -62.5 to -60.9 dBc.

The wire loads were last doubled to 0.3 fF on commit 48356e1, before the present loop and model benches (the `signoff sim` run in `doc/wire_loads.rst`, schematic, and for the model rows the model with RTL on schematic parameters). There the cold start at tt was missed at 12.7 us and the limit-cycle tone at tt kept 1.6 dB, and the tt loop bench stopped on its measure of the proportional path, which has since been mended. Every other row that was met at 0.15 fF stayed met wherever both runs gave a figure. `signoff/pending` lists this under `doubled_wire_loads`.

The jitter estimate at ss gives the ring 1.08 ps, the control current 4.33 ps, the pump, sample capacitors and transconductor 0.55 ps, the reference path 0.19 ps and the limit cycle 0.49 ps (`doc/jitter.rst`). Three attempts are recorded in `doc/attempts/jitter.rst`. The third reached 3.55 ps and was withdrawn, because the model bench then found a cold start that never locked.

(1) The flow bench of that sign-off (`python3 -m tayra.flow_bench`, 2 cores), described in `doc/flow.rst`.

(2) The model is the sign-off model, with the model bench's parameters from block runs at the corner. The row is the worst of the three steps at tt, ss and ff:

- +50 ps: 9.0, 10.0 and 7.5 %.
- -50 ps: 6.7, 12.8 and 8.7 %.
- The frequency step from 12 LSB below the preset: 13.0, 14.6 and 10.9 % of its largest error (62.2, 45.1 and 55.2 ps).

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (minutes) | 31.2 | 30.0 | 34.6 |
| model (minutes) | 10.3 | 7.6 | 8.2 |
| range (minutes) | 4.2 | 3.9 | 4.1 |
| duty (minutes) | 6.1 | 2.7 | 3.2 |
| jitter (minutes, ss only) | | 15.4 | |
| flow (minutes, no corners) | 8.0 | | |
| logic (minutes, no corners) | 1.0 | | |

The whole `.ci/run` of 5a0a2d7 took 48.4 minutes, against the 30-minute aim, which `signoff/pending` lists under `ci_time`. Setup and the tests took about 1 minute. The benches side by side took 34.6 minutes (2075 s), and the five planted faults took 12.7 minutes (763 s), each caught: `logic_tracked_window` by the logic bench, `band_msb_capacitor` by the band overlap, `dac_bits_reversed` by the cold start, `flow_feedback_period_ns` by the setup slack and `inverted_sampler` by the typical-corner lock. The loop bench is the longest bench, and its three corners run beside every other bench. The bench times in the table run from each bench's start to its last progress line, as each bench printed them.

The Transistor loop, Range, Duty, Jitter, Model bench, Logic bench and Flow references in `doc/` give every figure of those benches, the Blocks reference the block benches, the Crossings reference the run at the crossings of the specification's ranges, and the Release check reference the one run of `signoff run signoff/tayra.toml --release`.

## Getting started

On a fresh machine with the chip tools installed, these two commands set up the Python environment and run the closed loop at the typical corner, printing its lock figures, and then run the tests:

```
make loop
make test
```

`make loop` took 13.9 minutes at the typical corner (`signoff sim` in /tmp/new3, schematic, with other runs on the machine), with its block runs side by side for the first 3 and then three loop runs, and prints the bench's stage lines as it goes. `make model` runs the model bench at the typical corner (about 3 minutes, with up to 14 runs side by side), and `make logic` the logic bench (about 1 minute). `N=6` to `N=10` sets the divide ratio of the loop and model benches (`make loop N=10`), which is 8 otherwise. `make bench BENCH=vco` runs one block bench at the typical corner, and `CORNER=ss_0p665v_125c` selects another corner for any of them. `make crossings` runs the block, range and duty benches at the crossings, outside CI. `make flow` takes the logic through the kit's stock OpenROAD flow for ASAP7 (about 9 minutes on 2 cores), and `python3 -m tayra.flow_bench` reads its slack, routing violations and power (Flow reference).

## Sign-off

The project needs the `signoff` command of this machine, which judges every figure against the specification's limits in `signoff/tayra.limits.toml`. `signoff run signoff/tayra.toml` runs every bench at the typical, slow and fast corners. The loop bench's chain sets the sign-off's length, so every other bench runs at `nice -n 10`. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed, with its reason, in `signoff/pending`. CI (`.ci/run`) installs what it needs, runs `make test` and then the whole sign-off.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `pll_core.sp`, which connects them |
| `circuits/behavioural/` | behavioural stand-ins with the same ports, used to close the loop before the transistor blocks and to swap one block at a time |
| `benches/` | block testbenches in ngspice, run with `signoff sim` |
| `rtl/` | synthesisable SystemVerilog of the logic |
| `flow/` | the logic's configuration and constraints for the stock OpenROAD flow |
| `tayra/` | the sampled loop model, the loop, model, logic, range, duty, jitter and flow benches and their measurements (Python) |
| `tests/` | pytest tests, with testbenches and bench inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design manual, design review, failure notes and plots |
