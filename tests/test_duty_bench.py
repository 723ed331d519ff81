import re

import numpy as np
import pytest

from tayra import duty_bench
from tayra.measure import MeasureError

VDD = 0.7
EDGE = 20e-12


def clock(highs, period=1e-9, start_high=False, step=1e-12):
    """A trapezoid clock with 20 ps edges, high for highs[k] of cycle k at the half-supply crossings."""
    corners = [(0.0, VDD if start_high else 0.0)]
    if start_high:
        corners += [(0.2e-9 - EDGE / 2, VDD), (0.2e-9 + EDGE / 2, 0.0)]
    for k, high in enumerate(highs):
        rise = (k + 1) * period
        fall = rise + high * period
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    stop = (len(highs) + 1.5) * period
    time_points = np.arange(0.0, stop, step)
    times, levels = zip(*corners, (stop, 0.0))
    return time_points, np.interp(time_points, times, levels)


def test_known_duty():
    time_points, level = clock([0.4] * 16)
    assert duty_bench.duty_cycle(time_points, level, VDD / 2, 5, 6) == pytest.approx(0.40, abs=1e-4)


def test_clock_starting_high():
    time_points, level = clock([0.4] * 16, start_high=True)
    assert duty_bench.duty_cycle(time_points, level, VDD / 2, 5, 6) == pytest.approx(0.40, abs=1e-4)


def test_settling_cycles_are_left_out():
    time_points, level = clock([0.3] * 5 + [0.45] * 8)
    assert duty_bench.duty_cycle(time_points, level, VDD / 2, 5, 6) == pytest.approx(0.45, abs=1e-4)
    assert duty_bench.duty_cycle(time_points, level, VDD / 2, 0, 6) == pytest.approx((5 * 0.3 + 0.45) / 6, abs=1e-4)


def test_known_frequency():
    time_points, level = clock([0.5] * 16, period=0.3125e-9, step=0.25e-12)
    assert duty_bench.cycle_frequency(time_points, level, VDD / 2, 5, 6) == pytest.approx(3.2e9, rel=1e-4)
    assert duty_bench.duty_cycle(time_points, level, VDD / 2, 5, 6) == pytest.approx(0.5, abs=1e-4)


def test_too_few_cycles_fail():
    time_points, level = clock([0.4] * 8)
    with pytest.raises(MeasureError, match="rising edges"):
        duty_bench.duty_cycle(time_points, level, VDD / 2, 5, 6)


