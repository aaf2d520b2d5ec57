"""Count model tests"""

import math

import pytest

from hatchmeter.count_model import (REQUIRED, CountMarginError, CountModelError, check, count, margins)

# the architecture's example, in ns for count()
T_THR, T_FIRST, T_RO = 0.9, 0.5, 0.95

EXAMPLE = {"s_ps_per_mv": 53, "sigma_ps": 300, "t_thr_ps": 900, "t_first_ps": 500, "t_ro_ps": 950, "systematic_ps": 100}


def figures(**changes):
    return {**EXAMPLE, **changes}


def one(corner_figures, name="tt"):
    return margins({name: corner_figures}, required=[name])


def test_counts_by_hand():
    # pulse, expected count, why
    cases = [
        (0.0, 0, "no pulse"),
        (0.9, 0, "pulse exactly t_thr, shrunk to nothing"),
        (1.399, 0, "first edge 1 ps after the pulse ends"),
        (1.4, 1, "first edge exactly at the end of the pulse"),
        (2.349, 1, "second edge 1 ps late"),
        (2.35, 2, "second edge exactly at the end, one period later"),
        (5.0, 4, "1 + floor(3.6 / 0.95)"),
        (14.699, 14, "fifteenth edge 1 ps late"),
        (14.7, 15, "fifteenth edge exactly at the end"),
        (100.0, 15, "saturated"),
    ]
    for pulse, expected, why in cases:
        got = count(pulse, 0.0, T_THR, T_FIRST, T_RO)
        print(f"pulse {pulse} ns: {got} ({why})")
        assert got == expected, why


def test_count_takes_the_difference_in_either_order():
    assert count(12.35, 10.0, T_THR, T_FIRST, T_RO) == 2
    assert count(10.0, 12.35, T_THR, T_FIRST, T_RO) == 2
    assert count(10.0, 11.399, T_THR, T_FIRST, T_RO) == 0
    assert count(10.0, 10.0, T_THR, T_FIRST, T_RO) == 0
    print("either chain 2.35 ns late reads 2, the reference 1.399 ns late and equal arrivals read 0")


def test_both_edges_halve_the_period():
    # edges at 1.4, 1.875, 2.35 ns of pulse with a half period of 0.475 ns
    assert count(1.874, 0, T_THR, T_FIRST, T_RO, edges=2) == 1
    assert count(1.875, 0, T_THR, T_FIRST, T_RO, edges=2) == 2
    assert count(2.35, 0, T_THR, T_FIRST, T_RO, edges=2) == 3
    assert count(8.049, 0, T_THR, T_FIRST, T_RO, edges=2) == 14
    assert count(8.05, 0, T_THR, T_FIRST, T_RO, edges=2) == 15
    assert count(50, 0, T_THR, T_FIRST, T_RO, edges=2) == 15
    print("edges=2: 1.874 ns reads 1, 1.875 ns 2, 2.35 ns 3, 8.049 ns 14, 8.05 ns 15")


def test_count_with_no_first_edge_delay():
    # a pulse of exactly t_thr is no pulse even when the first edge is immediate
    assert count(0.9, 0, T_THR, 0, T_RO) == 0
    assert count(0.901, 0, T_THR, 0, T_RO) == 1
    print("t_first 0: 0.9 ns reads 0, 0.901 ns reads 1")


def test_count_takes_bench_strings():
    assert count("2.35", "0", "0.9", "0.5", "0.95") == 2
    print("strings from a bench count like numbers")


