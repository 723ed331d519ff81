import json
import random
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tayra.model import (
    F_REF, FINAL_STEP, GAINS, GEAR_RUN, QUIET_FULL, T_REF, Integrator, Loop, ModelError, Parameters, Plant, Tuning,
    balance_code, jitter_transfer, largest_tone, limit_cycle, loop_gain, peaking_db, tone_ratio, transfer, transfer_peak,
)

ROOT = Path(__file__).resolve().parent.parent
F0 = 8 * F_REF


def parameters(a=0.15, d=0.0, linear=1e-9, e_pfd=0.0, offset=0.0, kp_early=None, kp_late=None, high=0.5,
               tuning=None):
    kp = a * F0 / T_REF
    return Parameters(tuning or Tuning.local(F0, 512, 1e6), kp_early or kp, kp_late or kp, linear, e_pfd, d, offset, high)


def errors_of(plant, updates, band=0, code=512, pump=True):
    return np.array([plant.update(band, code, pump).error for _ in range(updates)])


# linear loop

@pytest.mark.parametrize("a", [0.1, 0.3])
def test_linear_decay(a):
    plant = Plant(parameters(a), 8, 25, 1e-12)
    errors = errors_of(plant, 12)
    expected = 1e-12 * (1 - a) ** np.arange(12)
    assert np.allclose(errors, expected, rtol=1e-3, atol=0)
    assert loop_gain(plant.parameters, F0) == pytest.approx(a)


def test_delay_share():
    a, d = 0.4, 0.3
    plant = Plant(parameters(a, d), 8, 25, 1e-12)
    errors = errors_of(plant, 12)
    expected = [1e-12, 1e-12 * (1 - a * (1 - d))]
    for _ in range(10):
        expected.append(expected[-1] - a * ((1 - d) * expected[-1] + d * expected[-2]))
    assert np.allclose(errors, expected, rtol=1e-3, atol=1e-18)


def test_gain_per_side():
    late, early = 2e18, 5e18
    tuning = Tuning.local(F0, 512, 1e6)
    for kp_early, kp_late in ((early, late), (late, early)):
        p = parameters(kp_early=kp_early, kp_late=kp_late, e_pfd=3e-12, linear=100e-12, tuning=tuning)

        def frequency(error):
            return Plant(p, 8, 25, error).update(0, 512, True).frequency - F0

        assert frequency(13e-12) == pytest.approx(kp_late * 10e-12)
        assert frequency(-7e-12) == pytest.approx(-kp_early * 10e-12)
        assert frequency(503e-12) == pytest.approx(kp_late * 100e-12)
        assert frequency(-497e-12) == pytest.approx(-kp_early * 100e-12)
        assert Plant(p, 8, 25, 13e-12).update(0, 512, False).frequency == pytest.approx(F0)
        assert loop_gain(p, F0) == pytest.approx(T_REF * 3.5e18 / F0)


# pfd range and sampler window

@pytest.mark.parametrize("ratio, sign", [(0.9, 1), (1.1, -1), (0.6, 1), (1.6, -1)])
def test_pfd_holds_through_slips(ratio, sign):
    p = parameters(0.15, linear=500e-12, tuning=Tuning.local(F0 * ratio, 512, 1e6))
    plant = Plant(p, 8, 25, 0.0)
    updates = [plant.update(0, 512, True) for _ in range(300)]
    errors = np.array([update.error for update in updates])
    pull = np.array([update.frequency for update in updates]) - F0 * ratio
    rises = sum(level == 1 for update in updates for _, level in update.feedback)

    # the loop does slip, by many feedback edges
    assert abs(rises - 300) > 20
    assert np.all(sign * errors[1:] > 0)
    assert np.all(sign * pull[1:] > 0)
    assert np.all(np.abs(errors) <= T_REF)


def test_feedback_transitions():
    p = parameters(0.15, linear=500e-12, high=0.4, tuning=Tuning.local(F0 * 1.3, 512, 1e6))
    plant = Plant(p, 10, 25, -100e-12)
    updates = [plant.update(0, 512, True) for _ in range(200)]
    assert updates[0].feedback[0] == (0.0, 1)

    levels = [level for update in updates for _, level in update.feedback]
    assert all(first != second for first, second in zip(levels, levels[1:]))
    for update in updates:
        times = [time for time, _ in update.feedback]
        assert all(0 <= time < T_REF for time in times)
        assert times == sorted(times)
    rises = levels.count(1)
    expected = sum(update.frequency for update in updates) * T_REF / 10
    assert abs(rises - expected) <= 1.5


@pytest.mark.parametrize("error, early", [
    (0.40, False), (0.55, False),     # late side, low time 0.6 T
    (0.65, True),                     # beyond the low time the feedback is high again
    (-0.35, True), (-0.45, False),    # early side, high time 0.4 T
])
def test_sampler_window(error, early):
    plant = Plant(parameters(0.15, high=0.4), 8, 25, error * T_REF)
    assert plant.update(0, 512, False).early == early


