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
              +->| sampler |------->| integrator (SV),|-----------> | ring,   |  |
              |  +---------+        | delta-sigma     |   idac      | bands,  |  |
              |      ^              +-----------------+------------>| clamp   |  |
              |      | fb                                           +---------+  |
              |  +---------+                                                     |
              +--| divider |<----------------------------------------------------+
                 | TSPC /N |     bias: i_base, i_dac, i_gm, i_cp, v_cm
                 +---------+
```

## Results

All figures are from the schematics on the ASAP7 models. The loop figures come from the loop bench of a whole `signoff run signoff/tayra.toml` on a clean clone (`.ci/run`), and the block figures from the block benches named in `doc/blocks.rst`. Rows that are not met or not measured yet are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| closed loop on transistors locks at 3.2 GHz | locked | locked | not run (two-run form not built) | locked | schematic, loop bench |
| reference spur | -35 dBc at most | -62.1 dBc | not measured | -62.0 dBc | schematic, loop bench |
| supply power in lock | 20 mW at most (tt) | 2.04 mW | | | schematic, loop bench |
| loop gain a | 0.157 +-20 % | 0.137 | 0.076 | 0.212 | schematic, loop bench preset runs |
| phase error in the lock window, mean and worst | +-31 ps | -5.2, 6.4 ps | | -5.6, 7.3 ps | schematic, loop bench |
| oscillator at band 8 and 0.6 mA | | 3.248 GHz | 2.919 GHz | 3.327 GHz | schematic, vco bench |
| oscillator range at tt over bands and DAC span | 1.7 to 5.7 GHz (budget) | 1.68 to 5.61 GHz | | | schematic, scratch decks of the vco bench |
| proportional gain | 37.7 nA/ps (tt target) | 38.0 | 20.8 | 66.8 | schematic, prop bench |

The static phase error, duty cycle, jitter, range, cold start, temperature ramps, model agreement and the logic's rows have no bench yet.

## Getting started

On a fresh machine with the chip tools installed, these two commands set up the Python environment and run the closed loop at the typical corner, printing its lock figures, and then run the tests:

```
make loop
make test
```

`make loop` takes about 20 minutes on one core. `make bench BENCH=vco` runs one block bench at the typical corner, and `CORNER=ss_0p665v_125c` selects another corner.

## Sign-off

The project needs the `signoff` command of this machine, which judges every figure against the specification's limits in `signoff/tayra.limits.toml`. `signoff run signoff/tayra.toml` runs every bench at the typical, slow and fast corners. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed, with its reason, in `signoff/pending`. CI (`.ci/run`) installs what it needs, runs `make test` and then the whole sign-off.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `pll_core.sp`, which connects them |
| `circuits/behavioural/` | behavioural stand-ins with the same ports, used to close the loop before the transistor blocks and to swap one block at a time |
| `benches/` | block testbenches in ngspice, run with `signoff sim` |
| `rtl/` | synthesisable SystemVerilog of the logic |
| `tayra/` | the loop bench and its measurements (Python) |
| `tests/` | pytest tests, with bench inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design manual, design review, failure notes and plots |
