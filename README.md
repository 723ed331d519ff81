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

The figures below come from the clean-clone sign-off of commit 5f4153c (`.ci/run` with an empty HOME and nothing else running, whole `signoff run signoff/tayra.toml`, SIGNOFF OPEN), whose circuits, benches, model and logic are the ones committed. Loop, range and duty figures are from the transistor schematics on the ASAP7 models. Model figures are from the sampled model with the logic's RTL, with parameters measured on the schematics at the same corner. The jitter figure is an estimate from the schematic's ISF and device noise through the model. Logic figures are from the RTL closed around the model, and flow figures are from the routed logic in the kit's stock OpenROAD flow. Rows that are not met are listed with their reasons in `signoff/pending`. The datasheet (`doc/datasheet.rst`) gives each row's figure and margin at each corner from earlier runs, each named there. It was not regenerated from this run. `doc/wire_loads.rst` gives every margin with the wire loads doubled, from an older design.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lowest frequency, band 0 at code 0 | 2.4 GHz at most | 1.706 GHz | 1.466 GHz | 1.996 GHz | schematic, range bench |
| highest frequency, band 15 at code 1023 | 4.0 GHz at least | 5.528 GHz | 4.621 GHz | 6.187 GHz | schematic, range bench |
| least overlap of adjacent bands | above 0 | 1132 MHz | 775 MHz | 1456 MHz | schematic, range bench |
| largest band step; band reversals | 7.5 %; 0 (project rows) | 5.86 %; 0 | 6.43 %; 0 | 4.97 %; 0 | schematic, range bench |
| least DAC span about mid code | 15 % at least (project row) | 25.0 % | 20.2 % | 27.2 % | schematic, range bench |
| fixed-code drift, -40 to 125 C | 8 % at most (project row) | 0.20 % | 2.98 % | 2.99 % | schematic, range bench |
| divider at 1.1 times the clamped ring (clamp) | divides (project row) | yes | yes | yes | schematic, range bench |
| output duty over 2.4, 3.2, 4.0 GHz and ten mismatch seeds | 47 to 53 % | 49.32 to 50.90 % | 49.08 to 50.51 % | 49.45 to 51.29 % | schematic, duty bench |
| closed loop on transistors locks at 3.2 GHz | locked | locked (55 updates) | locked (103) | locked (63) | schematic, loop bench |
| reference spur | -35 dBc at most | -65.7 dBc | -61.6 dBc | -63.3 dBc | schematic, loop bench |
| static phase error with the flop's 3-sigma offset | 20 ps at most | 2.65 ps | 5.82 ps | 1.69 ps | schematic, loop bench |
| supply power in lock | 20 mW at most (tt) | 2.53 mW | | | schematic, loop bench |
| model against transistors, worst of a +50 and a -50 ps phase step and a 0.6 % frequency step | 20 % at most | 13.0 % | 14.6 % | 11.0 % | model and schematic, loop bench (2) |
| proportional gain, early against late | 10 % at most (project row) | 3.65 % | 3.10 % | 6.19 % | schematic, loop bench |
| loop gain a at the preset | 0.126 to 0.188 (project rows) | 0.162 | 0.155 | 0.168 | schematic, loop bench |
| integrated jitter, 100 kHz to 200 MHz | 4 ps at most (ss) | | 4.52 ps (missed) | | estimate, schematic through the model, jitter bench |
| cold start to lock, worst of 40 starts and 10 starts led onto the worse band, each held 100 updates after its claim, with the bias taken as settled; from reset the cold start fails calibration (`control_filter_start` in `signoff/pending`) | 10 us at most | 5.81 us | 5.68 us | 5.82 us | model with RTL, model bench |
| phase error through the temperature ramps, worst over N = 6 to 10 | 31 ps at most | 6.54 ps | 13.31 ps | 14.37 ps | model with RTL, model bench |
| band changes in the ramps | 0 | 0 | 0 | 0 | model with RTL, model bench |
| jitter peaking, largest over modulation amplitudes of 1 to 20 ps | 0.1 dB at most (stretch) | 4.92 dB | 4.89 dB | 5.45 dB (missed) | model with the integrator, model bench |
| locked limit-cycle tone | -35 dBc at most (project row) | -48.2 dBc | -50.2 dBc | -46.2 dBc | model, model bench |
| logic bench failures, cases, unknown outputs after reset | 0, 5 at least, 0 | 0, 27 (7 listed misses), 0 | | | RTL, logic bench |
| routing violations; setup and hold slack at the kit's slow and fast corners with 5 % derate | 0; 0 ns at least | 0; 0.0596 ns; 0.0281 ns | | | flow (1) |
| routed logic power at 400 MHz | stretch; total with the loop 20 mW at most | 0.264 mW (total 2.80 mW) | | | flow (1) |

