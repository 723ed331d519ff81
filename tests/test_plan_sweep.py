import json

import pytest
from test_model import F0, parameters

from tayra import loop, model, plan_sweep
from tayra.measure import MeasureError


def test_shifted_tuning_moves_every_code_by_its_shift():
    base = model.Tuning.local(F0, 512, 1e6)
    moved = plan_sweep.Shifted(base, 2.5e6)
    for code in (0, 511, 512, 1023):
        assert moved.frequency(0, code, 25) - base.frequency(0, code, 25) == pytest.approx(2.5e6)


def test_balance_lands_where_asked_in_both_directions():
    # 1 MHz a code and N f_ref at code 512: a balance of 511.3 needs the tuning 0.7 MHz higher, 512.6 0.6 MHz lower
    for balance in (511.3, 512.6):
        moved, found = plan_sweep.with_balance(parameters(), 8, 0, 25, balance)
        assert found == pytest.approx(balance, abs=1e-6)
    moved, _ = plan_sweep.with_balance(parameters(), 8, 0, 25, 511.3)
    assert moved.tuning.frequency(0, 512, 25) == pytest.approx(F0 + 0.7e6)


def test_a_plan_from_either_sign_settles_after_its_skip_and_locks():
    for sign in (1, -1):
        result = plan_sweep.plan(parameters(a=0.16), 8, 0, 25, 512.2, sign)
        assert result["sign"] == sign and result["code"] == 512
        assert result["skip"] == loop.reversal_skip(0.16)
        assert result["settled"] is not None and result["settled"] >= result["skip"]
        assert result["cap"] == result["settled"] + 1 + loop.CAP_MARGIN
        assert result["locked"] and result["both_signs"]


def test_sweep_covers_a_code_and_both_signs():
    results = plan_sweep.sweep(parameters(a=0.16), 8, 0, 25, points=8)
    assert len(results) == 16 and {result["sign"] for result in results} == {1, -1}
    balances = sorted(result["balance"] for result in results)
    assert balances[0] == pytest.approx(511.5, abs=1e-6) and balances[-1] == pytest.approx(512.375, abs=1e-6)
    lines = plan_sweep.summary(results)
    assert lines[0].startswith("+50 ps: 8 plans, 0 never settle") and lines[1].startswith("-50 ps: 8 plans")


def test_summary_and_command_fail_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(MeasureError):
        plan_sweep.summary([{"sign": 1, "settled": 40, "cap": 89, "locked": True}])
    garbled = tmp_path / "parameters.json"
    garbled.write_text(json.dumps({"kp_early": 1.0}))
    with pytest.raises(model.ModelError):
        plan_sweep.main([str(garbled), "--band", "0", "--temperature", "25"])
    with pytest.raises(FileNotFoundError):
        plan_sweep.main([str(tmp_path / "none.json"), "--band", "0", "--temperature", "25"])