def test_sampler_offset_sign():
    # a positive offset is a late feedback edge that still reads early
    assert Plant(parameters(offset=5e-12), 8, 25, 3e-12).update(0, 512, False).early
    assert not Plant(parameters(offset=-5e-12), 8, 25, -3e-12).update(0, 512, False).early
    assert not Plant(parameters(offset=5e-12), 8, 25, 7e-12).update(0, 512, False).early
    assert Plant(parameters(offset=-5e-12), 8, 25, -7e-12).update(0, 512, False).early


# tuning

def test_dac_superposition_and_bit_order():
    step = 1e-4
    sane = Tuning(3e9, [step * 2**bit for bit in range(10)], [1.07**band for band in range(16)], 4)
    reversed_bits = Tuning(3e9, [step * 2 ** (9 - bit) for bit in range(10)], sane.band_ratios, 4)

    codes = np.arange(1024)
    sane_curve = np.array([sane.frequency(4, code, 25) for code in codes])
    reversed_curve = np.array([reversed_bits.frequency(4, code, 25) for code in codes])
    assert np.all(np.diff(sane_curve) > 0)
    assert np.any(np.diff(reversed_curve) < 0)
    assert reversed_bits.frequency(4, 1, 25) > reversed_bits.frequency(4, 2, 25)

    assert sane.frequency(4, 5, 25) == pytest.approx(3e9 * (1 + step * 5))
    assert reversed_bits.frequency(4, 3, 25) == pytest.approx(3e9 * (1 + step * 768))
    assert sane.frequency(6, 0, 25) == pytest.approx(3e9 * 1.07**2)
    middle = 0.75 * reversed_bits.frequency(4, 2, 25) + 0.25 * reversed_bits.frequency(4, 3, 25)
    assert reversed_bits.frequency(4, 2.25, 25) == pytest.approx(middle)


def test_temperature_factor():
    tuning = Tuning(3e9, [1e-4] * 10, [1.0] * 16, 0, [-40, 25, 125], [1.04, 1.0, 0.97])
    assert tuning.frequency(0, 0, -40) == pytest.approx(3.12e9)
    assert tuning.frequency(0, 0, 75) == pytest.approx(3e9 * 0.985)
    assert tuning.frequency(0, 0, -7.5) == pytest.approx(3e9 * 1.02)
    with pytest.raises(ModelError):
        tuning.frequency(0, 0, 130)


def test_local_tuning():
    tuning = Tuning.local(3.2e9, 596, 0.9e6)
    assert tuning.frequency(3, 596, -40) == pytest.approx(3.2e9)
    assert tuning.frequency(11, 600.5, 125) == pytest.approx(3.2e9 + 4.5 * 0.9e6)
    assert balance_code(tuning, 0, 8, 25) == pytest.approx(596)


@pytest.mark.parametrize("call", [
    lambda t: t.frequency(0, 1024, 25), lambda t: t.frequency(0, -1, 25), lambda t: t.frequency(16, 0, 25),
])
def test_tuning_outside_range(call):
    with pytest.raises(ModelError):
        call(Tuning.local(3.2e9, 596, 0.9e6))


# integrator

def test_late_raises_code_within_latency():
    for held_early, sign in ((False, 1), (True, -1)):
        integrator = Integrator(512, 0, early=not held_early, gain_floor=0)
        codes = [integrator.clock(held_early) for _ in range(4)]
        # the synchroniser still holds the opposite decision for two updates
        assert codes == [512 - sign, 512 - 2 * sign, 512 - sign, 512]

        # with the gain schedule the update that sees the first reversal still moves by 1 LSB, and the next one
        # steps down and moves by 1/4 LSB, with no jump
        integrator = Integrator(512, 0, early=not held_early)
        moves = []
        for _ in range(4):
            before = integrator.accumulator
            integrator.clock(held_early)
            moves.append(integrator.accumulator - before)
        assert moves == [-64 * sign, -64 * sign, 64 * sign, 16 * sign]
        assert integrator.gain_step == 1


@pytest.mark.parametrize("error, sign", [(40e-12, 1), (-40e-12, -1)])
def test_loop_moves_code_towards_balance(error, sign):
    p = parameters(0.15, linear=500e-12)
    result = Loop(p, 8, 0, 512, error, 25).run(3)
    assert list(result["code"]) == [512, 512 + sign, 512 + 2 * sign]


