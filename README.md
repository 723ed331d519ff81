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

RESULTS_TABLE

## Getting started

On a fresh machine with the chip tools installed, these two commands set up the Python environment and run the closed loop at the typical corner, printing its lock figures, and then run the tests:

```
make loop
make test
```

`make loop` takes about LOOP_MINUTES minutes on one core. `make bench BENCH=vco` runs one block bench at the typical corner, and `CORNER=ss_0p665v_125c` selects another corner.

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