The sampler's offset is read in the model in the sign of its record (design-review finding LR-1), which moves the model's lock point by about twice the offset from earlier runs. The peaking is now the jitter transfer measured on the model with the integrator at its final step (LR-8); the bang-bang integral path's gain grows as the modulation shrinks, and the largest peak comes at 1 ps, near 8 MHz. The jitter estimate still uses the proportional path's transfer alone, which the jitter work replaces.

(1) The flow bench of that sign-off (`python3 -m tayra.flow_bench`, 2 cores, 6.6 minutes), described in `doc/flow.rst`.

(2) The model is the sign-off model, with the model bench's parameters from block runs at the corner. The row is the worst of the three steps at tt, ss and ff:

- +50 ps, from 2^-6 LSB on the model's balance: 8.8, 10.5 and 8.4 %.
- -50 ps, from the integrator's reset: 6.4, 13.5 and 8.4 %.
- The frequency step from 12 LSB below the preset: 13.0, 14.6 and 11.0 % of its largest error (62.2, 45.1 and 55.2 ps), or 8.1, 6.6 and 6.1 ps.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (minutes; block runs; updates of the +50 ps run) | 18.6; 6.5; 55 | 23.4; 6.0; 103 | 21.9; 7.3; 63 |
| loop, projected at its cap from its own rate (minutes; cap; processor seconds an update) | 28.5; 120; 11.0 | 23.0; 116; 8.8 | 26.1; 94; 12.0 |
| model (minutes) | 14.8 | 3.8 | 3.8 |
| range (minutes) | 12.5 | 12.6 | 12.8 |
| duty (minutes) | 3.8 | 2.4 | 1.9 |
| jitter (minutes, ss only) | | 20.1 | |
| flow (minutes, no corners) | 6.7 | | |