def test_count_refuses_bad_input():
    cases = [
        (("abc", 0, T_THR, T_FIRST, T_RO), "t_stressed is not a number"),
        ((1, math.nan, T_THR, T_FIRST, T_RO), "t_reference must be finite"),
        ((1, 0, 0, T_FIRST, T_RO), "t_thr must be above zero"),
        ((1, 0, T_THR, -0.001, T_RO), "t_first must not be below zero"),
        ((1, 0, T_THR, T_FIRST, math.inf), "T_RO must be finite"),
        ((1, 0, T_THR, T_FIRST, -1), "T_RO must be above zero"),
        ((1, 0, T_THR, T_FIRST, None), "T_RO is not a number"),
    ]
    for arguments, message in cases:
        with pytest.raises(CountModelError, match=message) as raised:
            count(*arguments)
        print(f"refused: {raised.value}")
    for edges in (0, 3, True, "2"):
        with pytest.raises(CountModelError, match="edges must be 1"):
            count(1, 0, T_THR, T_FIRST, T_RO, edges=edges)
    print("refused: edges of 0, 3, True and '2'")


def test_architecture_example():
    # By hand, S 53 ps/mV, sigma 300 ps, t_thr 900 ps, t_first 500 ps, T_RO 950 ps, systematic 100 ps:
    #   fresh       900 - 3 x 300 = 0 ps, exactly at the limit
    #   aged        40 x 53 - 1.645 x 300 - (900 + 500) = 2120 - 493.5 - 1400 = 226.5 ps
    #   systematic  0.2 x 900 - 100 = 80 ps
    #   count_40    2120 - 493.5 = 1626.5 ps, 1626.5 - 900 - 500 = 226.5 ps after the first edge,
    #               under one period either way, so 1
    #   count_80    80 x 53 = 4240 ps, 4240 - 900 - 500 = 2840 ps after the first edge,
    #               floor(2840 / 950) = 2 further edges, so 3 (rising edges)
    #               floor(2840 / 475) = 5 further edges, so 6 (both edges)
    result = one(EXAMPLE)
    tt = result.corners["tt"]
    print(f"example: fresh {tt.fresh_ps} ps, aged {tt.aged_ps} ps, systematic {tt.systematic_ps} ps, "
          f"count_40 {tt.count_40}, count_80 {tt.count_80}")
    assert tt.fresh_ps == 0
    assert tt.aged_ps == 226.5
    assert tt.systematic_ps == 80
    assert tt.count_40 == 1
    assert tt.count_80 == 3
    assert one(EXAMPLE).worst["aged"].corner == "tt"
    check(result)

    both = margins({"tt": EXAMPLE}, required=["tt"], edges=2)
    print(f"example with both edges: count_40 {both.corners['tt'].count_40}, count_80 {both.corners['tt'].count_80}")
    assert both.corners["tt"].count_40 == 1
    assert both.corners["tt"].count_80 == 6


def test_count_40_just_past_each_boundary():
    # 40 S - 1.645 sigma = 1626.5 ps, so the shrunk pulse is 726.5 ps
    cases = [
        (figures(t_first_ps=726.5), 1, "first edge exactly at the end of the pulse"),
        (figures(t_first_ps=726.6), 0, "first edge 0.1 ps after the end"),
        (figures(t_first_ps=500, t_ro_ps=226.5), 2, "second edge exactly at the end"),
        (figures(t_first_ps=500, t_ro_ps=226.6), 1, "second edge 0.1 ps after the end"),
        (figures(sigma_ps=1000), 0, "40 S - 1.645 sigma below t_thr, no pulse at all"),
    ]
    for corner_figures, expected, why in cases:
        result = one(corner_figures)
        print(f"count_40 {result.corners['tt'].count_40}: {why}")
        assert result.corners["tt"].count_40 == expected, why
        assert result.worst["count_40"].value == expected

    # a count of 1 is met, with an aged margin of exactly 0; one below it is refused by name
    check(one(figures(t_first_ps=726.5)))
    with pytest.raises(CountMarginError, match=r"count_40 0 at tt \(a pulse of 40 S - 1.645 sigma must read at least 1\)"):
        check(one(figures(t_first_ps=726.6)))


