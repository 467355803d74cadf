import math
import shutil

import numpy as np
import pytest

from simmer import MeasurementError, deck
from sizing import cost, evaluate, position, swarm
from sizing.cost import Row
from support import CASES, ROOT

SHIFT = np.array([1.5, -2.0, 0.5, 3.0, -1.0])


def shifted_sphere(point):
    return float(np.sum((point - SHIFT) ** 2))


def rosenbrock(point):
    return float(np.sum(100 * (point[1:] - point[:-1] ** 2) ** 2 + (1 - point[:-1]) ** 2))


def sphere_off_grid(point):
    return float(np.sum((point - np.array([2.3, -1.6, 0.25])) ** 2))


# swarm

def test_swarm_finds_shifted_sphere():
    result = swarm.minimize(shifted_sphere, [-5] * 5, [5] * 5, particles=20, iterations=100, seed=7)
    assert result.cost < 1e-6
    assert np.max(np.abs(result.point - SHIFT)) < 1e-3


def test_swarm_finds_rosenbrock_minimum():
    # a constant inertia creeps along the curved valley, so the tolerance is loose
    result = swarm.minimize(rosenbrock, [-2] * 4, [2] * 4, particles=30, iterations=1000, seed=3)
    assert result.cost < 0.01
    assert np.max(np.abs(result.point - 1)) < 0.1


def test_same_seed_same_result_with_one_or_two_workers():
    runs = [swarm.minimize(shifted_sphere, [-5] * 5, [5] * 5, particles=8, iterations=15, seed=11, workers=workers)
            for workers in (1, 1, 2)]
    for other in runs[1:]:
        assert other.cost == runs[0].cost
        assert np.array_equal(other.point, runs[0].point)
        assert other.best_by_iteration == runs[0].best_by_iteration
    different = swarm.minimize(shifted_sphere, [-5] * 5, [5] * 5, particles=8, iterations=15, seed=12)
    assert different.cost != runs[0].cost


def test_integer_dimensions_are_rounded_at_evaluation():
    result = swarm.minimize(sphere_off_grid, [-4] * 3, [4] * 3, integer=[True, True, False],
                            particles=12, iterations=60, seed=5)
    assert list(result.point[:2]) == [2.0, -2.0]
    assert abs(result.point[2] - 0.25) < 1e-4
    for entry in result.history:
        assert np.array_equal(entry["point"][:2], np.round(entry["point"][:2]))


def test_count_bounds_and_start_point():
    seen = []

    def recorded(point):
        seen.append(point.copy())
        return shifted_sphere(point)

    start = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    result = swarm.minimize(recorded, [-1] * 5, [1] * 5, particles=6, iterations=9, seed=2, start=start)
    assert len(seen) == len(result.history) == 54
    assert np.array_equal(seen[0], start)
    assert all(np.all(point >= -1) and np.all(point <= 1) for point in seen)
    assert len(result.best_by_iteration) == 9
    assert all(later <= earlier for earlier, later in zip(result.best_by_iteration, result.best_by_iteration[1:]))


def test_swarm_refuses_an_infinite_cost():
    with pytest.raises(ValueError, match="finite penalty"):
        swarm.minimize(lambda point: math.inf, [0], [1], particles=2, iterations=1, seed=1)


# cost

MEETING = {
    "s21_min_db@tt": 15.3, "s11_max_db@tt": -13.1, "nf_db@tt": 1.8, "k_min@tt": 2.3, "delta_max@tt": 0.89,
    "power_mw@tt": 3.7, "gate_settle_ns@ss_cold": 120.0, "casc_settle_ns@ss_cold": 90.0,
    **{f"margin_{device}_mv@{corner}": 100.0 for device in ("m1", "m2", "m3", "m4", "copy", "feed")
       for corner in ("tt", "ss_cold")},
}


def test_cost_is_zero_when_every_target_is_met():
    total, terms = cost.total(MEETING)
    assert total == 0.0
    assert set(terms) == {row.name for row in cost.ROWS}


