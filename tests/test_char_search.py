import math

import pytest

from insh.char.library import serpentine
from insh.char.search import REACH, Search, SearchError
from insh.char.worker import LONE_STEP, NEIGHBOUR_STEP, PLANE_STEP, predict

PS = 1e-12


class Boundary:
    """A test that passes at and above a boundary, and keeps every value it was asked."""

    def __init__(self, boundary):
        self.boundary = boundary
        self.asked = []

    def __call__(self, value):
        self.asked.append(value)
        return value >= self.boundary


class Margined(Boundary):
    """A boundary test that gives, after each value, the margin that `shape` makes of the value's distance past
    the boundary."""

    def __init__(self, boundary, shape=lambda distance: distance / (10 * PS)):
        super().__init__(boundary)
        self.shape = shape

    def margin(self):
        return self.shape(self.asked[-1] - self.boundary)


def in_ps(values):
    return [round(value / PS, 6) for value in values]


def plain_and_margined(boundary, seed, shape=None):
    """The value found and the values asked by the plain search and by the search with margins."""
    plain = Boundary(boundary)
    margined = Margined(boundary, *([shape] if shape else []))
    found = (Search(plain).least_passing(seed), Search(margined, margin=margined.margin).least_passing(seed))
    return found, plain.asked, margined.asked


# least passing value

