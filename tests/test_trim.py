from pathlib import Path

import pytest

from hebrailamp import trim

CASES = Path(__file__).parent / "cases"
SEARCH = [
    "search_fast_code0_3.3V_27C",
    "search_fast_code31_3.3V_27C",
    "search_slow_code0_3.3V_27C",
    "search_slow_code31_3.3V_27C",
]


# CODE CHOICE
def test_known_code():
    # Nulls at 10 (fast) and 6 (slow): midway is 8.
    assert trim.null_code(-10, 21) == pytest.approx(10)
    assert trim.null_code(-6, 25) == pytest.approx(6)
    assert trim.choose_code(-10, 21, -6, 25) == 8


def test_code_catches_sign_and_scale():
    # Falling offsets, nulls at 3.1 and 6.2: a swapped sign clamps to 0 and a doubled slope gives 2.
    assert trim.choose_code(3.1, -27.9, 6.2, -24.8) == 5
    assert trim.choose_code(-14.4752, 14.0219, -12.7511, 10.1051) == 17


def test_code_clamps():
    assert trim.choose_code(40, 71, 35, 66) == 0
    assert trim.choose_code(-40, -9, -35, -4) == trim.TOP_CODE


def test_untrimmed_is_midpoint():
    assert trim.untrimmed(-14.4752, 14.0219) == pytest.approx(-0.22665)


# WORST
def test_worst_in_both_orders():
    assert trim.worst([0.2, -0.9]) == 0.9
    assert trim.worst([-0.9, 0.2]) == 0.9
    assert trim.worst([0.9, -0.3, 0.4]) == 0.9
    assert trim.worst([-0.3, 0.4, 0.9]) == 0.9


def test_bits():
    assert trim.bits(17) == [1, 0, 0, 0, 1]
    with pytest.raises(trim.TrimError):
        trim.bits(32)


# NGSPICE OUTPUT
def test_captured_search():
    text = (CASES / "trim_search_typ_sample_1.txt").read_text()
    assert trim.failures(text) == []
    assert trim.require(trim.parse_steps(text), SEARCH) == [-14.4752, 14.0219, -12.7511, 10.1051]


@pytest.mark.parametrize(
    "text",
    [
        "step fast op1 -0.4.2\n",
        "step fast op1\n",
        "step fast op1 nan\n",
        "step fast op1 0.1\nstep slow op1 0.2\n",
        "step fast op1 0.1\nstep fast op2 0.2\n",
    ],
)
def test_garbled_steps_raise(text):
    with pytest.raises(trim.TrimError):
        trim.parse_steps(text)


def test_missing_step_raises():
    text = (CASES / "trim_search_typ_sample_1.txt").read_text()
    offsets = trim.parse_steps(text.replace("step search_slow_code31", "stop search_slow_code31"))
    with pytest.raises(trim.TrimError):
        trim.require(offsets, SEARCH)


def test_flat_trim_raises():
    with pytest.raises(trim.TrimError):
        trim.choose_code(0.5, 0.5, -1, 1)


def test_failed_op_is_found():
    text = "Warning: source stepping failed\nNote: Transient op started\nfoo: no such command available in ngspice\n"
    assert len(trim.failures(text)) == 3


def test_fallback_accepted_only_when_it_finished():
    fallback = ["Warning: source stepping failed", "Note: Transient op started",
                "Note: Transient op finished successfully"]
    assert trim.fallback_only(fallback)
    assert not trim.fallback_only(fallback[:2])
    assert not trim.fallback_only(fallback + ["Error: parameter 'trim4' not found"])
    assert not trim.fallback_only([])


# SESSION POINTS
def test_captured_session():
    points = trim.parse_points((CASES / "trim_check_typ_sample_1.txt").read_text())
    assert len(points) == 8
    slow = trim.find_point(points, 2.7, 0, 2.7)
    assert (slow.plot, slow.offset_mv, slow.bias_v) == ("dc2", -0.592969, 0.709616)
    assert trim.find_point(points, 2.7, 2.7, 2.7).offset_mv == -0.434738
    assert trim.find_point(points, 3.0, 0, 3.0).offset_mv == -0.598082


def test_unreached_point_is_none():
    points = trim.parse_points((CASES / "trim_check_typ_sample_1.txt").read_text())
    assert trim.find_point(points, 2.7, 0, 0) is None
    assert trim.find_point(points, 2.4, 0, 2.4) is None


def test_repeated_point_raises():
    text = "point op1 3.3 0 0 -15.0325 0.670864\npoint op2 3.3 0 0 -15.0325 0.670864\n"
    with pytest.raises(trim.TrimError):
        trim.find_point(trim.parse_points(text), 3.3, 0, 0)


@pytest.mark.parametrize(
    "text",
    [
        # An op that made no plot: its line repeats the previous op's plot and levels.
        "point op1 3.3 3.3 0 -15.0325 0.670864\npoint op1 3.3 3.3 0 -15.0325 0.670864\n",
        # A sweep that made no plot: its lines come back to the first sweep's plot.
        "point dc1 3.6 3.6 3.6 -0.6 0.71\npoint dc2 3.6 0 3.6 -0.5 0.71\npoint dc1 3.3 3.3 3.3 -0.6 0.71\n",
    ],
)
def test_plot_printed_again_raises(text):
    with pytest.raises(trim.TrimError):
        trim.parse_points(text)


@pytest.mark.parametrize(
    "text",
    [
        "point dc1 3.6 0 3.6 -0.606311\n",
        "point dc1 3.6 0 3.6 -0.606311 0.712532 1\n",
        "point dc1 3.6 0 3.6 nan 0.712532\n",
        "point dc1 3.6 0 3.6 -0.606311 inf\n",
        "point dc1 3.6 0 3..6 -0.606311 0.712532\n",
    ],
)
def test_garbled_points_raise(text):
    with pytest.raises(trim.TrimError):
        trim.parse_points(text)


def test_state_check():
    assert trim.state_faults(0.709616, -0.592969) == []
    assert trim.state_faults(0.5, 30) == []
    assert trim.state_faults(0.49, 0.1) == ["the bias line is down"]
    assert trim.state_faults(0.8, -30.5) == ["the output does not follow the input"]
    assert len(trim.state_faults(float("nan"), float("nan"))) == 2


# MISMATCH LISTING
LISTING = """step check_fast_code17_2.7V_27C op3 0.1
mismatch draw begin
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xin.xmp1.n n.xdut.xin.xmp2.n
     delvto           -0.00254573           0.0101366
mismatch draw end
"""


def test_mismatch_listing_read():
    assert "delvto" in trim.mismatch_draw(LISTING)
    assert trim.mismatch_draw(LISTING) != trim.mismatch_draw(LISTING.replace("0.0101366", "0.0101367"))


@pytest.mark.parametrize(
    "text",
    [
        LISTING.replace("mismatch draw end\n", ""),
        LISTING + LISTING,
        LISTING.replace("delvto", "factuo"),
    ],
)
def test_broken_mismatch_listing_raises(text):
    with pytest.raises(trim.TrimError):
        trim.mismatch_draw(text)
