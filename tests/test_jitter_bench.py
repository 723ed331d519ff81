import numpy as np
import pytest

from tayra import jitter_bench as jb
from tayra import model
from tayra.measure import MeasureError

F0 = 3.2e9


def parameters(a=0.157, d=0.05):
    gain = a * F0 / model.T_REF
    return model.Parameters(model.Tuning.local(F0, 512, 1e6), gain, gain, 400e-12, 0.0, d, 0.0)


# integration

def test_flat_spectrum_integrates_to_its_width():
    frequencies = np.geomspace(1e4, 1e9, 11)
    density = np.full(frequencies.size, 4e-30)
    assert jb.integrate(frequencies, density) == pytest.approx(4e-30 * (jb.HIGH - jb.LOW), rel=1e-9)
    assert jb.rms_ps(frequencies, density) == pytest.approx(np.sqrt(4e-30 * (jb.HIGH - jb.LOW)) * 1e12, rel=1e-9)


def test_inverse_square_spectrum_integrates_exactly_on_a_coarse_grid():
    frequencies = np.geomspace(1e4, 1e9, 6)
    density = 1e-18 / frequencies ** 2
    assert jb.integrate(frequencies, density) == pytest.approx(1e-18 * (1 / jb.LOW - 1 / jb.HIGH), rel=1e-9)


def test_inverse_frequency_spectrum_gives_a_logarithm():
    frequencies = np.geomspace(1e3, 1e9, 4)
    assert jb.integrate(frequencies, 2e-20 / frequencies) == pytest.approx(2e-20 * np.log(jb.HIGH / jb.LOW), rel=1e-9)


@pytest.mark.parametrize("frequencies, density", [
    (np.geomspace(1e6, 1e9, 5), np.ones(5)),
    (np.geomspace(1e4, 1e9, 5), np.array([1, 1, np.nan, 1, 1.0])),
    (np.geomspace(1e4, 1e9, 5), np.array([1, 1, -1, 1, 1.0])),
    (np.geomspace(1e4, 1e9, 5)[::-1], np.ones(5)),
    (np.geomspace(1e4, 1e9, 5), np.ones(4)),
])
def test_unusable_spectrum_fails(frequencies, density):
    with pytest.raises(MeasureError):
        jb.integrate(frequencies, density)


def test_root_sum_square_in_either_order():
    assert jb.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert jb.root_sum_square([4.0, 3.0]) == pytest.approx(5.0)
    for values in ([], [1.0, np.nan], [1.0, -2.0]):
        with pytest.raises(MeasureError):
            jb.root_sum_square(values)


# loop shaping

def test_shaping_at_dc_and_far_above_the_bandwidth():
    fitted = parameters()
    low, high = np.array([1e3]), np.array([190e6])
    assert jb.reference_shaping(fitted, F0, low)[0] == pytest.approx(1.0, abs=1e-4)
    assert jb.oscillator_shaping(fitted, F0, low)[0] < 1e-6
    assert jb.reference_shaping(fitted, F0, high)[0] < 0.02
    assert jb.oscillator_shaping(fitted, F0, high)[0] == pytest.approx(1.0, abs=0.35)


def test_frequency_noise_becomes_time_noise():
    frequencies = np.array([1e6, 1e7])
    density = jb.frequency_to_time(np.array([1.0, 1.0]), frequencies, F0)
    assert density == pytest.approx(1 / frequencies ** 2 / (2 * np.pi * F0) ** 2)


def test_window_noise_known_answers():
    white = jb.window_noise(4e-24, np.zeros(1), 40e-12, 100e-6)
    assert white[0] == pytest.approx(4e-24 * 40e-12 / jb.F_REF / 100e-6 ** 2)
    flicker = jb.window_noise(0.0, np.array([1e-20]), 40e-12, 100e-6)
    assert flicker[0] == pytest.approx(1e-20 * (40e-12) ** 2 / 100e-6 ** 2)
    with pytest.raises(MeasureError):
        jb.window_noise(1e-24, np.zeros(1), 0.0, 1e-4)


# impulse sensitivity from edge times

def synthetic_edges(delays, kicks, period=312.5e-12, count=120, start=0.1e-9):
    twin = start + period * np.arange(count)
    kicked = twin.copy()
    for kick, delay in zip(kicks, delays):
        kicked[twin > kick + period] += delay
    return kicked, twin


def test_kick_shifts_sign_and_size():
    period = 312.5e-12
    kicks = [1e-9 + k * 2.1 * period for k in range(4)]
    delays = [0.2e-12, -0.1e-12, 0.4e-12, 0.0]
    kicked, twin = synthetic_edges(delays, kicks, period)
    shifts, measured = jb.kick_shifts(kicked, twin, kicks, kicks[-1] + 3 * period)
    assert measured == pytest.approx(period)
    # a kick that delays the ring is a phase lag, so its shift is negative
    assert shifts == pytest.approx([-2 * np.pi * delay / period for delay in delays], abs=1e-9)


