MID_CODE = 64


class Bisection:
    """Finds the input (in LSB) at which the code steps from 63 to 64."""

    def __init__(self, bound, steps=5):
        self.bound = bound
        self.low = -bound
        self.high = bound
        self.steps = steps
        self.taken = 0

    @property
    def level(self):
        return 0.5 * (self.low + self.high)

    @property
    def done(self):
        return self.taken >= self.steps

    def update(self, code):
        if self.done:
            raise RuntimeError("bisection already finished")
        if not 0 <= code < 2 * MID_CODE:
            raise ValueError(f"code {code} is out of range")
        if code >= MID_CODE:
            self.high = self.level
        else:
            self.low = self.level
        self.taken += 1

    @property
    def at_bound(self):
        """True when every step went the same way, so the edge may lie outside."""
        if not self.taken:
            return False
        return self.low <= -self.bound + 1e-12 or self.high >= self.bound - 1e-12

    @property
    def estimate(self):
        return self.level


def signed_worst(offsets):
    """The signed offset of larger magnitude."""
    if not offsets:
        raise ValueError("no offsets")
    return max(offsets, key=abs)