@pytest.mark.parametrize("row, value, expected", [
    # min row, positive limit: target 11.5 dB, 1.15 dB short, weight 2
    (Row("s21", "s21", "min", 10.0, 1.5, 2.0), 10.35, 2 * 1.15 / 11.5),
    # max row, negative limit: target -10 dB, 1 dB over, weight 2
    (Row("s11", "s11", "max", -8.0, 2.0, 2.0), -9.0, 2 * 1.0 / 10.0),
    # max row, positive limit: target 4.0 dB, 0.4 dB over, weight 1
    (Row("nf", "nf", "max", 4.5, 0.5, 1.0), 4.4, 0.1),
    # min row, negative limit: target -5, 1 short, weight 3
    (Row("level", "level", "min", -5.0, 0.0, 3.0), -6.0, 3 * 1.0 / 5.0),
])
def test_shortfall_of_each_sense_and_sign(row, value, expected):
    assert row.shortfall(value) == pytest.approx(expected, rel=1e-12)
    doubled = Row(row.name, row.figure, row.sense, row.limit, row.margin, 2 * row.weight)
    assert doubled.shortfall(value) == pytest.approx(2 * expected, rel=1e-12)
    better = row.target + (1 if row.sense == "min" else -1)
    assert row.shortfall(better) == 0.0
    assert row.shortfall(row.target) == 0.0


def test_shortfall_adds_into_the_total():
    # targets 13 dB and -11 dB, weight 2: 0.65/13 and 0.55/11 are each 0.05
    figures = dict(MEETING, **{"s21_min_db@tt": 12.35, "s11_max_db@tt": -10.45})
    total, terms = cost.total(figures)
    assert terms["s21"] == pytest.approx(0.1)
    assert terms["s11"] == pytest.approx(0.1)
    assert total == pytest.approx(0.2)


def test_margins_only_tighten():
    for row in cost.ROWS:
        assert row.margin >= 0
        assert (row.target >= row.limit) if row.sense == "min" else (row.target <= row.limit)
    with pytest.raises(ValueError):
        Row("eased", "x", "min", 10.0, -1.0, 1.0)


def test_missing_figure_fails_and_pending_figure_is_left_out():
    figures = dict(MEETING)
    del figures["power_mw@tt"]
    with pytest.raises(MeasurementError, match="power_mw@tt"):
        cost.total(figures)
    assert cost.total(figures, pending={"power_mw@tt"})[0] == 0.0


# failed evaluations

def project_copy(tmp_path, deck):
    source = tmp_path / "source"
    for name in evaluate.COPIED:
        shutil.copytree(ROOT / name, source / name)
    shutil.copy(CASES / deck, source / "benches" / deck)
    table = tmp_path / "benches.toml"
    table.write_text(f'[[bench]]\nname = "probe"\ndeck = "benches/{deck}"\ncorners = ["tt"]\n'
                     f'reduce = "log"\nfigures = ["gain_db"]\n')
    gain = Row("gain", "gain_db@tt", "min", 10.0, 0.0, 1.0)
    evaluator = evaluate.Evaluator(tmp_path / "run", source=source, bench_table=table, rows=[gain])
    evaluator.prepare()
    return evaluator


def test_ngspice_failure_gets_the_finite_penalty(tmp_path, monkeypatch):
    evaluator = project_copy(tmp_path, "sizing_divider.sp")

    def failing(text, folder, name, minutes=30):
        raise MeasurementError(f"ngspice failed on {folder}/{name}.sp: timestep too small")

    monkeypatch.setattr(evaluate.deck, "run", failing)
    outcome = evaluator(position.TODAY)
    assert outcome.cost == cost.FAILURE_COST
    assert math.isfinite(outcome.cost) and outcome.cost > 0
    assert "timestep too small" in outcome.failure


@pytest.mark.ngspice
def test_printed_figure_reaches_the_cost(tmp_path):
    outcome = project_copy(tmp_path, "sizing_divider.sp")(position.TODAY)
    assert outcome.failure == ""
    assert outcome.figures["gain_db@tt"] == pytest.approx(-6.0206, abs=1e-3)
    assert outcome.cost == pytest.approx((10 + 6.0206) / 10, abs=1e-4)


@pytest.mark.ngspice
@pytest.mark.parametrize("deck, reason", [
    ("sizing_broken.sp", "unknown subckt"),
    ("sizing_silent.sp", "prints gain_db 0 times"),
])
def test_broken_deck_gets_the_finite_penalty(tmp_path, deck, reason):
    outcome = project_copy(tmp_path, deck)(position.TODAY)
    assert outcome.cost == cost.FAILURE_COST
    assert reason in outcome.failure


@pytest.mark.ngspice
def test_todays_point_evaluates(tmp_path):
    evaluator = evaluate.Evaluator(tmp_path / "run")
    evaluator.prepare()
    outcome = evaluator(position.TODAY)
    assert outcome.failure == ""
    active = [row for row in evaluator.rows if row.figure not in evaluator.pending]
    assert active
    assert all(math.isfinite(outcome.figures[row.figure]) for row in active)
    assert math.isfinite(outcome.cost) and outcome.cost < cost.FAILURE_COST


