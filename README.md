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

The figures below come from the clean-clone sign-off of commit 1a75667 (`.ci/run` with an empty HOME and nothing else running, whole `signoff run signoff/tayra.toml`, SIGNOFF OPEN), whose circuits, benches, model and logic are the ones committed (a later commit changed only how the model bench prints its worse-band starts). Loop, range and duty figures are from the transistor schematics on the ASAP7 models. Model figures are from the sampled model with the logic's RTL, with parameters measured on the schematics at the same corner. The jitter figure is an estimate from the schematic's ISF and device noise through the model, logic figures are from the RTL closed around the model, and flow figures are from the routed logic in the kit's stock OpenROAD flow. Rows that are not met are listed with their reasons in `signoff/pending`. The datasheet (`doc/datasheet.rst`) gives every row's figure and margin at each corner with its run, and `doc/wire_loads.rst` gives every margin with the wire loads doubled.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lowest frequency, band 0 at code 0 | 2.4 GHz at most | 1.706 GHz | 1.466 GHz | 1.996 GHz | schematic, range bench |
| highest frequency, band 15 at code 1023 | 4.0 GHz at least | 5.530 GHz | 4.621 GHz | 6.188 GHz | schematic, range bench |
| least overlap of adjacent bands | above 0 | 1132 MHz | 775 MHz | 1456 MHz | schematic, range bench |
| largest band step; band reversals | 7.5 %; 0 (project rows) | 5.87 %; 0 | 6.42 %; 0 | 4.96 %; 0 | schematic, range bench |
| least DAC span about mid code | 15 % at least (project row) | 25.0 % | 20.2 % | 27.2 % | schematic, range bench |
| fixed-code drift, -40 to 125 C | 8 % at most (project row) | 0.21 % | 2.98 % | 2.97 % | schematic, range bench |
| divider at 1.1 times the clamped ring (clamp) | divides (project row) | yes (7.14 GHz) | yes (6.23 GHz) | yes (7.78 GHz) | schematic, range bench |
| output duty over 2.4, 3.2, 4.0 GHz and ten mismatch seeds | 47 to 53 % | 49.32 to 50.90 % | 49.08 to 50.51 % | 49.45 to 51.29 % | schematic, duty bench |
| closed loop on transistors locks at 3.2 GHz | locked | locked | locked | locked | schematic, loop bench |
| reference spur | -35 dBc at most | -62.7 dBc | -59.2 dBc | -63.6 dBc | schematic, loop bench |
| static phase error with the flop's 3-sigma offset | 20 ps at most | 4.01 ps | 5.44 ps | 2.57 ps | schematic, loop bench |
| supply power in lock | 20 mW at most (tt) | 2.53 mW | | | schematic, loop bench |
| model against transistors, worst of a +50 and a -50 ps phase step and a 0.6 % frequency step | 20 % at most | 15.2 % | 18.0 % | 17.3 % | model and schematic, loop bench (2) |
| proportional gain, early against late | 10 % at most (project row) | 2.93 % | 2.96 % | 6.36 % | schematic, loop bench |
| loop gain a at the preset | 0.126 to 0.188 (project rows) | 0.163 | 0.155 | 0.168 | schematic, loop bench |
| integrated jitter, 100 kHz to 200 MHz | 4 ps at most (ss) | | 4.51 ps (missed) | | estimate, schematic through the model, jitter bench |
| cold start to lock, worst of 40 starts and 10 starts led onto the worse band | 10 us at most | 6.57 us | 6.32 us | 6.27 us | model with RTL, model bench |
| phase error through the temperature ramps, worst over N = 6 to 10 | 31 ps at most | 6.86 ps | 12.59 ps | 13.95 ps | model with RTL, model bench |
| band changes in the ramps | 0 | 0 | 0 | 0 | model with RTL, model bench |
| jitter peaking | 0.1 dB at most (stretch) | 0 dB | 0 dB | 0 dB | model, model bench |
| locked limit cycle, rms and largest tone | tone -35 dBc at most (project row) | 0.97 ps, -38.4 dBc | 0.68 ps, -39.9 dBc | 1.00 ps, -36.7 dBc | model, model bench |
| logic bench failures, cases, unknown outputs after reset | 0, 5 at least, 0 | 0, 15, 0 | | | RTL, logic bench |
| routing violations; setup and hold slack at the kit's slow and fast corners with 5 % derate | 0; 0 ns at least | 0; 0.0405 ns; 0.0251 ns | | | flow (1) |
| routed logic power at 400 MHz | stretch; total with the loop 20 mW at most | 0.299 mW (total 2.83 mW) | | | flow (1) |

Later commits changed the logic and its benches, and no clean-clone sign-off since has been whole. In that of b8e9b82 the loop locked at tt and ss (121 and 128 updates, spur -63.9 and -62.5 dBc, 2.53 mW at tt, model against transistors 15.4 and 18.7 %, schematic), and the ff loop run stopped in the solver, so the seven loop rows are pending at ff (`doc/failures/loop-ff-timestep-stop.rst`).

