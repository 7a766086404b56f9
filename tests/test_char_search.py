import pytest

from insh.char.library import serpentine
from insh.char.search import Search, SearchError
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


def in_ps(values):
    return [round(value / PS, 6) for value in values]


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
