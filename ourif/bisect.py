MID_CODE = 64
WIDTH = 0.125
PROBE_LIMIT = 16


class Bisection:
    """Finds the input (in LSB) at which the code steps from 63 to 64.

    The first code, at zero input, names the one-LSB bin that holds the step,
    so halving starts from a 1 LSB bracket. An end of the bracket that no code
    has confirmed is simulated before the search ends; when its code disagrees
    the bracket moves outward by 1 LSB and halving goes on.
    """

    def __init__(self, width=WIDTH, limit=PROBE_LIMIT):
        self.width = width
        self.limit = limit
        self.low = self.high = None
        self.low_seen = self.high_seen = False
        self.level = 0.0
        self.taken = 0
        self.done = False

    def update(self, code):
        if self.done:
            raise RuntimeError("bisection already finished")
        if not 0 <= code < 2 * MID_CODE:
            raise ValueError(f"code {code} is out of range")
        above = code >= MID_CODE
        self.taken += 1
        if self.low is None:
            self._first(code, above)
        elif above:
            if self.level <= self.low + 1e-12:
                self.high, self.high_seen = self.low, True
                self.low, self.low_seen = self.low - 1.0, False
            else:
                self.high, self.high_seen = self.level, True
        elif self.level >= self.high - 1e-12:
            self.low, self.low_seen = self.high, True
            self.high, self.high_seen = self.high + 1.0, False
        else:
            self.low, self.low_seen = self.level, True
        self._next()

    def _first(self, code, above):
        """Bin of the step from the code at zero input."""
        self.low, self.high = float(MID_CODE - 1 - code), float(MID_CODE - code)
        self.low_seen = not above and self.low == self.level
        self.high_seen = above and self.high == self.level

    def _next(self):
        if self.high - self.low > self.width + 1e-12:
            self.level = 0.5 * (self.low + self.high)
        elif not self.low_seen:
            self.level = self.low
        elif not self.high_seen:
            self.level = self.high
        else:
            self.done = True
            return
        if self.taken >= self.limit:
            raise RuntimeError(f"no confirmed bracket after {self.taken} codes")

    @property
    def estimate(self):
        if not self.done:
            raise RuntimeError("bisection not finished")
        return 0.5 * (self.low + self.high)


def signed_worst(offsets):
    """The signed offset of larger magnitude."""
    if not offsets:
        raise ValueError("no offsets")
    return max(offsets, key=abs)