def test_kick_phases_from_the_unkicked_crossings():
    period = 300e-12
    rises = 1e-9 + period * np.arange(20)
    kicks = [rises[3] + 0.25 * period, rises[7] + 0.9 * period]
    assert jb.kick_phases(kicks, rises) == pytest.approx([0.25, 0.9])
    with pytest.raises(MeasureError):
        jb.kick_phases([rises[0] - 1e-12], rises)


def test_kick_shifts_refuse_unpaired_or_drifting_edges():
    kicked, twin = synthetic_edges([0.1e-12], [1e-9])
    with pytest.raises(MeasureError):
        jb.kick_shifts(kicked[:-1], twin, [1e-9], 2e-9)
    with pytest.raises(MeasureError):
        jb.kick_shifts(kicked + 100e-12, twin, [1e-9], 2e-9)


def test_ring_phase_noise_weighs_white_by_square_and_flicker_by_mean():
    frequencies = np.array([1e5, 1e6])
    isf_phases = np.arange(8) / 8
    constant = np.full(8, 1e12)
    bias_phases = np.arange(4) / 4
    white = np.full((1, 4), 1e-24)
    flicker = np.full((1, 4, 2), 1e-22)
    rate, slow = jb.ring_phase_noise(isf_phases, constant, bias_phases, white, flicker, frequencies, 1)
    radians = (2 * np.pi * frequencies) ** 2
    assert rate == pytest.approx(1e24 * 1e-24 / radians)
    assert slow == pytest.approx(1e24 * 1e-22 / radians)
    three, _ = jb.ring_phase_noise(isf_phases, constant, bias_phases, white, flicker, frequencies, 3)
    assert three == pytest.approx(3 * rate)

    # an isf that is positive for half the cycle and negative for the other half cancels a steady flicker current
    alternating = np.where(isf_phases < 0.5, 1e12, -1e12)
    bias_phases = np.array([0.1, 0.2, 0.6, 0.7])
    rate, slow = jb.ring_phase_noise(isf_phases, alternating, bias_phases, white, flicker, frequencies, 1)
    assert rate == pytest.approx(1e24 * 1e-24 / radians)
    assert np.all(slow < 1e-6 * rate)


def test_flicker_corner_of_a_known_spectrum():
    frequencies = np.geomspace(1e3, 1e9, 31)
    white = 1e-6 / frequencies ** 2
    flicker = 1e-6 * 2.5e5 / frequencies ** 3
    assert jb.flicker_corner(frequencies, white, flicker) == pytest.approx(2.5e5, rel=1e-6)
    with pytest.raises(MeasureError):
        jb.flicker_corner(frequencies, white, flicker * 1e-9)


# netlists and ngspice outputs

STAGE = """.subckt ring vdd vss a y bias
Nps top bias vdd vdd pmos_lvt l=40n nfin=3
Npi y a top vdd pmos_lvt l=20n nfin=2
Nni y a bot vss nmos_lvt l=20n nfin=2
Nns bot bias vss vss nmos_lvt l=40n nfin=3
Nnext z y vss vss nmos_lvt l=20n nfin=1
.ends ring
"""


def test_stage_follows_the_stack_and_holds_the_gates():
    ports, devices = jb.subckt(STAGE, "ring")
    assert ports == ["vdd", "vss", "a", "y", "bias"]
    chosen, free, held = jb.stage(devices, "y")
    assert sorted(device.name for device in chosen) == ["nni", "nns", "npi", "nps"]
    assert free == ["bot", "top"]
    assert held == ["a", "bias"]
    with pytest.raises(MeasureError):
        jb.stage(devices, "nowhere")
    with pytest.raises(MeasureError):
        jb.subckt(STAGE, "missing")


def test_stage_copy_holds_output_through_a_meter():
    _, devices = jb.subckt(STAGE, "ring")
    chosen, free, held = jb.stage(devices, "y")
    lines = jb.stage_lines(chosen, free, held, "y", {"a": 0.3, "bias": 0.4, "y": 0.35}, "p0", jb.SUPPLIES)
    assert "vout_p0 held_p0 0 dc 0.35 ac 1" in lines
    assert "vmeter_p0 held_p0 y_p0 0" in lines
    assert any(line.startswith("npi_p0 y_p0 a_p0 top_p0 vdd ") for line in lines)
    assert any(line.startswith("nns_p0 bot_p0 bias_p0 0 0 ") for line in lines)

    # a stage whose output is named out must not meet its own meter's source node
    _, named = jb.subckt(STAGE.replace(" y ", " out "), "ring")
    chosen, free, held = jb.stage(named, "out")
    lines = jb.stage_lines(chosen, free, held, "out", {"a": 0.3, "bias": 0.4, "out": 0.35}, "p0", jb.SUPPLIES)
    assert "vmeter_p0 held_p0 out_p0 0" in lines