@pytest.mark.parametrize("seed", [40 * PS, 37.3 * PS, 10 * PS, 100 * PS, 38 * PS, 37 * PS, 0, -50 * PS])
def test_boundary_between_grid_points(seed):
    search = Search(Boundary(37.3 * PS))
    assert search.least_passing(seed) == pytest.approx(38 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("seed", [38 * PS, 37 * PS, 39 * PS])
def test_boundary_on_a_grid_point(seed):
    search = Search(Boundary(38 * PS - 1e-3 * PS))
    assert search.least_passing(seed) == pytest.approx(38 * PS, abs=1e-3 * PS)


def test_seed_on_the_boundary():
    test = Boundary(38 * PS - 1e-3 * PS)
    search = Search(test)
    search.least_passing(38 * PS)
    assert in_ps(test.asked) == [38, 34, 36, 37]


def test_negative_boundary():
    test = Boundary(-12.6 * PS)
    search = Search(test)
    assert search.least_passing(0) == pytest.approx(-12 * PS, abs=1e-3 * PS)
    assert in_ps(test.asked) == [0, -4, -12, -28, -20, -16, -14, -13]


def test_trail():
    test = Boundary(37.3 * PS)
    search = Search(test)
    search.least_passing(40 * PS)
    assert in_ps(value for value, _ in search.tried) == [40, 36, 38, 37]
    assert [outcome for _, outcome in search.tried] == [True, False, True, False]
    assert [value for value, _ in search.tried] == test.asked


def test_runs_from_a_far_seed():
    test = Boundary(37.3 * PS)
    search = Search(test)
    search.least_passing(10 * PS)
    assert in_ps(test.asked) == [10, 14, 22, 38, 30, 34, 36, 37]
    assert search.runs == 8


@pytest.mark.parametrize("seed", [37 * PS, 38 * PS, 40 * PS])
def test_runs_from_a_good_seed(seed):
    search = Search(Boundary(37.3 * PS))
    search.least_passing(seed)
    assert search.runs <= 5


def test_seed_rounded_to_the_resolution():
    test = Boundary(37.3 * PS)
    Search(test).least_passing(39.6 * PS)
    assert in_ps(test.asked[:1]) == [40]


def test_coarser_resolution():
    search = Search(Boundary(37.3 * PS), resolution=5 * PS, first_step=5 * PS)
    assert search.least_passing(40 * PS) == pytest.approx(40 * PS, abs=1e-3 * PS)


# searches with margins

BOUNDARIES = [37.3 * PS, 38 * PS - 1e-3 * PS, -12.6 * PS, 250.7 * PS]
SEEDS = [0, 37 * PS, 38 * PS, 100 * PS, -50 * PS, 2000 * PS, -3000 * PS]


@pytest.mark.parametrize("boundary", BOUNDARIES)
@pytest.mark.parametrize("seed", SEEDS)
def test_linear_margin_finds_the_same_value_in_fewer_runs(boundary, seed):
    (plain, margined), plain_asked, margined_asked = plain_and_margined(boundary, seed)
    assert margined == pytest.approx(plain, abs=1e-6 * PS)
    assert len(margined_asked) <= len(plain_asked)


@pytest.mark.parametrize("boundary", BOUNDARIES)
@pytest.mark.parametrize("seed", SEEDS)
@pytest.mark.parametrize("shape", [
    lambda distance: (distance / (10 * PS)) ** 3,
    lambda distance: math.copysign(abs(distance / PS) ** 0.5, distance),
    lambda distance: math.tanh(distance / (5 * PS)),
    lambda distance: -1.0 if distance < 0 else 1000.0,
])
def test_bent_margin_finds_the_same_value(boundary, seed, shape):
    (plain, margined), _, _ = plain_and_margined(boundary, seed, shape)
    assert margined == pytest.approx(plain, abs=1e-6 * PS)


def test_linear_margin_steps_a_quarter_past_its_zero():
    # the line through 0 and 4 ps crosses zero at 37.3 ps, and 4 ps + 1.25 (37.3 - 4) ps + 1 ps is 46.6 ps
    _, _, asked = plain_and_margined(37.3 * PS, 0)
    assert in_ps(asked)[:3] == [0, 4, 47]


def test_margin_of_the_wrong_sign_is_ignored():
    # a margin of +1 after every value is wrong for each failing one, so no line is ever drawn
    test = Margined(37.3 * PS, lambda distance: 1.0)
    search = Search(test, margin=test.margin)
    assert search.least_passing(0) == pytest.approx(38 * PS, abs=1e-6 * PS)
    plain = Boundary(37.3 * PS)
    Search(plain).least_passing(0)
    assert test.asked == plain.asked
    assert all(value >= 37.3 * PS for value in search.margins)


def test_margin_of_the_wrong_sign_at_one_value():
    test = Margined(37.3 * PS, lambda distance: 0.5 if -10.5 * PS < distance < 0 else distance / (10 * PS))
    search = Search(test, margin=test.margin)
    assert search.least_passing(0) == pytest.approx(38 * PS, abs=1e-6 * PS)
    assert not any(-10.5 * PS < value - 37.3 * PS < 0 for value in search.margins)


def test_margin_of_zero_with_a_failure_is_ignored():
    test = Margined(37.3 * PS, lambda distance: 0.0)
    search = Search(test, margin=test.margin)
    search.least_passing(0)
    assert all(outcome for value, outcome in search.tried if value in search.margins)


def test_no_margin_falls_back_to_bisection():
    plain = Boundary(37.3 * PS)
    Search(plain).least_passing(0)
    test = Margined(37.3 * PS, lambda distance: None)
    search = Search(test, margin=test.margin)
    assert search.least_passing(0) == pytest.approx(38 * PS, abs=1e-6 * PS)
    assert test.asked == plain.asked
    assert search.margins == {}


def test_margin_missing_at_some_values():
    # the failures' margins set the bracketing step, and with no margin at the passing end every cut is a
    # bisection
    test = Margined(37.3 * PS, lambda distance: None if distance > 0 else distance / (10 * PS))
    search = Search(test, margin=test.margin)
    assert search.least_passing(0) == pytest.approx(38 * PS, abs=1e-6 * PS)
    assert in_ps(test.asked) == [0, 4, 47, 26, 37, 42, 40, 38]


def test_margin_asked_once_after_each_value():
    calls = []
    test = Boundary(37.3 * PS)
    search = Search(test, margin=lambda: calls.append(test.asked[-1]) or None)
    search.least_passing(0)
    assert calls == test.asked


def test_line_kept_inside_the_bracket_and_one_bisection_after_two_moves():
    # the margin jumps at the boundary, so the line always lies next to the failing end: it moves that end one
    # resolution at a time, and after two such moves across a wide bracket a bisection follows
    test = Margined(100.4 * PS, lambda distance: -1.0 if distance < 0 else 1000.0)
    search = Search(test, margin=test.margin)
    assert search.least_passing(0) == pytest.approx(101 * PS, abs=1e-6 * PS)
    assert in_ps(test.asked) == [0, 4, 12, 28, 60, 124, 61, 62, 93, 94, 95, 109, 96, 97, 103, 98, 99, 100, 101]


def test_line_kept_inside_the_bracket_at_the_passing_end():
    test = Margined(100.4 * PS, lambda distance: -1000.0 if distance < 0 else 1.0)
    search = Search(test, margin=test.margin)
    assert search.least_passing(200 * PS) == pytest.approx(101 * PS, abs=1e-6 * PS)
    assert in_ps(test.asked) == [200, 196, 188, 172, 140, 76, 139, 138, 107, 106, 105, 90, 104, 103, 96, 102, 101, 99,
                                 100]


@pytest.mark.parametrize("boundary, third", [(53 * PS, 66), (55 * PS, 68), (105 * PS, 68)])
def test_bracketing_step_reaches_at_most_its_limit(boundary, third):
    # after 0 and 4 ps fail the line crosses zero at the boundary, and the step goes a quarter past it, at most
    # REACH times the last step of 4 ps: 1.25 * (53 - 4) + 1 ps is 62.25 ps, and 1.25 * (55 - 4) + 1 ps is 64.75 ps
    assert REACH * 4 == 64
    _, _, asked = plain_and_margined(boundary, 0)
    assert in_ps(asked)[:3] == [0, 4, third]


def test_bracketing_overshoot_grows_where_the_line_falls_short():
    # the failures' margins bend toward the boundary, so each line crosses zero short of it; the steps go 1.25,
    # 2.5 and then 5 times the distance to the zero, plus a resolution
    test = Margined(37.3 * PS, lambda distance: -(distance / (10 * PS)) ** 2 if distance < 0 else distance / (10 * PS))
    search = Search(test, margin=test.margin)
    assert search.least_passing(0) == pytest.approx(38 * PS, abs=1e-6 * PS)
    assert in_ps(test.asked) == [0, 4, 25, 34, 38, 37]
    zeros = [near - search.margins[near] * (near - previous) / (search.margins[near] - search.margins[previous])
             for previous, near in ((0, 4 * PS), (4 * PS, 25 * PS), (25 * PS, 34 * PS))]
    for (near, asked), reach, zero in zip(((4, 25), (25, 34), (34, 38)), (1.25, 2.5, 5.0), zeros):
        assert zero < 37.3 * PS
        assert asked == round((near * PS + reach * (zero - near * PS) + PS) / PS)


def test_bracketing_step_where_the_line_points_back():
    # two failures whose margins fall with the value put the zero behind, so the step doubles as without margins
    test = Margined(37.3 * PS, lambda distance: -1.0 - distance / PS if distance < 0 else 1.0)
    search = Search(test, margin=test.margin)
    assert search.least_passing(0) == pytest.approx(38 * PS, abs=1e-6 * PS)
    assert in_ps(test.asked)[:4] == [0, 4, 12, 28]


def test_ask_keeps_the_value_and_its_margin():
    test = Margined(37.3 * PS)
    search = Search(test, margin=test.margin)
    assert search.ask(40 * PS) is True
    assert search.ask(30 * PS) is False
    assert search.tried == [(40 * PS, True), (30 * PS, False)]
    assert search.margins == {40 * PS: pytest.approx(0.27), 30 * PS: pytest.approx(-0.73)}


def test_ask_past_the_ceiling_and_the_limit():
    search = Search(Boundary(37.3 * PS), ceiling=50 * PS, limit=2)
    assert search.ask(50 * PS)
    with pytest.raises(SearchError, match="no pass up to the ceiling of 50.0 ps"):
        search.ask(51 * PS)
    search.ask(20 * PS)
    with pytest.raises(SearchError, match="no boundary within 2 runs"):
        search.ask(30 * PS)


# a slope given before the search

def test_slope_points_from_a_single_margin():
    # the failure at 0 ps and a slope of one per 10 ps put the zero at 37.3 ps, and the step goes a quarter past
    test = Margined(37.3 * PS)
    search = Search(test, margin=test.margin, slope=1 / (10 * PS))
    assert search.least_passing(0) == pytest.approx(38 * PS, abs=1e-6 * PS)
    assert in_ps(test.asked) == [0, 48, 38, 37]


@pytest.mark.parametrize("slope", [None, -1 / (10 * PS), 0.0])
def test_slope_that_points_nowhere(slope):
    test = Margined(37.3 * PS)
    search = Search(test, margin=test.margin, slope=slope)
    assert search.least_passing(0) == pytest.approx(38 * PS, abs=1e-6 * PS)
    assert in_ps(test.asked) == [0, 4, 47, 38, 37]


@pytest.mark.parametrize("slope", [1 / (10 * PS), 1 / (1000 * PS), 1 / (0.1 * PS)])
@pytest.mark.parametrize("seed", [0, 100 * PS, -50 * PS])
def test_slope_never_moves_the_value_found(slope, seed):
    test = Margined(37.3 * PS)
    assert Search(test, margin=test.margin, slope=slope).least_passing(seed) == pytest.approx(38 * PS, abs=1e-6 * PS)


# the slope found

def test_found_slope_of_a_linear_margin():
    test = Margined(37.3 * PS)
    search = Search(test, margin=test.margin)
    search.least_passing(0)
    assert search.found_slope == pytest.approx(1 / (10 * PS))


def test_found_slope_from_the_margins_nearest_the_value():
    # far from the boundary the margins are flat; the two nearest 38 ps lie on the line of one per 10 ps
    test = Margined(37.3 * PS, lambda distance: distance / (10 * PS) if abs(distance) < 3 * PS
                    else math.copysign(50.0, distance))
    for seed in (0, 100 * PS):
        search = Search(test, margin=test.margin)
        assert search.least_passing(seed) == pytest.approx(38 * PS, abs=1e-6 * PS)
        assert search.found_slope == pytest.approx(1 / (10 * PS))


@pytest.mark.parametrize("shape", [lambda distance: None, lambda distance: 1.0,
                                   lambda distance: None if distance < 5 * PS else 1.0])
def test_no_found_slope(shape):
    # no margin at all, or margins only where they are all equal
    test = Margined(37.3 * PS, shape)
    search = Search(test, margin=test.margin)
    search.least_passing(0)
    assert search.found_slope is None


def test_no_found_slope_before_a_search():
    assert Search(lambda value: value >= 0).found_slope is None


def test_no_found_slope_after_a_search_that_found_none():
    # a second search starts afresh: the slope of the first does not stand for it
    test = Margined(37.3 * PS, lambda distance: distance / (10 * PS) if abs(distance) < 30 * PS else None)
    search = Search(test, margin=test.margin)
    search.least_passing(0)
    assert search.found_slope == pytest.approx(1 / (10 * PS))
    search.margin = None
    search.margins.clear()
    search.least_passing(0)
    assert search.found_slope is None


def test_no_found_slope_from_one_margin():
    test = Margined(37.3 * PS, lambda distance: 1.0 if 0 <= distance < 1 * PS else None)
    search = Search(test, margin=test.margin)
    search.least_passing(0)
    assert list(search.margins) == [pytest.approx(38 * PS)]
    assert search.found_slope is None


def test_found_slope_without_a_margin_function():
    search = Search(Boundary(37.3 * PS))
    search.least_passing(0)
    assert search.found_slope is None


# a seed that an earlier search found

@pytest.mark.parametrize("boundary", [37.3 * PS, 38 * PS - 1e-3 * PS])
@pytest.mark.parametrize("margined", [False, True])
def test_exact_seed_that_is_the_answer(boundary, margined):
    test = Margined(boundary) if margined else Boundary(boundary)
    search = Search(test, margin=test.margin if margined else None)
    assert search.least_passing(38 * PS, exact=True) == pytest.approx(38 * PS, abs=1e-6 * PS)
    assert [(round(value / PS, 6), outcome) for value, outcome in search.tried] == [(37, False), (38, True)]
    assert search.runs == 2


@pytest.mark.parametrize("boundary", [37.3 * PS, 38 * PS - 1e-3 * PS])
@pytest.mark.parametrize("offset", [1, -1, 7, -7, 1.4, -1.4, 7.6, -7.6])
@pytest.mark.parametrize("margined", [False, True])
def test_exact_seed_off_the_answer(boundary, offset, margined):
    seed = 38 * PS + offset * PS
    test = Margined(boundary) if margined else Boundary(boundary)
    search = Search(test, margin=test.margin if margined else None)
    found = search.least_passing(seed, exact=True)
    assert found == pytest.approx(Search(Boundary(boundary)).least_passing(seed), abs=1e-6 * PS)
    assert found == pytest.approx(38 * PS, abs=1e-6 * PS)
    # the value just below the seed, on the grid, is asked first
    assert test.asked[0] == pytest.approx(round(seed / PS) * PS - PS, abs=1e-6 * PS)


def test_exact_seed_with_its_lower_neighbour_passing():
    # the value below passes, so the seed itself is never asked
    test = Boundary(30.5 * PS)
    Search(test).least_passing(38 * PS, exact=True)
    assert 38 * PS not in test.asked
    assert in_ps(test.asked)[0] == 37


def test_exact_seed_at_the_limit():
    assert Search(Boundary(37.3 * PS), limit=2).least_passing(38 * PS, exact=True) == pytest.approx(38 * PS)
    with pytest.raises(SearchError, match="within 2 runs"):
        Search(Boundary(37.3 * PS), limit=2).least_passing(39 * PS, exact=True)


# a value already known to fail

def test_search_upward_from_a_failure():
    test = Boundary(37.3 * PS)
    search = Search(test)
    assert search.ask(30 * PS) is False
    assert search.least_passing(100 * PS, failing=30 * PS) == pytest.approx(38 * PS, abs=1e-6 * PS)
    assert in_ps(test.asked) == [30, 34, 42, 38, 36, 37]
    assert 100 * PS not in test.asked


@pytest.mark.parametrize("margined", [False, True])
@pytest.mark.parametrize("failing", [0, 30 * PS, 37 * PS])
def test_failure_asked_once(margined, failing):
    test = Margined(37.3 * PS) if margined else Boundary(37.3 * PS)
    search = Search(test, margin=test.margin if margined else None)
    search.ask(failing)
    assert search.least_passing(failing, failing=failing) == pytest.approx(38 * PS, abs=1e-6 * PS)
    assert test.asked.count(failing) == 1


def test_failure_never_asked():
    search = Search(Boundary(37.3 * PS))
    search.ask(30 * PS)
    with pytest.raises(ValueError, match="31.0 ps was not asked and failed"):
        search.least_passing(31 * PS, failing=31 * PS)
    with pytest.raises(ValueError, match="was not asked and failed"):
        Search(Boundary(37.3 * PS)).least_passing(30 * PS, failing=30 * PS)


def test_failure_that_passed():
    search = Search(Boundary(37.3 * PS))
    assert search.ask(40 * PS) is True
    with pytest.raises(ValueError, match="40.0 ps was not asked and failed"):
        search.least_passing(40 * PS, failing=40 * PS)


# run limit

def test_run_limit_reached_exactly():
    assert Search(Boundary(37.3 * PS), limit=4).least_passing(40 * PS) == pytest.approx(38 * PS, abs=1e-3 * PS)
    search = Search(Boundary(37.3 * PS), limit=3)
    with pytest.raises(SearchError, match="within 3 runs"):
        search.least_passing(40 * PS)
    assert search.runs == 3


def test_never_passes():
    asked = []
    search = Search(lambda value: asked.append(value) or False)
    with pytest.raises(SearchError, match="no boundary within 40 runs"):
        search.least_passing(0)
    assert len(asked) == 40
    assert search.runs == 40


def test_always_passes():
    search = Search(lambda value: True, limit=10)
    with pytest.raises(SearchError, match="within 10 runs"):
        search.least_passing(0)
    assert search.runs == 10


def test_bad_resolution():
    with pytest.raises(ValueError, match="resolution"):
        Search(Boundary(0), resolution=0).least_passing(0)
    with pytest.raises(ValueError, match="first step"):
        Search(Boundary(0), resolution=2 * PS, first_step=1.9 * PS).least_passing(0)
    assert Search(Boundary(0.5 * PS), first_step=1 * PS).least_passing(0) == pytest.approx(1 * PS)


# seeds from the table

def seed(*arguments):
    return predict(*arguments)[0]


def test_predict_plane():
    table = {(0.01, 0.01): 100, (0.01, 0.5): 130, (0.5, 0.01): 150}
    assert predict(table, 0.5, 0.5, 0) == (180, PLANE_STEP)


def test_predict_plane_uses_the_nearest_neighbours():
    table = {(0.01, 0.01): 100, (0.01, 0.5): 130, (0.5, 0.01): 150, (1.5, 0.01): 300, (1.5, 0.5): 400}
    assert seed(table, 0.5, 0.5, 0) == 180
    table = {(0.01, 0.01): 100, (0.01, 0.5): 130, (1.2, 0.01): 250, (1.5, 0.01): 300, (1.5, 0.5): 400}
    assert seed(table, 1.2, 0.5, 0) == 350


def test_predict_row_neighbour():
    assert seed({(0.5, 0.01): 150}, 0.5, 0.5, 0) == 150
    assert seed({(0.5, 0.01): 150, (0.5, 1.5): 170}, 0.5, 0.5, 0) == 150
    assert seed({(0.5, 0.01): 150, (0.5, 1.5): 170}, 0.5, 1.2, 0) == 170


def test_predict_column_neighbour():
    assert seed({(0.01, 0.5): 130}, 0.5, 0.5, 0) == 130
    assert seed({(0.01, 0.5): 130, (1.5, 0.5): 190}, 0.5, 0.5, 0) == 130
    assert seed({(0.01, 0.5): 130, (1.5, 0.5): 190}, 1.2, 0.5, 0) == 190


def test_predict_row_before_column():
    assert seed({(0.5, 1.5): 170, (0.01, 0.5): 130}, 0.5, 0.5, 0) == 170


def test_predict_default():
    assert predict({}, 0.5, 0.5, 42) == (42, LONE_STEP)
    assert predict({(0.01, 0.01): 100}, 0.5, 0.5, 42) == (42, LONE_STEP)


def test_predict_neighbour_step_grows_with_the_ramp_between():
    # 0.49 ns of slew is 0.817 ns of ramp, a tenth of which is 82 ps
    assert predict({(0.5, 0.01): 150}, 0.5, 0.5, 0)[1] == pytest.approx(82 * PS)
    # neighbours 10 ps apart step by the least neighbour step
    assert predict({(0.5, 0.49): 150}, 0.5, 0.5, 0)[1] == pytest.approx(NEIGHBOUR_STEP)


# table order

def test_serpentine():
    assert serpentine([1, 2, 3], ["a", "b"]) == [(1, "a"), (1, "b"), (2, "b"), (2, "a"), (3, "a"), (3, "b")]
    assert serpentine([], ["a", "b"]) == []


def test_serpentine_steps_to_a_neighbour():
    order = serpentine([0.01, 0.5, 1.5], [0.01, 0.2, 0.6, 1.5])
    assert len(set(order)) == 12
    for before, after in zip(order, order[1:]):
        assert before[0] == after[0] or before[1] == after[1]
