from types import SimpleNamespace

import pytest

from nimbleswing import benchmark, measure, tables


def _misses(text):
    return text.split("## Misses")[1]


def test_hand_agreement_just_past_the_bar():
    text = tables.hand_table([("tt", "inside", 1.099e-13, 1e-13), ("tt", "past", 1.101e-13, 1e-13),
                              ("ss", "under", 0.899e-13, 1e-13)], "make bench", "abc1234")
    misses = _misses(text)
    assert "past at tt" in misses and "under at ss" in misses
    assert "inside" not in misses


def test_a_cell_that_draws_nothing_is_a_miss():
    misses = _misses(tables.hand_table([("tt", "idle", 1e-16, -2e-17)], "make bench", "abc1234"))
    assert "idle at tt" in misses


def test_working_needs_every_bit_and_the_swing_of_its_row():
    good = dict(pair="pdiff", received=True, first_bit=True, swing=0.2401)
    assert tables.working(SimpleNamespace(**good))
    for change in (dict(received=False), dict(first_bit=False), dict(swing=0.2399), dict(swing=0.01)):
        assert not tables.working(SimpleNamespace(**(good | change)))


def test_area_reads_the_lef_width():
    # sg13g2_buf_4 is eight 0.48 um sites wide in the kit's LEF, and so is lsdrv_lv_2 in ours
    assert tables.width_um("sg13g2_buf_4") == 3.84
    assert tables.width_um("lsdrv_lv_2") * tables.HEIGHT_UM == 3.84 * 3.78


# pair tables

def _result(pair, load_pf, works=True, swing=0.3, driver=100e-15, receiver=10e-15, delay=2e-9):
    bits = [measure.Bit(copy, slot, 1, "rise", slot * 5e-9, (slot + 1) * 5e-9, works, delay if works else None)
            for copy in benchmark.COPIES for slot in range(benchmark.LONE, benchmark.SLOTS - 1)]
    energy = {"driver": driver} | ({"receiver": receiver} if pair.receiver else {})
    return measure.Result(pair.name, load_pf, benchmark.bit_time(load_pf * 1e-12), 1.2, bits, swing, 0.0, energy,
                          {role: 1e-10 for role in energy}, {}, {role: 1e-4 for role in energy},
                          1e-9 if pair.clocked else None)


def _table(pair, results, references):
    return tables.pair_table(pair, "tt", results, references, "make bench", "abc1234")


def test_budget_is_not_judged_where_the_pair_does_not_work():
    pair = benchmark.PAIRS["ssdlc"]
    reference = [_result(benchmark.BUF4, 1.0, driver=1500e-15)]
    failing = _table(pair, [_result(pair, 1.0, works=False)], reference)
    assert "within the plan's budget" not in failing and "not judged" in failing
    working = _table(pair, [_result(pair, 1.0)], reference)
    assert "within the plan's budget" in working


def test_budget_just_past_the_bar():
    pair = benchmark.PAIRS["pdiff"]
    reference = [_result(benchmark.BUF4, 1.0, driver=1200e-15)]
    inside = _table(pair, [_result(pair, 1.0, driver=150e-15, receiver=49.9e-15)], reference)
    past = _table(pair, [_result(pair, 1.0, driver=150e-15, receiver=50.1e-15)], reference)
    assert "within the plan's budget" in inside
    assert "over the plan's budget" in past


def test_references_are_paired_by_load_in_either_order():
    pair = benchmark.PAIRS["pdiff"]
    results = [_result(pair, 0.5), _result(pair, 3.0)]
    references = [_result(benchmark.BUF4, 0.5, delay=1e-9), _result(benchmark.BUF4, 3.0, delay=7e-9)]
    for order in (references, references[::-1]):
        rows = [row for row in _table(pair, results, order).splitlines() if row.startswith(("| 0.5 |", "| 3.0 |"))]
        assert "| 1.000 |" in rows[0] and "| 7.000 |" in rows[1]
    with pytest.raises(tables.TableError):
        _table(pair, results, references[:1])