def test_values_and_capacitance_from_the_netlist():
    values = jb.header_parameters(".param vdd=0.665\n.param cscale=1.15\n")
    assert jb.evaluate("{250f*cscale}", values) == pytest.approx(287.5e-15)
    text = ".subckt srfilt vss cap\ncep cap vss {250f*cscale}\ncw1 cap vss {wire_cap}\n.ends srfilt\n"
    assert jb.node_capacitance(text, "srfilt", "cap", values) == pytest.approx(287.5e-15)
    with pytest.raises(MeasureError):
        jb.node_capacitance(text, "srfilt", "other", values)
    with pytest.raises(MeasureError):
        jb.evaluate("{__import__('os')}", values)


RAW = """Title: test
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.x1.nn\tvoltage-density
\t3\tonoise_n.x1.nn_1overf\tvoltage-density
Values:
 0\t1.0e3
\t2.0e-9
\t1.5e-9
\t1.0e-9
 1\t1.0e4
\t1.0e-9
\t0.8e-9
\t0.2e-9
"""


def test_raw_file_and_device_vectors(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = jb.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    sources = jb.device_noise(vectors)
    assert list(sources) == ["n.x1.nn"]
    assert sources["n.x1.nn"] == pytest.approx([1.5e-9, 0.8e-9])


def test_garbled_or_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        jb.read_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text(RAW.rsplit("\n", 3)[0])
    with pytest.raises(MeasureError):
        jb.read_raw(path)
    path.write_text("not a raw file")
    with pytest.raises(MeasureError):
        jb.read_raw(path)


def test_printed_values_must_be_there():
    log = "i(vmeter_p0) = -1.250000e-05\nother = 3\n"
    assert jb.read_printed(log, ["i(vmeter_p0)"]) == {"i(vmeter_p0)": pytest.approx(-1.25e-5)}
    with pytest.raises(MeasureError):
        jb.read_printed(log, ["i(vmeter_p1)"])


def test_frequency_shift_of_a_slower_copy():
    period = 312.5e-12
    twin = 1e-9 + period * np.arange(40)
    slower = 1e-9 + period * 1.001 * np.arange(40)
    shift = jb.frequency_shift(slower, twin, (2e-9, 8e-9))
    assert shift == pytest.approx(1 / (1.001 * period) - 1 / period, rel=2e-3)
    assert jb.frequency_shift(twin, slower, (2e-9, 8e-9)) > 0
    with pytest.raises(MeasureError):
        jb.frequency_shift(slower, twin, (2e-9, 2.2e-9))


def pump_record(current_p, current_n, edges, lag):
    time = np.linspace(0, edges[-1] + jb.T_REF, 20001)
    record = {"time": time, "i(vmeter_p)": np.zeros(time.size), "i(vmeter_n)": np.zeros(time.size)}
    late = (time >= edges[-1]) & (time < edges[-1] + lag)
    record["i(vmeter_p)"][late] = -current_p
    record["i(vmeter_n)"][late] = current_n
    return record


def test_pump_current_from_a_late_update():
    edges = [0.5e-9, 3.0e-9]
    assert jb.pump_current(pump_record(40e-6, 40e-6, edges, 100e-12), edges, 100e-12) == pytest.approx(40e-6, rel=0.02)
    # the same charge read against twice the lag is half the current
    assert jb.pump_current(pump_record(40e-6, 40e-6, edges, 100e-12), edges, 200e-12) == pytest.approx(20e-6, rel=0.02)
    with pytest.raises(MeasureError):
        jb.pump_current(pump_record(40e-6, 20e-6, edges, 100e-12), edges, 100e-12)


def test_ring_network_is_left_out_with_its_capacitors():
    text = STAGE.replace(".ends ring", "cband y sw 10f\nNsw sw band vdd vdd pmos_lvt l=20n nfin=2\nNmirror bias bias vss vss nmos_lvt l=40n nfin=3\n.ends ring")
    ports, lines = jb.without_ring(text, "ring", ("y",))
    assert ports == ["vdd", "vss", "a", "bias"]
    names = [line.split()[0].lower() for line in lines[1:-1]]
    assert names == ["nmirror"]
    assert lines[0] == ".subckt ring_without_ring vdd vss a bias"
    with pytest.raises(MeasureError):
        jb.without_ring(text, "ring", ("nowhere",))
