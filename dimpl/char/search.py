from dimpl.char.decks import CharError


class Search:
    """The least margin that passes, where every margin above the boundary passes and every
    one below fails.

    A train of stepped margins brackets the boundary between its last failing margin and the
    margin after it, and each bisection then halves the bracket. The value is the bracket's
    passing end, so it is never below the boundary found.
    """

    def __init__(self, name, margins):
        if len(margins) < 2 or any(b <= a for a, b in zip(margins, margins[1:])):
            raise CharError(f"{name}: the train needs two or more rising margins")
        self.name = name
        self.margins = list(margins)
        self.low = self.high = None

    def train(self, passed, where=""):
        """passed: one result per train margin, in order."""
        if len(passed) != len(self.margins):
            raise CharError(f"{self.name}: {len(passed)} results for {len(self.margins)} margins")
        if not passed[-1]:
            raise CharError(f"{where}: {self.name} fails even at the train's largest margin, "
                            f"{self.margins[-1] * 1e9:.4g} ns")
        failing = [k for k, ok in enumerate(passed) if not ok]
        if not failing:
            raise CharError(f"{where}: {self.name} passes even at the train's least margin, "
                            f"{self.margins[0] * 1e9:.4g} ns, so the train does not bracket it")
        last = failing[-1]
        self.low, self.high = self.margins[last], self.margins[last + 1]

    def probe(self):
        return (self.low + self.high) / 2

    def judge(self, passed):
        middle = self.probe()
        if passed:
            self.high = middle
        else:
            self.low = middle

    @property
    def value(self):
        return self.high

    @property
    def resolution(self):
        return self.high - self.low


def least_passing(name, margins, passes, bisections):
    """The whole search on a pass/fail function of the margin, one margin at a time."""
    search = Search(name, margins)
    search.train([passes(margin) for margin in margins], name)
    for _ in range(bisections):
        search.judge(passes(search.probe()))
    return search.value