def test_count_80_just_past_its_boundary():
    # 80 S = 4240 ps leaves 2840 ps after the first edge
    assert one(figures(t_ro_ps=2840)).corners["tt"].count_80 == 2
    assert one(figures(t_ro_ps=2840.1)).corners["tt"].count_80 == 1
    check(one(figures(t_ro_ps=2840.1)))
    print("count_80 2 with the second edge exactly at the end, 1 with it 0.1 ps late, and not refused")


def test_margins_just_past_each_limit():
    # figures that put one margin at -1 ps and at +1 ps, the others clear
    cases = [
        ("fresh", figures(t_thr_ps=899, t_first_ps=400), figures(t_thr_ps=901, t_first_ps=400)),
        ("aged", figures(t_first_ps=727.5), figures(t_first_ps=725.5)),
        ("systematic", figures(systematic_ps=181), figures(systematic_ps=-179)),
    ]
    for margin, failing, passing in cases:
        low, high = one(failing).corners["tt"], one(passing).corners["tt"]
        print(f"{margin}: {low.margin(margin)} ps refused, {high.margin(margin)} ps passed")
        assert low.margin(margin) == -1
        assert high.margin(margin) == 1
        with pytest.raises(CountMarginError, match=rf"{margin} margin -1 ps at tt \("):
            check(one(failing))
        check(one(passing))


def test_negative_systematic_counts_by_size():
    assert one(figures(systematic_ps=-181)).corners["tt"].systematic_ps == -1
    print("a systematic difference of -181 ps leaves -1 ps, as +181 ps does")


def test_refusal_names_every_failing_corner():
    corners = {"tt": EXAMPLE, "ss_cold": figures(t_thr_ps=899, t_first_ps=400), "ff_hot": figures(s_ps_per_mv=40)}
    with pytest.raises(CountMarginError) as raised:
        check(margins(corners, required=["tt", "ss_cold", "ff_hot"]))
    message = str(raised.value)
    print(message)
    assert "fresh margin -1 ps at ss_cold" in message
    assert "aged margin -293.5 ps at ff_hot" in message
    assert "count_40 0 at ff_hot" in message
    assert "count_40 1" not in message and "count_40 0 at ss_cold" not in message
    assert " at tt " not in message


def test_worst_corner_in_both_orders():
    # one corner worse than the other in each margin and in count_80
    worse = {
        "fresh": figures(sigma_ps=310),
        "aged": figures(s_ps_per_mv=50),
        "systematic": figures(systematic_ps=150),
        "count_40": figures(t_first_ps=726.6),
        "count_80": figures(t_ro_ps=1500),
    }
    expected = {"fresh": -30, "aged": 106.5, "systematic": 30, "count_40": 0, "count_80": 2}
    for margin, figures_worse in worse.items():
        for corners in ({"ss_cold": EXAMPLE, "ff_hot": figures_worse}, {"ff_hot": figures_worse, "ss_cold": EXAMPLE}):
            result = margins(corners, required=["ss_cold", "ff_hot"])
            worst = result.worst[margin]
            print(f"{margin}, {' then '.join(corners)}: worst {worst.corner} at {worst.value}")
            assert worst.corner == "ff_hot"
            assert worst.value == expected[margin]


def test_corners_with_vdd():
    corners = {key: EXAMPLE for key in REQUIRED}
    corners[("ff_hot", 3.6)] = figures(s_ps_per_mv=40)
    result = margins(corners)
    print(f"nine corners: worst aged {result.worst['aged'].corner} at {result.worst['aged'].value} ps")
    assert len(result.corners) == 9
    assert result.worst["aged"].corner == "ff_hot at 3.6 V"
    with pytest.raises(CountMarginError, match=r"aged margin -293.5 ps at ff_hot at 3.6 V"):
        check(result)


