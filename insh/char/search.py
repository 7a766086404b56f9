"""Seeded bracket-and-bisect search for the least passing value of a constraint."""

from dataclasses import dataclass, field

RESOLUTION = 1e-12
FIRST_STEP = 4e-12
RUN_LIMIT = 40


class SearchError(RuntimeError):
    pass


@dataclass
class Search:
    """The least value of a monotonic test, passing above and failing below, found to a resolution.

    The test is asked first at the seed, then at steps that double away from it until the outcome changes,
    then by bisection. Each value tried is kept in `tried`, in order, with its outcome.
    """
    passes: object
    resolution: float = RESOLUTION
    first_step: float = FIRST_STEP
    limit: int = RUN_LIMIT
    ceiling: float = None
    tried: list = field(default_factory=list)

    def _ask(self, value):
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
        return outcome

    def _trail(self):
        return ", ".join(f"{value * 1e12:.1f} ps {'pass' if outcome else 'fail'}" for value, outcome in self.tried)

    def least_passing(self, seed):
        if self.resolution <= 0 or self.first_step < self.resolution:
            raise ValueError("the first step must be at least the resolution, which must be positive")
        seed = round(seed / self.resolution) * self.resolution
        step = self.first_step
        if self._ask(seed):
            passing, failing = seed, seed - step
            while self._ask(failing):
                passing = failing
                step *= 2
                failing = passing - step
        else:
            failing, passing = seed, seed + step
            while not self._ask(passing):
                failing = passing
                step *= 2
                passing = failing + step
        while passing - failing > self.resolution * 1.5:
            middle = round((passing + failing) / 2 / self.resolution) * self.resolution
            if middle in (passing, failing):
                break
            if self._ask(middle):
                passing = middle
            else:
                failing = middle
        return passing

    @property
    def runs(self):
        return len(self.tried)
