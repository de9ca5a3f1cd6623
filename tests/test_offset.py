"""The offset bench's measures: thresholds from brackets, residuals against VREF, the worst with its sign."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from offset import (CHAIN_NAMES, COMPARATORS, SAMPLER_NAMES, chain_offsets, figures, larger,  # noqa: E402
                    overlap, run_deck, sampler_offsets)
from spice import SimulationError  # noqa: E402


def chain_values(thresholds, width=0.2):
    """Brackets of the given width around each comparator's threshold in mV, every other figure nominal."""
    values = {name: 0.0 for name in CHAIN_NAMES}
    for name in COMPARATORS:
        values[f"lo_{name}_mv"] = thresholds[name] - width / 2
        values[f"hi_{name}_mv"] = thresholds[name] + width / 2
        values[f"seen_{name}"] = 1.0
    return values


def sampler_values(after_zero, after_one):
    values = {}
    for edge in ("rise", "fall"):
        for state, threshold in ((0, after_zero[edge]), (1, after_one[edge])):
            values[f"{edge}_from{state}_lo_mv"] = threshold - 0.0625
            values[f"{edge}_from{state}_hi_mv"] = threshold + 0.0625
            values[f"{edge}_from{state}_seen"] = 1.0
    return values


def test_larger_keeps_the_sign_in_either_order():
    assert larger(-3.0, 2.0) == -3.0
    assert larger(2.0, -3.0) == -3.0
    assert larger(1.0, 4.0) == 4.0
    assert larger(4.0, 1.0) == 4.0


def test_thresholds_on_vref_give_no_residual():
    on_vref = {"ah": 16.0, "al": 16.0, "bh": 16.0, "bl": 16.0, "d": 0.0, "s": 0.0}
    ratios, worst = chain_offsets(chain_values(on_vref))
    assert all(abs(ratio) < 1e-12 for ratio in ratios.values())
    assert worst == 0.0


def test_residuals_are_shares_of_the_intended_vref_with_their_sign():
    thresholds = {"ah": 20.0, "al": 16.0, "bh": 16.0, "bl": 8.0, "d": 2.0, "s": -1.0}
    ratios, worst = chain_offsets(chain_values(thresholds))
    assert ratios["ah"] == pytest.approx(0.25)
    assert ratios["bl"] == pytest.approx(-0.5)
    assert ratios["d"] == pytest.approx(0.125)
    assert ratios["s"] == pytest.approx(-0.0625)
    assert worst == pytest.approx(-0.5)


def test_the_worst_comparator_wins_wherever_it_stands():
    for name in COMPARATORS:
        thresholds = {other: (16.0 if other in ("ah", "al", "bh", "bl") else 0.0) + 1.0 for other in COMPARATORS}
        thresholds[name] -= 5.0
        ratios, worst = chain_offsets(chain_values(thresholds))
        assert worst == pytest.approx(-0.25)
        assert ratios[name] == pytest.approx(-0.25)


def test_an_open_bracket_voids_the_chain():
    values = chain_values({"ah": 16.0, "al": 16.0, "bh": 16.0, "bl": 16.0, "d": 0.0, "s": 0.0})
    values["seen_bh"] = 0.0
    with pytest.raises(ValueError, match="comparator bh"):
        chain_offsets(values)


def test_a_crossed_bracket_gives_its_middle_and_its_overlap():
    values = chain_values({"ah": 16.0, "al": 16.0, "bh": 16.0, "bl": 16.0, "d": 0.0, "s": 0.0})
    values["lo_s_mv"], values["hi_s_mv"] = 3.9, 2.5
    ratios, _ = chain_offsets(values)
    assert ratios["s"] == pytest.approx(3.2 / 16)
    assert overlap(values) == pytest.approx(1.4)
    values["lo_s_mv"], values["hi_s_mv"] = 2.5, 3.9
    assert overlap(values) == 0.0


def test_sampler_offset_is_the_middle_of_its_two_thresholds():
    values = sampler_values({"rise": 5.0, "fall": 1.0}, {"rise": -13.0, "fall": -2.0})
    result = sampler_offsets(values)
    assert result["rise"][0] == pytest.approx(-4.0)
    assert result["rise"][1] == pytest.approx(18.0)
    assert result["fall"][0] == pytest.approx(-0.5)
    assert result["fall"][1] == pytest.approx(3.0)


def test_a_sampler_search_that_never_split_fails():
    values = sampler_values({"rise": 5.0, "fall": 1.0}, {"rise": -13.0, "fall": -2.0})
    values["fall_from1_seen"] = 0.0
    with pytest.raises(ValueError, match="fall flip-flop after a 1"):
        sampler_offsets(values)


def test_missing_repeated_or_garbled_figures_fail():
    names = ["gain_a", "vref_mv"]
    assert figures("gain_a = 0.5\nother = 3\nvref_mv = 16.2\n", names) == {"gain_a": 0.5, "vref_mv": 16.2}
    with pytest.raises(ValueError, match="not printed: vref_mv"):
        figures("gain_a = 0.5\n", names)
    with pytest.raises(ValueError, match="twice"):
        figures("gain_a = 0.5\ngain_a = 0.6\nvref_mv = 1\n", names)
    with pytest.raises(ValueError, match="not a number"):
        figures("gain_a = 0.5x\nvref_mv = 1\n", names)
    with pytest.raises(ValueError, match="not finite"):
        figures("gain_a = nan\nvref_mv = 1\n", names)


def test_every_name_the_decks_must_print_is_asked_for():
    assert len(SAMPLER_NAMES) == 12 and len(set(SAMPLER_NAMES)) == 12
    assert {f"seen_{name}" for name in COMPARATORS} <= set(CHAIN_NAMES)


def test_a_deck_that_stops_on_an_error_fails(tmp_path):
    (tmp_path / "empty.sp").write_text("* nothing\n")
    body = "broken deck\nxbad a b nosuchmodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="ngspice failed"):
        run_deck(tmp_path, "broken", body, None, str(tmp_path / "empty.sp"))


def test_a_good_deck_gives_its_log_and_cpu_time(tmp_path):
    (tmp_path / "empty.sp").write_text("* nothing\n")
    body = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet x = v(b)\necho \"half = $&x\"\n.endc\n.end\n"
    log, cpu = run_deck(tmp_path, "divider", body, None, str(tmp_path / "empty.sp"))
    assert figures(log, ["half"])["half"] == pytest.approx(0.5)
    assert cpu >= 0