def test_gain_schedule():
    integrator = Integrator(512, 0, early=False)
    decisions = [0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0, 1, 1]
    steps, moves = [], []
    for decision in decisions:
        before = integrator.accumulator
        integrator.clock(bool(decision))
        steps.append(integrator.gain_step)
        moves.append(integrator.accumulator - before)
    # each reversal reaches the accumulator two updates after the input, and its step-down one update later
    assert steps == [0, 0, 0, 0, 0, 1, 1, 1, 2, 2, 2, 3, 3, 4]
    # the first step-down moves by 1/4 LSB, turning points 33024, 32928 and 32980 give the midpoints 32976 and
    # 32954, and the step-down to the final step moves by its gain from 32956
    assert moves == [64, 64, 64, 64, -64, -16, -16, 16, 32, 4, -4, -22, 2, 1]
    assert integrator.turn == 32954
    assert GAINS == (64, 16, 4, 2, 1) and FINAL_STEP == 4


def test_step_down_midpoint_truncates():
    integrator = Integrator(512, 1, early=False)
    integrator.clock(False)
    integrator.turn = 32001
    integrator.turn_valid = True
    integrator.accumulator = 32800
    integrator.clock(True)
    integrator.clock(True)
    assert (integrator.gain_step, integrator.accumulator) == (1, 32832)
    integrator.clock(True)
    assert (integrator.gain_step, integrator.accumulator, integrator.turn_new) == (1, 32816, 32832)
    integrator.clock(True)
    assert (integrator.gain_step, integrator.accumulator) == (2, 32416)
    assert integrator.turn == 32832


def test_first_step_down_has_no_jump():
    # no turning point since the start, so the step-down moves by 1/16 LSB and records the first one
    integrator = Integrator(512, 1, early=False)
    integrator.clock(False)
    integrator.turn = 32001
    integrator.accumulator = 32800
    integrator.clock(True)
    integrator.clock(True)
    integrator.clock(True)
    integrator.clock(True)
    assert (integrator.gain_step, integrator.accumulator, integrator.turn, integrator.turn_valid) == (2, 32812, 32832, True)


def test_reversal_after_an_irregular_count():
    # a reversal seen at the irregular update or 63 after it is blocked, and one 64 or more after it is skipped,
    # because the irregular count blocks the next reversal however late it comes; the one after that counts
    for quiet in (0, 10, 63, 64, 150):
        integrator = Integrator(512, 0, early=False)
        # the count is irregular at update 0, and the early decision given at update quiet - 2 is seen at quiet
        for update in range(-3, quiet + 2):
            integrator.clock(update >= quiet - 2, regular=update != 0)
        assert (integrator.gain_step, integrator.turn_valid) == (0, False), f"reversal {quiet} updates after an irregular count"
        assert integrator.skip == (quiet < 64)
        for update in range(100 + 4):
            integrator.clock(update < 100)
        assert (integrator.gain_step, integrator.skip) == (0 if quiet < 64 else 1, False)


def test_irregular_count_after_reversal_keeps_gain():
    # a sudden phase hit shows in the registered count one update after the reversal it turned, so the reversal
    # is not confirmed, its turning point is dropped, and the quiet count starts again
    integrator = Integrator(512, 0, early=False)
    for update in range(5):
        integrator.clock(update >= 2)
    assert (integrator.gain_step, integrator.pending) == (0, True)
    integrator.clock(True, regular=False)
    assert (integrator.gain_step, integrator.pending, integrator.turn_valid, integrator.quiet, integrator.skip) == (0, False, False, 0, True)
    for update in range(6):
        integrator.clock(update >= 2)
    assert (integrator.gain_step, integrator.pending, integrator.skip) == (0, False, True)

    # the slip's other turn, 100 updates after a reversal dropped in this way, is skipped, and the next counts
    integrator = Integrator(512, 0, early=False)
    for update in range(5):
        integrator.clock(update >= 2)
    integrator.clock(True, regular=False)
    for update in range(100 + 3):
        integrator.clock(update < 100)
    assert (integrator.gain_step, integrator.pending, integrator.skip) == (0, False, False)
    for update in range(3 + 4):
        integrator.clock(update >= 3)
    assert (integrator.gain_step, integrator.skip) == (1, False)


def test_blocked_reversal_blocks_the_next():
    integrator = Integrator(512, 0, early=False)
    decision = False

    def reverse(hold, irregular=False):
        # the decision turns after hold updates, the update that sees it may carry an irregular count, and the
        # next one takes the step-down
        nonlocal decision
        for _ in range(hold):
            integrator.clock(decision)
        decision = not decision
        integrator.clock(decision)
        integrator.clock(decision)
        integrator.clock(decision, regular=not irregular)
        integrator.clock(decision)
        return integrator.gain_step, integrator.skip

    # counted, blocked, skipped 80 updates on, counted
    assert [reverse(4), reverse(80, True), reverse(80), reverse(3)] == [(1, False), (1, True), (1, False), (2, False)]

    # two blocked reversals in one slip skip only the next
    assert [reverse(3, True), reverse(5), reverse(80), reverse(3)] == [(2, True), (2, True), (2, False), (3, False)]

    # restart clears the flag
    assert reverse(3, True) == (3, True)
    integrator.clock(decision, restart=True)
    assert (integrator.gain_step, integrator.skip) == (0, False)
    assert reverse(80) == (1, False)


