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

Every figure below comes from the clean-clone sign-off of commit 833be41 (`.ci/run`, whole `signoff run signoff/tayra.toml`). Loop, range and duty figures are from the transistor schematics on the ASAP7 models. Model figures are from the sampled model with the logic's RTL, with parameters measured on the schematics at the same corner. The jitter figure is an estimate from the schematic's ISF and device noise through the model, and logic figures are from the RTL closed around the model. Rows that are not met yet are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lowest frequency, band 0 at code 0 | 2.4 GHz at most | 1.706 GHz | 1.466 GHz | 1.996 GHz | schematic, range bench |
| highest frequency, band 15 at code 1023 | 4.0 GHz at least | 5.523 GHz | 4.622 GHz | 6.188 GHz | schematic, range bench |
| least overlap of adjacent bands | above 0 | 1132 MHz | 775 MHz | 1456 MHz | schematic, range bench |
| largest band step; band reversals | 7.5 %; 0 (project rows) | 5.92 %; 0 | 6.40 %; 0 | 4.97 %; 0 | schematic, range bench |
| least DAC span about mid code | 15 % at least (project row) | 25.0 % | 20.2 % | 27.2 % | schematic, range bench |
| fixed-code drift, -40 to 125 C | 8 % at most (project row) | 0.23 % | 3.04 % | 2.98 % | schematic, range bench |
| divider at 1.1 times the clamped ring (clamp) | divides (project row) | yes (7.14 GHz) | yes (6.23 GHz) | yes (7.78 GHz) | schematic, range bench |
| output duty over 2.4, 3.2, 4.0 GHz and ten mismatch seeds | 47 to 53 % | 49.32 to 50.90 % | 49.08 to 50.51 % | 49.45 to 51.29 % | schematic, duty bench |
| closed loop on transistors locks at 3.2 GHz | locked | locked | locked | no figure (1) | schematic, loop bench |
| reference spur | -35 dBc at most | -65.9 dBc | -64.9 dBc | (1) | schematic, loop bench |
| static phase error with the flop's 3-sigma offset | 20 ps at most | 3.85 ps | 5.66 ps | (1) | schematic, loop bench |
| supply power in lock | 20 mW at most (tt) | 2.60 mW | | | schematic, loop bench |
| model against transistors on a 50 ps phase step | 20 % at most | 10.9 % | 21.4 % (missed) | (1) | model and schematic, loop bench |
| proportional gain, early against late | 10 % at most (project row) | 2.92 % | 2.92 % | (1) | schematic, loop bench |
| loop gain a at the preset | 0.126 to 0.188 (project rows) | 0.151 | 0.153 | (1) | schematic, loop bench |
| integrated jitter, 100 kHz to 200 MHz | 4 ps at most (ss) | | 4.56 ps (missed) | | estimate, schematic through the model, jitter bench |
| cold start to lock, worst of 40 starts | 10 us at most | 6.35 us | 6.26 us | 7.31 us | model with RTL, model bench |
| phase error through the temperature ramps (N = 8) | 31 ps at most | 5.41 ps | 8.20 ps | 5.18 ps | model with RTL, model bench |
| band changes in the ramps | 0 | 0 | 0 | 0 | model with RTL, model bench |
| jitter peaking | 0.1 dB at most (stretch) | 0 dB | 0 dB | 0 dB | model, model bench |
| locked limit cycle, rms and largest tone | tone -35 dBc at most (project row) | 0.74 ps, -44.9 dBc | 1.00 ps, -40.5 dBc | 1.21 ps, -35.3 dBc | model, model bench |
| logic bench failures, cases, unknown outputs after reset | 0, 5 at least, 0 | 0, 15, 0 | | | RTL, logic bench |

The jitter estimate at ss gives the ring 1.09 ps, the control current 4.31 ps, the pump, sample capacitors and transconductor 0.55 ps, the reference path 0.19 ps and the limit cycle 0.84 ps (`doc/jitter.rst`, `doc/attempts/jitter.rst`).

(1) At ff the loop bench stopped in its run before the pump enable ("Transient op failed", `doc/failures/loop-ff-filter-operating-point.rst`), so that sign-off has no ff loop figure. The bench's decks now allow more operating-point iterations and source steps, and the failing deck then converged when rerun alone, but the whole ff loop bench has not run through the sign-off since. In the loop runs of `doc/loop.rst`, made before the gate filters, ff locked with a = 0.165, a spur of -62.2 dBc, spe_ps 3.84 and step_error_pct 14.6.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (minutes) | 30.7 | 29.1 | stopped (1) |
| range (minutes) | 6.9 | 6.8 | 6.9 |
| duty (minutes) | 3.2 | 2.8 | 4.2 |
| model (minutes) | 13.6 | 12.4 | 13.0 |
| jitter (minutes, ss only) | | 11.9 | |
| logic (minutes, no corners) | 1.7 | | |

The benches took 30.7 minutes (1844 s) side by side, against the 30-minute aim for the whole sign-off with its faults, which `signoff/pending` lists under `ci_time`. The three faults took another 25.2 minutes (1509 s), and each was caught. The whole `.ci/run` took about 58 minutes and ended SIGNOFF FAIL, on the ff loop error alone.

The Transistor loop, Range, Duty, Jitter, Model bench and Logic bench references in `doc/` give every figure of those benches, the Blocks reference the block benches, and the Crossings reference the run at the crossings of the specification's ranges.

## Getting started

On a fresh machine with the chip tools installed, these two commands set up the Python environment and run the closed loop at the typical corner, printing its lock figures, and then run the tests:

```
make loop
make test
```

`make loop` takes about 30 minutes on one core. `make model` runs the model bench at the typical corner (about 12 minutes), `make logic` the logic bench (about 2 minutes), and `make fault-inverted-sampler` the whole transistor loop with the sampler's decision inverted in a patched copy, which must print locked 0. `make bench BENCH=vco` runs one block bench at the typical corner, and `CORNER=ss_0p665v_125c` selects another corner for any of them. `make crossings` runs the block, range and duty benches at the crossings, outside CI.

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