The wire loads were last doubled to 0.3 fF on commit 48356e1, before the present loop and model benches (the `signoff sim` run in `doc/wire_loads.rst`, schematic, and for the model rows the model with RTL on schematic parameters). There the cold start at tt was missed at 12.7 us and the limit-cycle tone at tt kept 1.6 dB, and the tt loop bench stopped on its measure of the proportional path, which has since been mended. Every other row that was met at 0.15 fF stayed met wherever both runs gave a figure. `signoff/pending` lists this under `doubled_wire_loads`.

The jitter estimate at ss gives the ring 1.08 ps, the control current 4.31 ps, the pump, sample capacitors and transconductor 0.55 ps, the reference path 0.19 ps and the limit cycle 0.53 ps (`doc/jitter.rst`). Three attempts are recorded in `doc/attempts/jitter.rst`, and the third, which reached 3.55 ps, was withdrawn because the model bench then found a cold start that never locked.

(1) The flow bench of that sign-off (`python3 -m tayra.flow_bench`, 2 cores), described in `doc/flow.rst`.

(2) The model is the sign-off model, with the model bench's parameters from block runs at the corner, and the row is the worst of the three steps: +50 ps read 10.3, 12.1 and 10.1 %, -50 ps read 7.4, 14.8 and 13.4 %, and the frequency step from 12 LSB below the preset read 15.2, 18.0 and 17.3 % of its largest error (62.6, 45.1 and 49.6 ps) at tt, ss and ff (Transistor loop reference).

| Bench or fault | tt | ss | ff |
|---|---|---|---|
| loop (minutes) | 25.0 | 24.2 | 26.8 |
| model (minutes) | 11.2 | 8.8 | 9.5 |
| range (minutes) | 3.9 | 3.8 | 4.0 |
| duty (minutes) | 7.2 | 3.0 | 3.9 |
| jitter (minutes, ss only) | | 17.0 | |
| flow (minutes, no corners) | 7.7 | | |
| logic (minutes, no corners) | 0.6 | | |
| fault dac_bits_reversed, model bench (minutes) | 4.3 | 6.8 | 5.1 |
| fault band_msb_capacitor, range bench (minutes) | 1.7 | 4.1 | 1.6 |
| fault inverted_sampler, loop bench (minutes, tt only) | 11.4 | | |
| fault flow_feedback_period_ns, flow bench (minutes) | 9.1 | | |
| fault logic_lock_count, logic bench (minutes) | 0.9 | | |

The whole `.ci/run` of 1a75667 took 39.2 minutes, against the 30-minute aim, which `signoff/pending` lists under `ci_time`: the benches side by side 26.8 minutes (1607 s) and the five faults 11.5 minutes (690 s), each caught. The machine is the limit during the benches. Every bench starts at once, the load average reached 28 on 8 cores, and the loop bench's block runs, which take 3 minutes with one other bench beside them, took 11 to 14, before its three loop runs of about 13 minutes. The model bench took 2.1 minutes at tt alone (`signoff sim` of 6a84446, `/tmp/model14c`), 2.9 with one loop bench beside it (`/tmp/model14`) and 8.8 to 11.2 minutes in the sign-off. The times run from each run folder's creation to its command log's last write.

The Transistor loop, Range, Duty, Jitter, Model bench, Logic bench and Flow references in `doc/` give every figure of those benches, the Blocks reference the block benches, the Crossings reference the run at the crossings of the specification's ranges, and the Release check reference the one run of `signoff run signoff/tayra.toml --release`.

## Getting started

On a fresh machine with the chip tools installed, these two commands set up the Python environment and run the closed loop at the typical corner, printing its lock figures, and then run the tests:

```
make loop
make test
```

`make loop` takes about 15 minutes, with its block runs side by side for the first 3 and then three loop runs, and prints the bench's stage lines as it goes. `make model` runs the model bench at the typical corner (about 3 minutes, with up to 14 runs side by side), and `make logic` the logic bench (about 1 minute). `make bench BENCH=vco` runs one block bench at the typical corner, and `CORNER=ss_0p665v_125c` selects another corner for any of them. `make crossings` runs the block, range and duty benches at the crossings, outside CI. `make flow` takes the logic through the kit's stock OpenROAD flow for ASAP7 (about 9 minutes on 2 cores), and `python3 -m tayra.flow_bench` reads its slack, routing violations and power (Flow reference).

## Sign-off

The project needs the `signoff` command of this machine, which judges every figure against the specification's limits in `signoff/tayra.limits.toml`. `signoff run signoff/tayra.toml` runs every bench at the typical, slow and fast corners. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed, with its reason, in `signoff/pending`. CI (`.ci/run`) installs what it needs, runs `make test` and then the whole sign-off.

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