@pytest.mark.parametrize("garble", ["flat", "nan", "short", "reversed"])
def test_garbled_waveform_fails(garble):
    time_points, level = clock([0.4] * 16)
    if garble == "flat":
        level = np.full_like(level, VDD)
    elif garble == "nan":
        level[len(level) // 2] = np.nan
    elif garble == "short":
        time_points, level = time_points[:1], level[:1]
    else:
        time_points = time_points[::-1]
    with pytest.raises(MeasureError):
        duty_bench.duty_cycle(time_points, level, VDD / 2, 5, 6)


def test_lost_edges_fail():
    time_points, level = clock([0.4] * 16)
    held = (time_points > 7.3e-9) & (time_points < 8.2e-9)
    level[held] = VDD
    with pytest.raises(MeasureError, match="one clock"):
        duty_bench.duty_cycle(time_points, level, VDD / 2, 5, 6)


def test_extremes_in_either_order():
    values = [0.497, 0.521, 0.473, 0.505]
    assert duty_bench.extremes(values) == (0.473, 0.521)
    assert duty_bench.extremes(values[::-1]) == (0.473, 0.521)


@pytest.mark.parametrize("values", [[], [0.5, float("nan")], [0.5, 1.2], [0.5, 0.0], [0.5, float("inf")]])
def test_extremes_refuse_bad_values(values):
    with pytest.raises(MeasureError):
        duty_bench.extremes(values)


def test_operating_point_picks_nearest_band():
    bands = 2.0e9 * 1.07 ** np.arange(16)
    band, ratio, code = duty_bench.operating_point(3.2e9, bands, (0.8, 1.2))
    assert band == 7
    assert ratio == pytest.approx(3.2e9 / (2.0e9 * 1.07 ** 7))
    assert ratio < 1
    assert code == pytest.approx(512 + (ratio - 1) / 0.2 * 512)


def test_code_below_and_above_mid():
    bands = np.full(16, 3.0e9)
    bands[5] = 3.2e9
    # 3 % low on a dac that reaches 20 % low and 10 % high, then 5 % high on the same dac
    assert duty_bench.operating_point(3.104e9, bands, (0.8, 1.1))[2] == pytest.approx(512 - 0.15 * 512)
    assert duty_bench.operating_point(3.36e9, bands, (0.8, 1.1))[2] == pytest.approx(512 + 0.5 * 511)


def test_operating_point_beyond_the_dac_fails():
    with pytest.raises(MeasureError, match="beyond the dac"):
        duty_bench.operating_point(4.0e9, 2.0e9 * 1.01 ** np.arange(16), (0.85, 1.15))
    with pytest.raises(MeasureError, match="beyond the dac"):
        duty_bench.operating_point(2.0e9, np.full(16, 2.3e9), (0.9, 1.15))
    with pytest.raises(MeasureError, match="does not rise"):
        duty_bench.operating_point(3.2e9, np.full(16, 3.2e9), (1.15, 0.85))
    with pytest.raises(MeasureError):
        duty_bench.operating_point(3.2e9, [3.2e9] * 15, (0.85, 1.15))


def test_band_bits_low_first():
    lines = duty_bench.oscillator("x", "_seed4", 11, 50e-6, 0.1e-3)
    assert "xvco_x vdd 0 ctl_x base_x high high low high out_x vco_seed4" in lines
    assert "xoutbuf_x vdd 0 out_x clk_x outbuf_seed4" in lines


def test_seeded_cells_cover_both_cells_and_every_seed():
    netlist = "\n".join([
        ".subckt vco vdd vss ctl i_base band0 band1 band2 band3 out",
        "Nntap out ctl vss vss nmos_lvt l=20n nfin=8",
        ".ends vco",
        ".subckt outbuf vdd vss in out",
        "Nnin out in vss vss nmos_lvt l=20n nfin=18",
        ".ends outbuf",
    ])
    text = duty_bench.seeded_cells(netlist)
    names = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)
    assert sorted(names) == sorted(f"{cell}_seed{seed}" for seed in duty_bench.SEEDS for cell in ("vco", "outbuf"))
    assert len(duty_bench.SEEDS) >= 10
    assert text.count("delvtrand=") == 2 * len(duty_bench.SEEDS)


def test_only_the_loaded_copy_drives_a_divider():
    loaded = [name for name, _, divider in duty_bench.copies() if divider]
    assert loaded == ["loaded"]
    assert [suffix for name, suffix, _ in duty_bench.copies() if name in ("loaded", "nominal")] == ["", ""]


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        duty_bench.main([])


GROUPED = "\n".join([
    ".subckt vco vdd vss ctl i_base band0 band1 band2 band3 out",
    "Npleg nbias ctl vdd vdd pmos_lvt l=80n nfin=70",
    "Npstarve1 top1 pbias vdd vdd pmos_lvt l=40n nfin=300",
    "Nnring1 ring1 ring3 bot1 vss nmos_slvt l=20n nfin=500",
    "Nptap tap ring3 vdd vdd pmos_lvt l=20n nfin=9",
    "Npband10 sw10 band0 vdd vdd pmos_lvt l=20n nfin=23",
    "Nnout out tap vss vss nmos_lvt l=20n nfin=16",
    ".ends vco",
    ".subckt outbuf vdd vss in out",
    "Nnin mid in vss vss nmos_lvt l=20n nfin=18",
    ".ends outbuf",
])


def test_device_groups_by_role():
    groups = duty_bench.device_groups(GROUPED)
    assert groups == {"tap": ("vco", ["Nptap", "Nnout"]), "ring": ("vco", ["Nnring1"]), "starve": ("vco", ["Npstarve1"]),
                      "band": ("vco", ["Npband10"]), "bias": ("vco", ["Npleg"]), "buffer": ("outbuf", ["Nnin"])}


