import math
import re
from dataclasses import dataclass, field

LINE = re.compile(r"(pass|fail) (\w+) (\S.*)|done_us (\w+) (\S+)|end (\w+)")


class ResultError(Exception):
    pass


@dataclass
class Summary:
    checks: int = 0
    failures: list = field(default_factory=list)
    done_us: dict = field(default_factory=dict)

    @property
    def worst_done_us(self):
        return max(self.done_us.values())


def done_time_us(release_ns, samples):
    """Reset release to the first clock edge at which done reads high, from (time_ns, done) samples."""
    previous, low_seen = release_ns, False
    for time_ns, done in samples:
        if not time_ns > previous:
            raise ResultError(f"sample at {time_ns} ns is not after {previous} ns")
        if done not in (0, 1):
            raise ResultError(f"done reads {done!r} at {time_ns} ns")
        if done:
            if not low_seen:
                raise ResultError(f"done is already high at {time_ns} ns, the first edge after release")
            return (time_ns - release_ns) / 1e3
        previous, low_seen = time_ns, True
    raise ResultError("done never rose")


def runs(codes):
    """The codes in the order visited, each run of equal codes once."""
    return [code for index, code in enumerate(codes) if index == 0 or code != codes[index - 1]]


class Log:
    """Append-only record of one bench test's checks, read back by parse()."""

    def __init__(self, path, test):
        self.path, self.test = path, test

    def write(self, line):
        with open(self.path, "a") as handle:
            handle.write(line + "\n")

    def check(self, ok, text):
        self.write(f"{'pass' if ok else 'fail'} {self.test} {text}")
        return ok

    def done(self, name, done_us):
        self.write(f"done_us {name} {done_us!r}")

    def end(self):
        self.write(f"end {self.test}")


def parse(text, tests):
    """Count the checks of a finished bench; every test in tests must have ended, and done_us must be reported."""
    summary, ended = Summary(), set()
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line)
        if not match:
            raise ResultError(f"line {number} unreadable: {line!r}")
        verdict, test, message, name, value, last = match.groups()
        if last:
            ended.add(last)
        elif verdict:
            summary.checks += 1
            if verdict == "fail":
                summary.failures.append(f"{test}: {message}")
        else:
            try:
                done_us = float(value)
            except ValueError:
                raise ResultError(f"line {number}: done_us {value!r} is no number") from None
            if math.isnan(done_us) or done_us <= 0:
                raise ResultError(f"line {number}: done_us {value!r} out of range")
            summary.done_us[name] = max(done_us, summary.done_us.get(name, 0.0))
    missing = [test for test in tests if test not in ended]
    if missing:
        raise ResultError(f"no end line for {', '.join(missing)}")
    if not summary.done_us:
        raise ResultError("no done_us line")
    if not summary.checks:
        raise ResultError("no checks")
    return summary