The whole `.ci/run` of 5f4153c took 34.6 minutes and 214 core-minutes of processor time (user 12 689 s, system 163 s, from `/usr/bin/time -v`), against 36.5 minutes and 230 core-minutes for a1a8c82 and the aims of 30 minutes and 200 core-minutes, which `signoff/pending` lists under `ci_time`. Setup and the tests took about 1.6 minutes, the spec rows 1407 s (23.5 minutes) and the five planted faults 570 s (9.5 minutes), each caught: `logic_tracked_window` by the logic bench (3.9 minutes), `band_msb_capacitor` by the band overlap at tt (range bench 2.9 minutes), `dac_bits_reversed` by the cold start at tt (model bench 4.5 minutes), `inverted_sampler` by the typical-corner lock (the acquisition runs moved the code against the phase error and stopped the bench after 5.9 minutes) and `flow_feedback_period_ns` by the setup slack (9.5 minutes, the last to end). Every bench but the loop bench ran at `nice -n 10`, and the model bench took its 14 shared block runs at each corner from the loop bench's (`build/run_cache`), so the benches' minutes above are those of their place behind the three loop benches, not of their own work. The sign-off started the model bench at ss and ff, the duty and logic benches and the flow bench only as earlier benches ended. The bench times run from each bench's start to its last progress line, or to its last file where it prints none. A second clean-clone `.ci/run` of 790f655, which changes only documents and `signoff/pending` since 5f4153c, gave the same figures in 31.3 minutes and 196 core-minutes (spec rows 1300 s, faults 492 s; the loop bench 17.4, 21.7 and 20.0 minutes, projected 26.6, 21.2 and 23.8 at its caps), so the two runs differ by 3.3 minutes and 18 core-minutes. A third clean-clone `.ci/run`, of 6cf9525 (the review commit, `/tmp/ci8`), gave the same figures in 28.6 minutes and 174 core-minutes (user 10 276 s, system 141 s; spec rows 1131 s, faults 504 s; the loop bench 14.6, 18.8 and 16.8 minutes, projected 22.1, 18.6 and 19.8 at its caps at 8.6, 7.1 and 9.2 processor seconds an update), A fourth, of 546fab9 (documents only since 6cf9525, `/tmp/ci9`), gave the same figures in 35.6 minutes and 217 core-minutes (user 12 870 s, system 169 s; spec rows 1416 s, faults 632 s; the loop bench 17.5, 23.6 and 21.1 minutes, projected 27.8, 23.8 and 26.0 at its caps), so the same benches took 28.6 to 35.6 minutes and 174 to 217 core-minutes in four runs alone on this machine.

The Transistor loop, Range, Duty, Jitter, Model bench, Logic bench and Flow references in `doc/` give every figure of those benches, the Blocks reference the block benches, the Crossings reference the run at the crossings of the specification's ranges, and the Release check reference the one run of `signoff run signoff/tayra.toml --release`. The sign-off's time and its attempts are in `doc/attempts/ci_time.rst`.

## Getting started

On a fresh machine with the chip tools installed, these two commands set up the Python environment and run the closed loop at the typical corner, printing its lock figures, and then run the tests:

```
make loop
make test
```

`make loop` took 10.6 minutes at the typical corner (`make loop` of 7d38bac in /tmp/s2, schematic, with the tests running beside it; the typical corner's run is the same on 5f4153c), with its block runs side by side for the first 2.3 and then three loop runs, and prints the bench's stage lines as it goes. `make model` runs the model bench at the typical corner (about 3 minutes, with up to 14 runs side by side), and `make logic` the logic bench (about 1 minute). `N=6` to `N=10` sets the divide ratio of the loop and model benches (`make loop N=10`), which is 8 otherwise. `make bench BENCH=vco` runs one block bench at the typical corner, and `CORNER=ss_0p665v_125c` selects another corner for any of them. `make crossings` runs the block, range and duty benches at the crossings, outside CI. `python -m tayra.plan_sweep MODEL_PARAMETERS.json --band B --temperature T` sweeps the loop bench's +-50 ps plan over 100 balance points in the model, from a model bench run's parameters (Transistor loop reference, Plan over balance points). `make flow` takes the logic through the kit's stock OpenROAD flow for ASAP7 (about 9 minutes on 2 cores), and `python3 -m tayra.flow_bench` reads its slack, routing violations and power (Flow reference).

## Sign-off

The project needs the `signoff` command of this machine, which judges every figure against the specification's limits in `signoff/tayra.limits.toml`. `signoff run signoff/tayra.toml` runs every bench at the typical, slow and fast corners. The loop bench's chain sets the sign-off's length, so every other bench runs at `nice -n 10`. The loop and model benches run the same block decks at each corner, and in the sign-off each of these runs once: both name the cache folder `build/run_cache`, which `make signoff` and `.ci/run` empty first, and a run folder whose outputs came from the other bench's run holds a note naming it (`tayra/run_cache.py`, Transistor loop reference). Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed, with its reason, in `signoff/pending`. CI (`.ci/run`) installs what it needs, runs `make test` and then the whole sign-off.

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