# position writer

STAGE = """\
xrb diode gate vss rppd w=0.5u l=192u
xm1 mid gate src vss sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
xm2 rfout casc mid vss sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
"""
MIRROR = """\
xm4 diode casc replica vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xm3 replica diode vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
"""
CASCBIAS = "xcbyp casc vss cap_cmim w=40.8u l=40.8u\n"
FIXTURE = ".param f0=2.44g coil_q=10\n.param lg=11.2n ls=0.3n ld=14n\n.param iref_value=125u\n"
BIAS = ".csparam mirror_ratio=20\n"


def small_project(folder):
    for name, text in (("blocks/lna_stage.sp", STAGE), ("blocks/lna_mirror.sp", MIRROR),
                       ("blocks/lna_cascbias.sp", CASCBIAS), ("benches/fixture.inc", FIXTURE),
                       ("benches/bias.sp", BIAS)):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)


def test_todays_point_rewrites_todays_lines(tmp_path):
    small_project(tmp_path)
    position.write(tmp_path, position.as_point(position.TODAY))
    assert (tmp_path / "blocks/lna_stage.sp").read_text() == STAGE
    assert (tmp_path / "blocks/lna_mirror.sp").read_text() == MIRROR
    assert (tmp_path / "blocks/lna_cascbias.sp").read_text() == CASCBIAS
    assert (tmp_path / "benches/fixture.inc").read_text() == FIXTURE
    assert (tmp_path / "benches/bias.sp").read_text() == BIAS


def test_changed_point_writes_consistent_lines(tmp_path):
    small_project(tmp_path)
    point = dict(position.as_point(position.TODAY), m1_fingers=41, m2_fingers=48, replica_fingers=1,
                 rb=200e3, cbyp=3e-12, lg=12.5e-9, ls=0.45e-9, ld=9.75e-9, iref=87.5e-6)
    position.write(tmp_path, point)
    stage = (tmp_path / "blocks/lna_stage.sp").read_text().split("\n")
    # odd count: one outer and twenty shared regions on each side
    assert stage[1] == ("xm1 mid gate src vss sg13_lv_nmos w=164u l=0.13u ng=41 "
                        "as=31.76p ad=31.76p ps=183.88u pd=183.88u")
    # even count: two outer and 23 shared source regions, 24 shared drain regions
    assert stage[2] == ("xm2 rfout casc mid vss sg13_lv_nmos w=192u l=0.13u ng=48 "
                        "as=37.68p ad=36.48p ps=218.84u pd=210.24u")
    # (200 kOhm - 2 x 70 Ohm) / 260 Ohm x 0.5 um
    assert stage[0] == "xrb diode gate vss rppd w=0.5u l=384.3u"
    mirror = (tmp_path / "blocks/lna_mirror.sp").read_text().split("\n")
    assert mirror[0] == "xm4 diode casc replica vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u"
    assert mirror[1] == "xm3 replica diode vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"
    assert (tmp_path / "benches/bias.sp").read_text() == ".csparam mirror_ratio=41\n"
    # 3 pF at 1.5 fF/um2 is 44.72 um square
    assert (tmp_path / "blocks/lna_cascbias.sp").read_text() == "xcbyp casc vss cap_cmim w=44.7u l=44.7u\n"
    assert (tmp_path / "benches/fixture.inc").read_text() == (
        ".param f0=2.44g coil_q=10\n.param lg=12.5n ls=0.45n ld=9.75n\n.param iref_value=87.5u\n")


def test_project_finger_lines_follow_the_formula():
    for name, instances in (("blocks/lna_stage.sp", ("xm1", "xm2")), ("blocks/lna_mirror.sp", ("xm3", "xm4"))):
        text = (ROOT / name).read_text()
        for instance in instances:
            line = position.instance_line(text, instance)
            fingers = int(position.instance_parameters(line)["ng"])
            assert position.instance_line(position.resize_fingers(text, instance, fingers), instance) == line


def test_missing_or_repeated_instance_fails():
    with pytest.raises(MeasurementError, match="0 lines"):
        position.resize_fingers(MIRROR, "xm9", 2)
    with pytest.raises(MeasurementError, match="2 lines"):
        position.set_instance(MIRROR + MIRROR, "xm3", {"w": "8u"})
    with pytest.raises(MeasurementError, match="set 0 times"):
        deck.set_parameter(FIXTURE, "lh", "1n")