def test_gear_up_after_the_run():
    # from step 4, decision GEAR_RUN of a one-sided run takes K_i to step 2, and the next step-down has no jump
    integrator = Integrator(512, 0, early=False)
    for decision in [1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0]:
        integrator.clock(bool(decision))
    assert integrator.gain_step == 4
    # the last update saw the last reversal, decision 1 of the run
    assert integrator.run == 1
    for _ in range(GEAR_RUN - 2):
        integrator.clock(False)
    assert integrator.gain_step == 4
    before = integrator.accumulator
    integrator.clock(False)
    assert (integrator.gain_step, integrator.accumulator - before, integrator.turn_valid) == (2, 4, False)
    for _ in range(3 * GEAR_RUN):
        integrator.clock(False)
    assert integrator.gain_step == 2
    moves = []
    for decision in [1, 1, 1, 1, 1, 0, 0, 0, 0]:
        before = integrator.accumulator
        integrator.clock(bool(decision))
        moves.append(integrator.accumulator - before)
    # neither step-down jumps, the first after the gear-up and the one to the final step
    assert integrator.gain_step == 4
    assert moves == [4, 4, -4, -2, -2, -2, -2, 2, 1]

    # at step 2 the run is no gear-up
    integrator = Integrator(512, 0, early=False, gain_floor=2)
    for decision in [1, 1, 1, 0, 0, 0, 1, 1, 1]:
        integrator.clock(bool(decision))
    assert integrator.gain_step == 2 and integrator.turn_valid
    for _ in range(3 * GEAR_RUN):
        integrator.clock(True)
    assert integrator.gain_step == 2 and integrator.turn_valid


def test_first_decision_after_reset_is_no_reversal():
    # the synchroniser's reset value (late) is not a decision, so an early start keeps K_i at 1 LSB
    integrator = Integrator(512, 0, early=None)
    codes = [integrator.clock(True) for _ in range(6)]
    assert codes == [513, 514, 513, 512, 511, 510]
    assert integrator.gain_step == 0
    for _ in range(3):
        integrator.clock(False)
    assert integrator.gain_step == 0
    integrator.clock(False)
    assert integrator.gain_step == 1


@pytest.mark.parametrize("floor", range(FINAL_STEP + 1))
def test_gain_floor_and_restart(floor):
    integrator = Integrator(512, 0, early=False, gain_floor=floor)
    for decision in [1, 0] * 6:
        integrator.clock(bool(decision))
    assert integrator.gain_step == floor
    integrator.clock(True, restart=True)
    assert integrator.gain_step == 0


def test_hold_load_and_rails():
    integrator = Integrator(1022, 0, early=False)
    codes = [integrator.clock(False) for _ in range(4)]
    assert codes == [1023, 1023, 1023, 1023]
    integrator.clock(False, enable=False)
    assert integrator.code == 1023
    assert integrator.clock(True, load=True, preset=1) == 1
    integrator = Integrator(1, 0, early=True)
    assert [integrator.clock(True) for _ in range(3)] == [0, 0, 0]


def test_delta_sigma_mean():
    integrator = Integrator(100, FINAL_STEP, early=False)
    integrator.accumulator = (100 << 6) + 16
    codes = [integrator.clock(False, enable=False) for _ in range(64)]
    assert np.mean(codes) == pytest.approx(100.25)


def twin_stimulus(updates: int, seed: int) -> list[int]:
    """Words of early, enable, restart, load, regular, gain_floor[2:0] and preset[9:0], one an update.

    Decisions turn at random or are held for runs of 150 to 450 updates, the count is irregular in bursts of one
    to five updates, and the floor moves over every step with the final step the most common."""
    chooser = random.Random(seed)
    words, early, floor, held, irregular = [], 1, FINAL_STEP, 0, 0
    for _ in range(updates):
        if held:
            held -= 1
        elif chooser.random() < 0.004:
            held = chooser.randrange(150, 450)
        elif chooser.random() < 0.2:
            early ^= 1
        if irregular:
            irregular -= 1
        elif chooser.random() < 0.004:
            irregular = chooser.randrange(1, 6)
        if chooser.random() < 0.003:
            floor = chooser.choice([0, 1, 2, 3, 3, 4, 4, 4])
        enable = int(chooser.random() > 0.02)
        restart = int(chooser.random() < 0.002)
        load = int(chooser.random() < 0.002)
        preset = chooser.choice([0, 1, 2, 511, 1021, 1022, 1023, chooser.randrange(1024)])
        regular = int(irregular == 0)
        words.append(early << 17 | enable << 16 | restart << 15 | load << 14 | regular << 13 | floor << 10 | preset)
    return words


