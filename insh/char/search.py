"""Seeded bracket-and-bisect search for the least passing value of a constraint."""

import math
from dataclasses import dataclass, field

RESOLUTION = 1e-12
FIRST_STEP = 4e-12
RUN_LIMIT = 40
# a step that the margins set while bracketing goes at most this many times as far as the doubled step
REACH = 16


class SearchError(RuntimeError):
    pass


@dataclass
class Search:
    """The least value of a monotonic test, passing above and failing below, found to a resolution.

    The test is asked first at the seed, then at steps that double away from it until the outcome changes,
    then by bisection. Each value tried is kept in `tried`, in order, with its outcome.

    With a margin, a function that gives after each test a number that rises with the value and crosses zero
    near the boundary (or None where it knows none), the steps and cuts go instead to where the line through
    two margins crosses zero, kept inside the bracket; a slope (margin per second) lets a single margin point
    there too. The outcome alone still decides, so the value found is the same; only the values asked change.
    """
    passes: object
    resolution: float = RESOLUTION
    first_step: float = FIRST_STEP
    limit: int = RUN_LIMIT
    ceiling: float = None
    margin: object = None
    slope: float = None
    tried: list = field(default_factory=list)
    margins: dict = field(default_factory=dict)
    # margin per second between the two margins nearest the value that the last search found, where they differ
    found_slope: float = field(default=None, init=False)

    def ask(self, value):
        if len(self.tried) >= self.limit:
            raise SearchError(f"no boundary within {self.limit} runs; tried {self._trail()}")
        if self.ceiling is not None and value > self.ceiling:
            raise SearchError(f"no pass up to the ceiling of {self.ceiling * 1e12:.1f} ps; tried {self._trail()}")
        try:
            outcome = bool(self.passes(value))
        except Exception as error:
            error.args = (f"at {value * 1e12:.1f} ps after {self._trail() or 'no other value'}: {error}",)
            raise
        self.tried.append((value, outcome))
        if self.margin is not None:
            margin = self.margin()
            # a margin of the wrong sign for the outcome says nothing about where the boundary lies
            if margin is not None and (margin >= 0) == outcome:
                self.margins[value] = margin
        return outcome

    def _zero(self, first, second=None):
        """Where the line through the margins at two values crosses zero, or through the margin at the first
        with the slope; None where the margins do not tell."""
        if first not in self.margins:
            first, second = second, None
        if first is None or first not in self.margins:
            return None
        if second is None or second not in self.margins:
            return first - self.margins[first] / self.slope if self.slope else None
        low, high = self.margins[first], self.margins[second]
        if low == high:
            return None
        return first - low * (second - first) / (high - low)

    def _grid(self, value):
        return round(value / self.resolution) * self.resolution

    def _trail(self):
        return ", ".join(f"{value * 1e12:.1f} ps {'pass' if outcome else 'fail'}" for value, outcome in self.tried)

    def least_passing(self, seed, failing=None, exact=False):
        """The least passing value, searched from the seed; upward from a value that was asked and failed,
        where one is given, without asking the seed; or, where the seed is expected to be the answer (exact),
        by asking the value just below it first and then the seed."""
        if self.resolution <= 0 or self.first_step < self.resolution:
            raise ValueError("the first step must be at least the resolution, which must be positive")
        seed = self._grid(seed)
        step = self.first_step
        self.found_slope = None
        passing = None
        if failing is not None:
            if (failing, False) not in self.tried:
                raise ValueError(f"{failing * 1e12:.1f} ps was not asked and failed")
        elif exact:
            below = seed - self.resolution
            if self.ask(below):
                passing = below
            elif self.ask(seed):
                return self._finish(seed, below)
            else:
                failing = seed
        elif self.ask(seed):
            passing = seed
        else:
            failing = seed
        # bracket: double the step away from the last value, or go to where the margins put the boundary, a
        # little further each time that falls short
        previous, reach = None, 1.25
        while passing is None or failing is None:
            near = passing if failing is None else failing
            ahead = -1 if failing is None else 1
            zero = self._zero(near, previous)
            if zero is not None and (zero - near) * ahead > 0:
                distance = min(reach * abs(zero - near) + self.resolution, REACH * step)
                reach *= 2
            else:
                distance = 2 * step if previous is not None else step
            step = distance
            value = self._grid(near + ahead * distance)
            previous = near
            if self.ask(value):
                passing = value
            else:
                failing = value
        end, same = None, 0
        while passing - failing > self.resolution * 1.5:
            middle = self._grid((passing + failing) / 2)
            zero = self._zero(failing, passing)
            # where the line has moved the same end twice running across a wide bracket, it bends away, and one
            # bisection follows
            line = zero is not None and (same < 2 or passing - failing <= 4 * self.resolution)
            if line:
                middle = min(max(self._grid(zero + 0.5 * self.resolution), failing + self.resolution),
                             passing - self.resolution)
            if middle in (passing, failing):
                break
            if self.ask(middle):
                passing, moved = middle, "passing"
            else:
                failing, moved = middle, "failing"
            same = same + 1 if line and moved == end else (1 if line else 0)
            end = moved if line else None
        return self._finish(passing, failing)

    def _finish(self, passing, failing):
        """The value found, keeping the slope of the margins nearest to it."""
        near = sorted(self.margins, key=lambda value: abs(value - passing))[:2]
        if len(near) == 2 and self.margins[near[0]] != self.margins[near[1]]:
            self.found_slope = (self.margins[near[1]] - self.margins[near[0]]) / (near[1] - near[0])
        return passing

    @property
    def runs(self):
        return len(self.tried)
