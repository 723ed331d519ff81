# tayra

tayra is a 3.2 GHz hybrid PLL that clocks the write path of a 6400 MT/s DDR PHY. It multiplies a 400 MHz reference by an integer N from 6 to 10, so its output covers 2.4 to 4.0 GHz, with a loop bandwidth of 10 MHz. It is designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V, as a pre-layout design.

The proportional path is a sample-reset filter. A PFD drives a differential charge pump onto one of two pairs of sample capacitors. The pair that sampled the last phase error is switched onto a transconductor for the next reference period while the other pair is reset by charge sharing, so the oscillator sees a staircase control current with no ripple pole. The integral path is digital. A sampling flop decides early or late at every reference edge, and a SystemVerilog accumulator at 400 MHz drives a current DAC through a first-order delta-sigma modulator. The oscillator is a three-stage current-starved ring with 16 bands.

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

Every figure below comes from the clean-clone sign-off of commit 7aff6b9 (`.ci/run`, whole `signoff run signoff/tayra.toml`), except where the source column says otherwise. Loop figures are from the transistor schematics on the ASAP7 models, model figures from the sampled model with the logic's RTL and parameters measured on the schematics at the same corner, and logic figures from the RTL closed around the model. Rows that are not met or not measured yet are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| closed loop on transistors locks at 3.2 GHz | locked | locked | not run (two-run form not built) | locked (1) | schematic, loop bench |
| reference spur | -35 dBc at most | -63.0 dBc | not run | -62.6 dBc (1) | schematic, loop bench |
| supply power in lock | 20 mW at most (tt) | 2.04 mW | | | schematic, loop bench |
| model against transistors on a 50 ps phase step | 20 % at most | 4.3 % | not run | 12.6 % (1) | model and schematic, loop bench |
| proportional gain, early against late | 10 % at most (project row) | 0.60 % | not run | 1.03 % | schematic, loop bench |
| loop gain a | 0.157 +-20 % (budget) | 0.141 | 0.086 | 0.216 | schematic, loop and model benches |
| cold start to lock, worst of 40 starts | 10 us at most | 6.23 us | 6.41 us | 6.37 us | model with RTL, model bench |
| phase error through the temperature ramps (N = 8) | 31 ps at most | 5.30 ps | 5.71 ps | 2.89 ps | model with RTL, model bench |
| band changes in the ramps | 0 | 0 | 0 | 0 | model with RTL, model bench |
| jitter peaking | 0.1 dB at most (stretch) | 0 dB | 0 dB | 0 dB | model, model bench |
| locked limit cycle, rms and largest tone | tone -35 dBc at most (project row) | 0.52 ps, -42.1 dBc | 1.05 ps, -36.8 dBc | 0.38 ps, -51.2 dBc | model, model bench |
| logic bench failures, cases, unknown outputs after reset | 0, 5 at least, 0 | 0, 15, 0 | | | RTL, logic bench |

(1) The ff loop run reached its stop, but the bench rejected it on the rounding of the printed stop time (`doc/failures/loop-stop-digits.rst`), so the sign-off counted no ff loop figure. The ff figures here are the bench's analysis of that run's records, repeated on a copy of its folder with nothing simulated again. The check is mended in a later commit.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (minutes) | 29.0 | 3.5, stopped after the preset | 30.1 (1) |
| model (minutes) | 11.9 | 12.0 | 12.3 |
| logic (minutes, no corners) | 1.7 | | |

In that sign-off the benches took 30.1 minutes (1808 s) with every bench and corner side by side, the two faults another 10.0 minutes (599 s), and the whole `.ci/run` 40.9 minutes, against the 30-minute aim. The loop bench misses its budget of 15 minutes a corner and the model bench its 6 minutes, which `signoff/pending` lists under `ci_time`. The sign-off ended SIGNOFF OPEN.

The Transistor loop, Model bench and Logic bench references in `doc/` give every figure of those benches, and the Blocks reference the block benches.

## Getting started

On a fresh machine with the chip tools installed, these two commands set up the Python environment and run the closed loop at the typical corner, printing its lock figures, and then run the tests:

```
make loop
make test
```

`make loop` takes about 30 minutes on one core. `make model` runs the model bench at the typical corner (about 12 minutes), `make logic` the logic bench (about 2 minutes), and `make fault-inverted-sampler` the whole transistor loop with the sampler's decision inverted in a patched copy, which must print locked 0. `make bench BENCH=vco` runs one block bench at the typical corner, and `CORNER=ss_0p665v_125c` selects another corner for any of them.

## Sign-off

The project needs the `signoff` command of this machine, which judges every figure against the specification's limits in `signoff/tayra.limits.toml`. `signoff run signoff/tayra.toml` runs every bench at the typical, slow and fast corners. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed, with its reason, in `signoff/pending`. CI (`.ci/run`) installs what it needs, runs `make test` and then the whole sign-off.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `pll_core.sp`, which connects them |
| `circuits/behavioural/` | behavioural stand-ins with the same ports, used to close the loop before the transistor blocks and to swap one block at a time |
| `benches/` | block testbenches in ngspice, run with `signoff sim` |
| `rtl/` | synthesisable SystemVerilog of the logic |
| `tayra/` | the sampled loop model, the loop, model and logic benches and their measurements (Python) |
| `tests/` | pytest tests, with testbenches and bench inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design manual, design review, failure notes and plots |