def test_group_keeps_offsets_on_its_own_devices():
    text = duty_bench.seeded_cells(GROUPED, ("vco", ["Nptap", "Nnout"]))
    marked = {line.split()[0] for line in text.splitlines() if "delvtrand=" in line}
    assert marked == {"Nptap", "Nnout"}
    assert text.count("delvtrand=") == 2 * len(duty_bench.SEEDS)
    whole = duty_bench.seeded_cells(GROUPED)
    assert [line for line in whole.splitlines() if line.startswith("Nptap")] == \
        [line for line in text.splitlines() if line.startswith("Nptap")]


class DeckRecorder:
    class corner:
        vdd = VDD

    def prelude(self, title):
        return [title]

    def tran(self, stop):
        return [f".tran {stop:.4g}"]

    def run(self, name, lines, vectors):
        return {"name": name, "lines": lines, "vectors": vectors}


def test_duty_deck():
    deck = duty_bench.duty_run(DeckRecorder(), "cells.spice", 4.0e9, 11, 50e-6, 0.1e-3, "duty_4ghz")
    assert deck["name"] == "duty_4ghz"
    dividers = [line for line in deck["lines"] if line.startswith("xdivider_")]
    # n = 10 is 1010 low bit first
    assert dividers == ["xdivider_loaded vdd 0 out_loaded low high low high fb_loaded divider"]
    copies = 2 + len(duty_bench.SEEDS)
    assert len(deck["vectors"]) == 2 * copies
    assert sum(line.startswith("xoutbuf_") for line in deck["lines"]) == copies
    stop = float(deck["lines"][-1].split()[1])
    assert stop * 4.0e9 * duty_bench.SLOWEST == pytest.approx(duty_bench.SETTLE_CYCLES + duty_bench.CYCLES + 1, rel=1e-3)


def test_three_sigma_of_known_spread():
    # sample sigma of +-0.01 about the mean over four seeds is 0.011547
    seeded = [0.49, 0.51, 0.49, 0.51]
    assert duty_bench.three_sigma(0.502, seeded) == pytest.approx((0.467359, 0.536641), abs=1e-6)
    assert duty_bench.three_sigma(0.502, seeded[::-1]) == pytest.approx((0.467359, 0.536641), abs=1e-6)


@pytest.mark.parametrize("nominal, seeded", [(0.5, [0.5]), (0.5, [0.5, float("nan")]), (float("nan"), [0.49, 0.51])])
def test_three_sigma_refuses_bad_input(nominal, seeded):
    with pytest.raises(MeasureError):
        duty_bench.three_sigma(nominal, seeded)


def test_tie_cells_start_on_their_own_side():
    lines = ["xtie_high 0 vdd high TIEHIx1_ASAP7_75t_R", "xtie_code3 0 vdd code3 TIELOx1_ASAP7_75t_R",
             "xbuf 0 vdd a b BUFx2_ASAP7_75t_R", "* TIELOx1_ASAP7_75t_R"]
    assert duty_bench.tie_nodesets(lines, 0.7) == [".nodeset v(xtie_high.net7)=0 v(xtie_code3.net9)=0.7"]
    assert duty_bench.tie_nodesets(lines[2:], 0.7) == []
    deck = duty_bench.duty_run(DeckRecorder(), "cells.spice", 3.2e9, 7, 50e-6, 0.1e-3, "duty_3p2ghz")
    assert deck["lines"][-2] == ".nodeset v(xtie_high.net7)=0 v(xtie_low.net9)=0.7"


def test_control_deck_leaves_the_ring_free(tmp_path):
    from tayra.loop import Corner
    from tayra.parameters import Runs

    class Recorder(Runs):
        def run(self, name, lines, vectors):
            self.deck = lines
            return {"time": np.array([0.0, 0.4e-9, 0.6e-9]), **{vector: np.array([-1e-3, -1e-3, -1e-3]) for vector in vectors}}

    corner = Corner("tt_0p70v_25c", VDD, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    runs = Recorder(corner)
    duty_bench.control_run(runs, 512)
    starts = [line for line in runs.deck if line.startswith(".ic")]
    assert len(starts) == 1 and "xdivider.q1" in starts[0] and "ring1" not in starts[0]
    assert any(line.startswith(".nodeset v(xtie_") for line in runs.deck)
