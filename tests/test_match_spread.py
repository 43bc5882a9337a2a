import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import match_spread  # noqa: E402

DECK = """* match
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.option seed=1 
.include cells.spice
.param MC_MM_SWITCH=0
.end
"""


def bench_log(error_1k, error_3k, cm_offset=0.0):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 801"]
    for point, error in (("1k", error_1k), ("3k", error_3k)):
        lines.append(f"vcm_mv_{point} = 400")
        for stage in match_spread.STAGES:
            lines.append(f"{stage}_{point} = {400 + cm_offset}")
        lines.append(f"f0_master_{point}        =  {1000 * (1 + error / 100):.6e}")
        lines.append(f"f0_slave_{point}         =  1.000000e+03")
        lines.append(f"f0_error_pct_{point} = {error}")
    return "\n".join(lines) + "\n"


def test_seeded_deck_switches_mismatch_on_everywhere_with_the_seed():
    deck = match_spread.seeded(DECK, 7)
    assert deck.count(".param MC_MM_SWITCH=1") == 2
    assert "MC_MM_SWITCH=0" not in deck
    assert ".option seed=7" in deck and "seed=1" not in deck


@pytest.mark.parametrize("broken", [DECK.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                                    DECK.replace(".option seed=1 \n", "")])
def test_seeded_deck_without_the_switch_or_the_seed_fails(broken):
    with pytest.raises(match_spread.SpreadError):
        match_spread.seeded(broken, 2)


def test_figures_are_read_from_the_log():
    figures = match_spread.read_figures(bench_log(1.5, -0.5))
    assert figures["f0_error_pct_1k"] == 1.5
    assert figures["f0_error_pct_3k"] == -0.5
    assert figures["f0_master_1k"] == pytest.approx(1015)


def test_a_missing_figure_fails():
    text = "\n".join(line for line in bench_log(1, 1).split("\n") if not line.startswith("f0_error_pct_3k"))
    with pytest.raises(match_spread.SpreadError, match="f0_error_pct_3k"):
        match_spread.read_figures(text)


@pytest.mark.parametrize("value", ["garbled", "nan"])
def test_a_garbled_figure_fails(value):
    text = bench_log(1, 1).replace("f0_error_pct_1k = 1", f"f0_error_pct_1k = {value}")
    with pytest.raises(match_spread.SpreadError):
        match_spread.read_figures(text)


def test_spread_is_the_sample_standard_deviation():
    mean, sigma = match_spread.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_spread_of_one_sample_fails():
    with pytest.raises(match_spread.SpreadError):
        match_spread.spread([1.0])


def test_summary_keeps_the_sign_of_the_mean_out_of_three_sigma():
    for errors in ([1.0, 3.0], [-1.0, -3.0]):
        samples = [match_spread.read_figures(bench_log(error, -error, cm_offset=error)) for error in errors]
        result = match_spread.summary(samples)
        assert result["f0_error_mean_pct_1k"] == pytest.approx(errors[0] + (errors[1] - errors[0]) / 2)
        assert result["f0_error_sigma_pct_1k"] == pytest.approx(math.sqrt(2))
        assert result["f0_error_3sigma_pct_1k"] == pytest.approx(2 + 3 * math.sqrt(2))
        assert result["f0_error_3sigma_pct_3k"] == pytest.approx(2 + 3 * math.sqrt(2))


def test_worst_common_mode_offset_is_the_largest_either_way():
    for offsets in ([2.0, -5.0], [-5.0, 2.0], [5.0, -2.0]):
        samples = [match_spread.read_figures(bench_log(0.1 * k, 0.1, cm_offset=offset)) for k, offset in enumerate(offsets)]
        assert match_spread.summary(samples)["cm_offset_worst_mv_1k"] == pytest.approx(max(offsets, key=abs))