def test_missing_corner_fails():
    corners = {key: EXAMPLE for key in REQUIRED if key != ("ss_cold", 3.3)}
    with pytest.raises(CountModelError, match=r"missing corner ss_cold at 3.3 V"):
        margins(corners)
    with pytest.raises(CountModelError, match="missing corner ff_hot"):
        margins({"tt": EXAMPLE}, required=["tt", "ff_hot"])
    with pytest.raises(CountModelError, match="non-empty mapping"):
        margins({}, required=[])
    print("a missing corner and no corners fail")


def test_corner_given_twice_fails():
    with pytest.raises(CountModelError, match=r"corner tt at 3.0 V is given twice"):
        margins({("tt", 3.0): EXAMPLE, ("tt", "3.0"): EXAMPLE}, required=[])
    print("the same corner as 3.0 and '3.0' fails")


def test_figures_from_bench_strings():
    strings = {key: str(value) for key, value in EXAMPLE.items()}
    strings["sigma_ps"] = " 3.0e2 "
    assert one(strings).corners["tt"] == one(EXAMPLE).corners["tt"]
    print("figures as strings give the same margins")


def test_bad_figures_fail():
    cases = [
        ({"sigma_ps": None}, "sigma_ps .sigma. is not a number"),
        ({"t_ro_ps": "950ps"}, "t_ro_ps .T_RO. is not a number"),
        ({"s_ps_per_mv": ""}, "s_ps_per_mv .S. is not a number"),
        ({"t_thr_ps": "nan"}, "t_thr_ps .t_thr. must be finite"),
        ({"systematic_ps": math.inf}, "systematic_ps .systematic difference. must be finite"),
        ({"t_first_ps": math.nan}, "t_first_ps .t_first. must be finite"),
        ({"s_ps_per_mv": 0}, "s_ps_per_mv .S. must be above zero"),
        ({"s_ps_per_mv": -53}, "s_ps_per_mv .S. must be above zero"),
        ({"sigma_ps": 0}, "sigma_ps .sigma. must be above zero"),
        ({"sigma_ps": -1}, "sigma_ps .sigma. must be above zero"),
        ({"t_ro_ps": 0}, "t_ro_ps .T_RO. must be above zero"),
        ({"t_thr_ps": 0}, "t_thr_ps .t_thr. must be above zero"),
        ({"t_thr_ps": -900}, "t_thr_ps .t_thr. must be above zero"),
        ({"t_first_ps": -1}, "t_first_ps .t_first. must not be below zero"),
        ({"t_ro_ps": True}, "t_ro_ps .T_RO. is not a number"),
    ]
    for changes, message in cases:
        with pytest.raises(CountModelError, match=rf"corner ss_cold: {message}") as raised:
            one(figures(**changes), name="ss_cold")
        print(f"refused: {raised.value}")

    # zero systematic difference and zero t_first are allowed
    one(figures(systematic_ps=0, t_first_ps=0))


def test_missing_or_unknown_figure_fails():
    missing = dict(EXAMPLE)
    del missing["t_first_ps"]
    with pytest.raises(CountModelError, match=r"corner ff_hot at 3.6 V: missing figure t_first_ps"):
        margins({("ff_hot", 3.6): missing}, required=[])
    with pytest.raises(CountModelError, match=r"corner tt: unknown figure sigma; allowed"):
        one(figures(sigma=300))
    with pytest.raises(CountModelError, match=r"corner tt: figures must be a mapping"):
        one([53, 300, 900, 500, 950, 100])
    print("a missing figure, an unknown one and a list of figures fail")


def test_bad_corner_key_or_edges_fails():
    with pytest.raises(CountModelError, match="must be a name or a"):
        margins({("tt", 3.0, 27): EXAMPLE}, required=[])
    with pytest.raises(CountModelError, match="VDD of corner tt must be finite"):
        margins({("tt", math.nan): EXAMPLE}, required=[])
    with pytest.raises(CountModelError, match="edges must be 1"):
        margins({"tt": EXAMPLE}, required=["tt"], edges=4)
    print("a three-part corner, a NaN VDD and edges=4 fail")