def test_plot_pairs_references_by_load(tmp_path):
    pair = benchmark.PAIRS["pdiff"]
    results = [_result(pair, 0.5), _result(pair, 3.0)]
    references = [_result(benchmark.BUF4, 3.0), _result(benchmark.BUF4, 0.5)]
    tables.plot(pair, "tt", results, references, tmp_path / "ordered.png")
    assert (tmp_path / "ordered.png").stat().st_size > 0
    with pytest.raises(tables.TableError):
        tables.plot(pair, "tt", results, references[:1], tmp_path / "short.png")


def test_energy_is_named_as_one_rise_and_one_fall():
    pair = benchmark.PAIRS["pdiff"]
    text = _table(pair, [_result(pair, 1.0)], [_result(benchmark.BUF4, 1.0)])
    heading = next(row for row in text.splitlines() if row.startswith("## Energy"))
    assert "one rise and one fall" in heading
    assert "one rise and one fall" in tables.hand_table([("tt", "cell", 1e-13, 1e-13)], "make bench", "abc1234")


# working pairs

def test_swing_floor_is_the_swing_row_of_each_pair():
    assert tables.swing_floor("pdiff") == 0.24
    assert tables.swing_floor("ssdlc") == 0.30
    with pytest.raises(tables.TableError):
        tables.swing_floor("buf4")


def test_swing_floor_of_a_garbled_configuration_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[spec]\nname = \n")
    with pytest.raises(tables.TableError):
        tables.swing_floor("pdiff", configs=[tmp_path / "bad.toml"])
    with pytest.raises(tables.TableError):
        tables.swing_floor("pdiff", configs=[tmp_path / "none.toml"])


# rated region

def _rated(load_pf, received=True, first_bit=True):
    pair = benchmark.RATED["ssdlc_rated"]
    bits = [measure.Bit(copy, slot, 1, "rise", 0.0, 1.0,
                        (first_bit if slot in (benchmark.LONE, benchmark.LONE + 1) else received))
            for copy in benchmark.COPIES for slot in range(benchmark.LONE, benchmark.SLOTS - 1)]
    return measure.Result(pair.name, load_pf, pair.bit_time(load_pf), 1.2, bits, 0.15, 0.0,
                          {"driver": 180e-15, "receiver": 60e-15}, {}, {}, {})


def _rating(by_corner):
    return tables.rating(benchmark.RATED["ssdlc_rated"], by_corner, "make bench", "abc1234")


@pytest.mark.parametrize("failing", ["tt", "ss"])
def test_a_load_missed_at_either_corner_is_not_rated(failing):
    by_corner = {name: [_rated(0.5), _rated(1.0), _rated(3.0, received=name != failing)] for name in ("tt", "ss")}
    text = _rating(by_corner)
    assert "at 0.5 pF with 10 ns bits, 1.0 pF with 20 ns bits." in text
    assert "not rated at 3.0 pF" in text


def test_a_lost_lone_bit_is_not_rated():
    by_corner = {"tt": [_rated(1.0)], "ss": [_rated(1.0, first_bit=False)]}
    assert "misses a bit at tt and ss at every load" in _rating(by_corner)


def test_the_study_corner_does_not_rate():
    by_corner = {"tt": [_rated(1.0)], "ss": [_rated(1.0)], "ss_cold": [_rated(1.0, received=False)]}
    text = _rating(by_corner)
    assert "at 1.0 pF with 20 ns bits." in text
    assert "| ss_cold | 1.0 | 20.00 | 0.150 | no | yes | 180.0 | 60.0 |" in text


def test_rating_needs_both_signed_corners():
    with pytest.raises(tables.TableError, match="no run of ssdlc_rated at ss"):
        _rating({"tt": [_rated(1.0)]})


def test_rating_needs_the_same_loads_at_both_corners():
    with pytest.raises(tables.TableError, match="other loads"):
        _rating({"tt": [_rated(1.0)], "ss": [_rated(0.5)]})
