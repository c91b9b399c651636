# Cut against whole macro comparison tests

import json

import pytest

from thaw import comparison


def result(variant: str, values: dict[str, float]) -> dict:
    return {"variant": variant, "measured": values}


def test_compare_hand_values_and_worst_in_both_orders():
    print("compare: +2 % and -3 % on two bits give the range -3 to +2 % with the -3 % bit as worst, in either order")
    full = {"rise_dout0_0_delay": 1.0, "rise_dout0_1_delay": 2.0, "fall_dout0_0_delay": 1.0, "level_dout0_0_0": 1.8}
    cut = {"rise_dout0_0_delay": 1.02, "rise_dout0_1_delay": 1.94, "fall_dout0_0_delay": 1.0, "level_dout0_0_0": 0.0}
    for order in (list(full), list(full)[::-1]):
        found = comparison.compare(result("full", {key: full[key] for key in order}), result("cut", cut))
        rise = found["dout0 rise delay"]
        assert (rise["low"], rise["high"]) == pytest.approx((-3.0, 2.0))
        assert rise["worst"] == "rise_dout0_1_delay"
        assert found["dout0 fall delay"]["low"] == pytest.approx(0.0)
    assert "dout0 rise level" not in found


def test_compare_missing_measure_fails():
    with pytest.raises(KeyError, match="rise_dout0_1_delay"):
        comparison.compare(result("full", {"rise_dout0_1_delay": 1.0}), result("cut", {}))


def test_bits_pairs_every_edge():
    full = {"rise_dout1_3_delay": 2e-9, "rise_dout1_3_transition": 1e-10, "rise_dout1_3_plateau": 1.6,
            "fall_dout1_3_delay": 1e-9, "fall_dout1_3_transition": 2e-10}
    cut = {key: value * 1.01 for key, value in full.items()}
    rows = comparison.bits(result("full", full), result("cut", cut))
    assert [(row["pin"], row["edge"]) for row in rows] == [("dout1[3]", "fall"), ("dout1[3]", "rise")]
    assert rows[1]["plateau"] == pytest.approx((1.6, 1.616))
    assert "plateau" not in rows[0]
    with pytest.raises(ValueError, match="no output delay"):
        comparison.bits(result("full", {}), result("cut", {}))


def test_against_reads_run_folders(tmp_path):
    print("against: a run 0.5 % slower on its rise delay shows 0.500 % in its row, the reference 0.000 %")
    base = {"rise_dout0_0_delay": 2e-9, "rise_dout0_0_transition": 1e-10, "fall_dout0_0_delay": 1e-9,
            "fall_dout0_0_transition": 2e-10}
    for name, scale in (("reference", 1.0), ("other", 1.005)):
        folder = tmp_path / name
        folder.mkdir()
        measured = dict(base, rise_dout0_0_delay=base["rise_dout0_0_delay"] * scale)
        folder.joinpath("result.json").write_text(json.dumps(
            {"variant": name, "measured": measured, "step_ps": 10, "solver_options": "", "low_ns": 6.0,
             "seconds": 12.0}))
    text = comparison.against(tmp_path / "reference", [tmp_path / "other"])
    rows = text.splitlines()[2:]
    assert "| 0.000 % | 0.000 % |" in rows[0]
    assert "| 0.500 % | 0.000 % | 0.000 % | 0.000 % |" in rows[1]
    with pytest.raises(FileNotFoundError):
        comparison.against(tmp_path / "reference", [tmp_path / "missing"])


@pytest.mark.parametrize("levels, state", [
    ((1.466, 1.800), "br high"), ((1.800, 1.466), "bl high"), ((1.737, 1.737), "balanced"),
    ((1.70, 1.74), "balanced"), ((1.70, 1.76), "br high"),
])
def test_sense_start_states(levels, state):
    print(f"sense_start: bl {levels[0]} V, br {levels[1]} V is {state}")
    measured = {"start_dout0_0_bl": levels[0], "start_dout0_0_br": levels[1]}
    assert comparison.sense_start(result("full", measured), "dout0") == state


def test_sense_start_mixed_and_missing():
    measured = {"start_dout0_0_bl": 1.8, "start_dout0_0_br": 1.466, "start_dout0_1_bl": 1.466, "start_dout0_1_br": 1.8}
    assert comparison.sense_start(result("full", measured), "dout0") == "mixed"
    with pytest.raises(ValueError, match="probed no sense amplifier"):
        comparison.sense_start(result("full", measured), "dout1")