def test_integrator_matches_rtl(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) not found on PATH")

    # a run of the decisions with restarts, loads near the rails, holds, slips, long runs and floor changes
    words = twin_stimulus(40000, 7)
    stimulus = tmp_path / "stimulus.hex"
    stimulus.write_text("\n".join(f"{word:05x}" for word in words) + "\n")

    compiled = tmp_path / "twin.vvp"
    build = subprocess.run([iverilog, "-g2012", "-o", str(compiled), str(ROOT / "rtl" / "tayra_integrator.sv"),
                            str(ROOT / "tests" / "cases" / "integrator_twin.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([vvp, "-n", str(compiled), f"+stimulus={stimulus}", f"+updates={len(words)}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    rtl = [tuple(int(value) for value in line.split()[3::2]) for line in run.stdout.splitlines()
           if line.startswith("update ")]
    assert len(rtl) == len(words)

    # every register of the twin after each update, and the events that the run must contain
    twin = Integrator(512, 0, early=None)
    events = {"gear-up": 0, "step-down with jump": 0, "step-down without jump": 0, "reversal in a slip": 0,
              "reversal skipped after a slip": 0, "reversal dropped at its confirmation": 0}
    floors = set()
    for index, word in enumerate(words):
        early, enable, restart, load, regular = (bool(word >> bit & 1) for bit in (17, 16, 15, 14, 13))
        twin.gain_floor = word >> 10 & 7
        floors.add(twin.gain_floor)
        step, turn_valid = twin.gain_step, twin.turn_valid
        reversal = enable and twin.seen and twin.synced != twin.last
        if twin.pending and enable and not regular and not restart:
            events["reversal dropped at its confirmation"] += 1
        if reversal and not restart and step < twin.gain_floor:
            if not (twin.quiet == QUIET_FULL and regular):
                events["reversal in a slip"] += 1
            elif twin.skip:
                events["reversal skipped after a slip"] += 1
        twin.clock(early, enable=enable, restart=restart, load=load, preset=word & 1023, regular=regular)
        if not restart and step > 2 and twin.gain_step == 2 and twin.gain_floor >= step:
            events["gear-up"] += 1
        if not restart and twin.gain_step == step + 1:
            jump = turn_valid and twin.gain_step != FINAL_STEP
            events["step-down with jump" if jump else "step-down without jump"] += 1
        state = (twin.code, twin.gain_step, twin.accumulator, twin.turn, int(twin.turn_valid), twin.residue, twin.quiet,
                 twin.run, int(twin.skip), int(twin.pending), twin.turn_new)
        assert state == rtl[index], f"update {index}: twin {state}, RTL {rtl[index]}"
    print("events", events, "floors", sorted(floors))
    assert floors == set(range(FINAL_STEP + 1))
    assert all(count >= 5 for count in events.values()), events


# closed loop

def test_bang_bang_limit_cycle():
    """Integral path alone at 1 LSB, with a = 1 and d = 0.

    With a = 1 the error after update k is set by the code alone, e(k+1) = -T (F(C_k) - f0) / f0,
    so the sampler reads the sign of C* - C_(k-1), where C* = 596.5 is the balance. The
    accumulator uses that decision two updates later, which closes a loop of three updates
    from a code to the next code that it moves:
    C(k+1) = C(k) + sign(C* - C(k-3)). Worked from 597, the code climbs to 600 before the first
    decision that it is high arrives, falls to 593, and repeats 600, 599, ..., 593, 594, ..., 599:
    period 14 updates, 7 LSB peak to peak. At 1 MHz a code and T/f0 = 2.5 ns / 3.2 GHz, the
    error swings by 7 x 0.78125 ps = 5.469 ps peak to peak, with rms 0.78125 ps x sqrt(59.5 / 14)
    = 1.6106 ps about its mean."""
    p = parameters(1.0, tuning=Tuning.local(F0, 596.5, 1e6))
    result = Loop(p, 8, 0, 596, 0.0, 25, gain_step=0, gain_floor=0).run(400)
    codes, errors = result["code"][-196:], result["error"][-196:]
    assert codes.min() == 593 and codes.max() == 600
    assert np.ptp(errors) == pytest.approx(5.469e-12, rel=5e-3)
    assert np.all(result["gain_step"] == 0)

    cycle = limit_cycle(p, 8, 0, 25, code=596, updates=14 * 500, settle=406, gain_step=0)
    assert cycle["rms_ps"] == pytest.approx(1.6106, rel=5e-3)
    assert cycle["tone_hz"] == pytest.approx(F_REF / 14, abs=F_REF / (14 * 500))

    # the tone is the fundamental of the triangle of codes above, in the sideband formula
    sequence = np.array([600, 599, 598, 597, 596, 595, 594, 593, 594, 595, 596, 597, 598, 599]) - 596.5
    fundamental = 2 * abs(np.sum(sequence * np.exp(-2j * np.pi * np.arange(14) / 14))) / 14 * 0.78125e-12
    assert cycle["tone_dbc"] == pytest.approx(20 * np.log10(np.pi * F0 * fundamental), abs=0.1)


@pytest.mark.parametrize("a, step_3_at, final_at", [(0.137, 67, 102), (0.212, 53, 85), (0.076, 83, 114)])
def test_gain_schedule_settles_at_balance(a, step_3_at, final_at):
    # 0.94 MHz a code, balance between codes, start 50 ps late with the code 4 LSB low
    p = parameters(a, 0.08, linear=400e-12, tuning=Tuning.local(F0, 512.37, 0.94e6))
    balance = balance_code(p.tuning, 0, 8, 25)
    result = Loop(p, 8, 0, round(balance) - 4, 50e-12, 25).run(300)
    steps = result["gain_step"]
    reached = int(np.flatnonzero(steps == FINAL_STEP)[0])
    print(f"a = {a}: gain step 3 at update {int(np.flatnonzero(steps == 3)[0])}, step 4 at {reached}")
    assert int(np.flatnonzero(steps == 3)[0]) == step_3_at
    assert reached == final_at
    assert np.all(steps[reached:] == FINAL_STEP)
    assert abs(np.mean(result["code"][200:]) - balance) < 0.1


def test_largest_tone():
    k = np.arange(4096)
    small = 0.3e-12 * np.sin(2 * np.pi * 21.3e6 / F_REF * k)
    large = 1e-12 * np.sin(2 * np.pi * 3.37e6 / F_REF * k + 0.4)
    for first, second, frequency in ((small, large, 3.37e6), (large, small, 3.37e6)):
        dbc, found = largest_tone(first + second + 5e-12, F_REF, F0)
        assert dbc == pytest.approx(20 * np.log10(np.pi * F0 * 1e-12), abs=0.05)
        assert found == pytest.approx(frequency, abs=F_REF / 4096)


@pytest.mark.parametrize("errors", [np.zeros(10), np.full(100, np.nan), np.zeros((10, 10))])
def test_largest_tone_bad_input(errors):
    with pytest.raises(ModelError):
        largest_tone(errors, F_REF, F0)


@pytest.mark.parametrize("a, expected", [(0.2, 0.0), (1.2, 20 * np.log10(1.5)), (1.5, 20 * np.log10(3))])
def test_first_order_peaking(a, expected):
    # H = a / (z - 1 + a), largest at z = 1 for a < 1 and at z = -1 (f_ref/2) above
    assert peaking_db(parameters(a), F0) == pytest.approx(expected, abs=1e-6)


def test_transfer_matches_step_response():
    a, d, step = 0.4, 0.3, 1e-13
    p = parameters(a, d)
    errors = errors_of(Plant(p, 8, 25, step), 300)
    for frequency in (3e6, 41e6, 170e6):
        z = np.exp(2j * np.pi * frequency * T_REF)
        measured = np.sum(errors * z ** -np.arange(300))
        expected = step * (1 - transfer(p, F0, [frequency])[0]) / (1 - 1 / z)
        assert abs(measured - expected) < 2e-3 * abs(expected)


def test_reference_phase_moves_the_error_and_the_edges():
    # pump off and the tuning at N f_ref, so only the reference's step of 10 ps at update 5 moves the error
    p = parameters(offset=0.0)
    plant = Plant(p, 8, 25, 3e-12, reference=lambda index: 10e-12 if index >= 5 else 0.0)
    updates = [plant.update(0, 512, False) for _ in range(8)]
    errors = [update.error for update in updates]
    assert errors[:5] == pytest.approx([3e-12] * 5, abs=1e-18)
    assert errors[5:] == pytest.approx([-7e-12] * 3, abs=1e-18)
    assert [update.early for update in updates] == [False] * 5 + [True] * 3
    # update 4's period lasts T + 10 ps and holds two rises, and from update 5 on each rise comes 7 ps before the next edge
    rises = [[time for time, level in update.feedback if level == 1] for update in updates[4:7]]
    assert rises == [pytest.approx([3e-12, T_REF + 3e-12], abs=1e-18)] + [pytest.approx([T_REF - 7e-12], abs=1e-18)] * 2


def test_reference_phase_refuses_garbage():
    with pytest.raises(ModelError):
        Plant(parameters(), 8, 25, 0.0, reference=lambda index: float("nan"))
    plant = Plant(parameters(), 8, 25, 0.0, reference=lambda index: "late" if index else 0.0)
    with pytest.raises(ModelError):
        plant.update(0, 512, False)


PEAKING_GRID = np.array([1, 5, 10, 20, 40, 60, 65.7, 65.8, 70, 100, 150]) * 1e6


@pytest.mark.parametrize("a, d, peak_db, peak_mhz", [(0.9, 0.4, 2.386, 65.8), (0.15, 0.0, -0.040, 1.0)])
def test_held_integrator_transfer_matches_the_closed_form(a, d, peak_db, peak_mhz):
    # a = 0.9, d = 0.4 peaks by 2.386 dB at 65.75 MHz, and the first-order loop at a = 0.15 does not peak
    p = parameters(a, d)
    measured = jitter_transfer(p, 8, 0, 25, PEAKING_GRID, 10e-12, code=512, integrate=False)
    expected = transfer(p, F0, PEAKING_GRID)
    assert np.max(np.abs(measured["transfer"] - expected) / np.abs(expected)) < 1e-3
    assert peaking_db(p, F0) == pytest.approx(max(peak_db, 0.0), abs=0.001)
    found_db, found_hz = transfer_peak(PEAKING_GRID, measured["transfer"])
    assert found_db == pytest.approx(peak_db, abs=0.002)
    assert found_hz == pytest.approx(peak_mhz * 1e6)
    assert measured["gear_ups"] == 0


def test_integrator_lifts_the_transfer_below_the_bandwidth():
    # the same loop with and without its integrator, which the held run would not show
    p = parameters(0.15, 0.1, linear=400e-12, tuning=Tuning.local(F0, 512.37, 0.94e6))
    grid = np.array([2e6, 5e6, 40e6])
    held = np.abs(jitter_transfer(p, 8, 0, 25, grid, 5e-12, code=512, integrate=False)["transfer"])
    moving = np.abs(jitter_transfer(p, 8, 0, 25, grid, 5e-12, integrate=True)["transfer"])
    assert np.all(held[:2] < 1)
    assert np.all(moving[:2] > held[:2] * 1.05)
    assert moving[2] == pytest.approx(held[2], rel=0.05)


@pytest.mark.parametrize("call", [
    lambda p: jitter_transfer(p, 8, 0, 25, [1.23456e6], 5e-12, code=512),
    lambda p: jitter_transfer(p, 8, 0, 25, [200e6], 5e-12, code=512),
    lambda p: jitter_transfer(p, 8, 0, 25, [], 5e-12, code=512),
    lambda p: jitter_transfer(p, 8, 0, 25, ["5e6"], 5e-12, code=512),
    lambda p: jitter_transfer(p, 8, 0, 25, [5e6], float("nan"), code=512),
    lambda p: jitter_transfer(p, 8, 0, 25, [5e6], 0.0, code=512),
    lambda p: jitter_transfer(p, 8, 0, 25, [5e6], 1e-9, code=512),
])
def test_jitter_transfer_refuses_garbled_input(call):
    with pytest.raises(ModelError):
        call(parameters())


def test_tone_ratio_known_answer_in_either_order():
    k = np.arange(4000)
    phase = 2 * np.pi * 3.5e6 * T_REF * k
    reference = 2e-12 * np.sin(phase) + 1e-12
    output = 1e-12 * np.sin(phase - 0.3) + 0.2e-12 * np.sin(7 * phase) - 4e-12
    assert tone_ratio(output, reference, 3.5e6) == pytest.approx(0.5 * np.exp(-0.3j), abs=1e-9)
    assert tone_ratio(reference, output, 3.5e6) == pytest.approx(2 * np.exp(0.3j), abs=1e-9)


@pytest.mark.parametrize("output, reference, frequency", [
    (np.ones(4000), np.ones(3999), 3.5e6),
    (np.full(4000, np.nan), np.sin(np.arange(4000)), 3.5e6),
    (np.sin(np.arange(4000)), np.sin(np.arange(4000)), 3.45678e6),
    (np.sin(np.arange(4000)), np.zeros(4000), 3.5e6),
    (np.zeros((2, 4000)), np.zeros((2, 4000)), 3.5e6),
])
def test_tone_ratio_refuses_garbled_input(output, reference, frequency):
    with pytest.raises(ModelError):
        tone_ratio(output, reference, frequency)


def test_transfer_peak_in_either_order_and_below_0_db():
    frequencies = [1e6, 3.5e6, 10e6]
    transfers = [1.0, 1.2 * np.exp(0.4j), 0.7]
    for order in (slice(None), slice(None, None, -1)):
        found_db, found_hz = transfer_peak(np.array(frequencies)[order], np.array(transfers)[order])
        assert found_db == pytest.approx(20 * np.log10(1.2))
        assert found_hz == 3.5e6
    assert transfer_peak([1e6, 10e6], [0.9, 0.5]) == pytest.approx((20 * np.log10(0.9), 1e6))
    for frequencies, transfers in (([], []), ([1e6], [1.0, 2.0]), ([1e6], [np.nan]), ([1e6], [0.0])):
        with pytest.raises(ModelError):
            transfer_peak(frequencies, transfers)


def test_loop_arrays():
    result = Loop(parameters(0.15, linear=500e-12), 8, 0, 512, 20e-12, 25).run(50)
    assert set(result) == {"error", "early", "code", "gain_step", "frequency"}
    assert all(len(values) == 50 for values in result.values())


# parameters as json

def test_json_round_trip():
    p = parameters(0.137, 0.08, 572e-12, 2.4e-12, -1e-12, kp_early=1.7e18, kp_late=1.9e18, high=0.4,
                   tuning=Tuning(3e9, [1e-4 * 2**bit for bit in range(10)], [1.07**band for band in range(16)], 7,
                                 [-40, 25, 125], [1.03, 1.0, 0.98]))
    assert Parameters.from_json(p.to_json()) == p
    assert json.loads(p.to_json())["tuning"]["dac_band"] == 7


@pytest.mark.parametrize("change", [
    lambda data: data.pop("kp_late"),
    lambda data: data["tuning"].pop("bit_steps"),
    lambda data: data.update(d="0.05"),
    lambda data: data.update(linear=None),
    lambda data: data.update(speed=1),
    lambda data: data["tuning"].update(bit_steps=[1e-4] * 9),
    lambda data: data["tuning"].update(dac_band=16),
    lambda data: data["tuning"].update(temperatures=[125, -40], temperature_factors=[1, 1]),
])
def test_json_missing_or_garbled(change):
    data = json.loads(parameters().to_json())
    change(data)
    with pytest.raises(ModelError):
        Parameters.from_json(json.dumps(data))


@pytest.mark.parametrize("text", ["", "{", "[]", '{"tuning": 1}', "NaN"])
def test_json_not_parameters(text):
    with pytest.raises(ModelError):
        Parameters.from_json(text)


# tunings and inputs

class Scaled:
    def frequency(self, band, code, temperature):
        return 1.01 * F0


def test_other_tuning_runs_but_is_not_written():
    p = parameters()
    p.tuning = Scaled()
    assert Plant(p, 8, 25, 0.0).update(0, 512, False).frequency == pytest.approx(1.01 * F0)
    with pytest.raises(ModelError):
        p.to_json()


@pytest.mark.parametrize("call", [
    lambda p: Plant(p, 5, 25, 0.0),
    lambda p: Plant(p, 11, 25, 0.0),
    lambda p: Plant(p, 8, 25, T_REF),
    lambda p: Plant(p, 8, 25, 0.0).update(0, 512, False, temperature=130),
    lambda p: balance_code(p.tuning, 0, 10, 25),
    lambda p: limit_cycle(p, 8, 0, 25, updates=32, settle=0),
])
def test_model_inputs_outside_range(call):
    p = parameters(tuning=Tuning(F0, [1e-4 * 2**bit for bit in range(10)], [1.0] * 16, 0, [-40, 125], [1.0, 1.0]))
    with pytest.raises(ModelError):
        call(p)


def test_anchored_dac_exact_at_its_codes_with_the_bits_shape_between():
    steps = [1e-4 * 2**bit for bit in range(10)]
    anchors = [0, 31, 32, 1023]
    shares = [1.0, 1.004, 1.0045, 1.15]
    tuning = Tuning(3e9, steps, [1.0] * 16, 0, dac_codes=anchors, dac_shares=shares)
    for code, share in zip(anchors, shares):
        assert tuning.dac(code) == pytest.approx(share)
    # code 3 sets bits 0 and 1, 3 of the segment's 31 parts of the superposed span
    assert tuning.dac(3) == pytest.approx(1.0 + 0.004 * 3 / 31)
    assert tuning.dac(100) == pytest.approx(1.0045 + (1.15 - 1.0045) * 68 / 991)


@pytest.mark.parametrize("codes, shares", [
    ([0, 512], [1.0, 1.1]),
    ([5, 1023], [1.0, 1.1]),
    ([0, 600, 512, 1023], [1.0, 1.1, 1.05, 1.2]),
    ([0, 1023], [1.0]),
    ([0, 1023], [1.0, -1.1]),
    ([0.0, 1023], [1.0, 1.1]),
    ([0, 1023], [1.0, "x"]),
])
def test_anchored_dac_refuses_bad_anchors(codes, shares):
    with pytest.raises(ModelError):
        Tuning(3e9, [1e-4 * 2**bit for bit in range(10)], [1.0] * 16, 0, dac_codes=codes, dac_shares=shares)


def test_anchored_tuning_through_json():
    tuning = Tuning(3e9, [1e-4 * 2**bit for bit in range(10)], [1.0] * 16, 0, dac_codes=[0, 1023], dac_shares=[1.0, 1.2])
    again = Tuning.from_dict(json.loads(json.dumps(tuning.to_dict())))
    assert again.dac(700) == pytest.approx(tuning.dac(700))
