import pytest

from nimbleswing import benchmark, study

TT = benchmark.corners()["tt"]


def _sweep(vth):
    start, end, step = study.VTH_SWEEP
    count = round((end - start) / step) + 1
    volts = [start + index * step for index in range(count)]
    return "\n".join(f"{index}\t{v:.6e}\t{vth(v):.6e}\t" for index, v in enumerate(volts))


def _log(skip=None, rise=0.55 * study.RAMP, fall=1.6 * study.RAMP, vth=lambda v: 0.4 + 0.1 * v):
    figures = {"v(ydc_h)": 1.098, "v(ydc_l)": 0.087, "settled_high": 0.733, "settled_low": 0.501,
               "t_rise": rise, "t_fall": fall}
    lines = [f"{name} = {value:.6e}" for name, value in figures.items() if name != skip]
    return "\n".join(lines) + "\n" + _sweep(vth) + "\n"


def test_parse_reads_levels_and_thresholds():
    row = study.parse(_log(), TT)
    assert (row.low, row.high, row.dc_low, row.dc_high) == (0.501, 0.733, 0.087, 1.098)
    # 0.55 of the way up the ramp to 1.2 V, and 0.4 of the way down the fall, so that
    # swapped thresholds differ
    assert row.rising == pytest.approx(0.66, rel=1e-9, abs=0)
    assert row.falling == pytest.approx(0.48, rel=1e-9, abs=0)


def test_a_time_step_stop_fails_even_with_every_figure_printed(tmp_path, monkeypatch):
    def ngspice(work, name, text, pdk_root=None, timeout=0):
        (work / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n" + _log())
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(study.bench, "ngspice", ngspice)
    netlists = {study.DRIVER: tmp_path / "d.spice", study.RECEIVER: tmp_path / "r.spice"}
    for path in netlists.values():
        path.write_text("* empty\n")
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.run_corner(TT, netlists, tmp_path / "tt", 0.96)
    (tmp_path / "tt").mkdir(exist_ok=True)
    # the same log without the stop parses
    monkeypatch.setattr(study.bench, "ngspice", lambda work, name, text, **_: (
        (work / f"{name}.log").write_text(_log()), type("Done", (), {"returncode": 0})())[1])
    assert study.run_corner(TT, netlists, tmp_path / "tt", 0.96).rising == pytest.approx(0.66, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["v(ydc_h)", "v(ydc_l)", "settled_high", "settled_low", "t_rise", "t_fall"])
def test_a_missing_figure_fails(name):
    with pytest.raises(study.StudyError, match="printed no"):
        study.parse(_log(skip=name), TT)


def test_a_garbled_figure_fails():
    with pytest.raises(study.StudyError, match="cannot read"):
        study.parse(_log().replace("settled_low = 5.010000e-01", "settled_low = failed"), TT)


def test_a_short_threshold_sweep_fails():
    text = _log()
    cut = text.rstrip("\n").rsplit("\n", 1)[0] + "\n"
    with pytest.raises(study.StudyError, match="sweep printed"):
        study.parse(cut, TT)


@pytest.mark.parametrize("rise, fall", [(0.0, 1.75), (1.01, 1.75), (0.25, 0.99), (0.25, 2.01)])
def test_a_switch_outside_its_ramp_fails(rise, fall):
    with pytest.raises(study.StudyError, match="outside its ramps"):
        study.parse(_log(rise=rise * study.RAMP, fall=fall * study.RAMP), TT)


def test_hand_high_solves_the_body_effect():
    # Vth = 0.4 + 0.1 V gives V = (1.2 - 0.4) / 1.1
    row = study.parse(_log(), TT)
    assert row.hand_high == pytest.approx(0.8 / 1.1, rel=1e-6, abs=0)


def test_hand_high_fails_outside_the_sweep():
    with pytest.raises(study.StudyError, match="does not cross"):
        study.hand_high(1.2, [(0.3, 0.1), (0.4, 0.1)])


def _levels(low, high, falling, rising):
    return study.Levels("tt", 1.2, low, high, 0.0, 1.2, falling, rising, 0.7)


def test_margin_is_the_smaller_side_in_both_orders():
    below_worse = _levels(low=0.50, high=0.75, falling=0.55, rising=0.60)
    above_worse = _levels(low=0.45, high=0.65, falling=0.60, rising=0.62)
    assert below_worse.margin == pytest.approx(0.05, abs=1e-12, rel=0)
    assert above_worse.margin == pytest.approx(0.03, abs=1e-12, rel=0)
    assert below_worse.margins == pytest.approx((0.05, 0.15), abs=1e-12, rel=0)


def test_a_threshold_outside_the_levels_gives_a_negative_margin():
    assert _levels(low=0.50, high=0.60, falling=0.55, rising=0.601).margin < 0


def test_follower_finger_comes_from_the_sizes():
    assert study.follower_finger() == pytest.approx(0.96, abs=1e-9, rel=0)


def test_deck_reads_the_threshold_of_the_follower_finger():
    text = study.deck(TT, 0.96)
    assert "sg13_lv_nmos w=0.96u" in text
    assert "@n.xfol.nsg13_lv_nmos[vth]" in text
    assert text.splitlines()[0].startswith("nimble-swing DC study")


def _slow(rows):
    return study.slow_table(rows, "make study", "abc1234")


def test_slow_table_needs_every_bit_and_both_lone_bits():
    rows = [(125, 20e-9, True, True), (125, 40e-9, True, True),
            (0, 20e-9, True, False), (0, 40e-9, False, True)]
    text = _slow(rows)
    assert "| 125 | yes | yes |" in text
    assert "| 0 | no | no |" in text
    assert text.index("| 125 |") < text.index("| 0 |")


def test_slow_table_fails_on_a_missing_run():
    with pytest.raises(study.StudyError, match="missing a run"):
        _slow([(125, 20e-9, True, True), (125, 40e-9, True, True), (0, 20e-9, True, True)])


def test_slow_pair_runs_one_load_at_its_bit_time():
    pair = study.slow_pair(40e-9)
    assert pair.loads == (1.0,) and pair.bit_time(1.0) == 40e-9


@pytest.mark.parametrize("high, agrees", [(0.70, True), (0.7999, True), (0.8001, False), (0.6999, False),
                                          (0.55, False)])
def test_hand_level_agrees_only_just_above_it(high, agrees):
    row = study.Levels("tt", 1.2, 0.5, high, 0.0, 1.2, 0.6, 0.61, 0.70)
    assert row.hand_agrees is agrees
