import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.plant import Plant

CASES = Path(__file__).resolve().parents[1] / "cases" / "plants.toml"
KNOWN_KEYS = {"name", "fo_mhz", "vsq_mv", "offset_mv", "expect"}


class PlantError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    fo_mhz: tuple
    vsq_mv: float
    offset_mv: float
    q: float
    gain: float
    expect: int | None = None

    def plant(self):
        return Plant(fo_table(self.fo_mhz), self.q, self.gain, 2 * self.vsq_mv * 1e-3, self.offset_mv * 1e-3)


def fo_table(fo_mhz):
    """f_o in Hz at every code, log-linear between the values at codes 0, 32 and 63."""
    values = [float(value) for value in fo_mhz]
    if len(values) != 3 or not all(math.isfinite(value) and value > 0 for value in values):
        raise PlantError(f"f_o at codes 0, 32 and 63 must be three positive numbers, not {fo_mhz!r}")
    return np.exp(np.interp(np.arange(64), [0, 32, 63], np.log(np.array(values) * 1e6)))


def load(path=CASES):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    q, gain = number(table, "q"), number(table, "gain")
    cases = {}
    for entry in table.get("plant", []):
        unknown = set(entry) - KNOWN_KEYS
        if unknown:
            raise PlantError(f"unknown keys {sorted(unknown)} in {path}")
        name = entry.get("name")
        if not isinstance(name, str) or name in cases:
            raise PlantError(f"plant name {name!r} missing or repeated in {path}")
        expect = entry.get("expect")
        if expect is not None and (isinstance(expect, bool) or not isinstance(expect, int) or not 0 <= expect <= 63):
            raise PlantError(f"{name}: expect must be a code from 0 to 63")
        fo_table(entry.get("fo_mhz", ()))
        cases[name] = Case(name, tuple(entry["fo_mhz"]), number(entry, "vsq_mv"),
                           number(entry, "offset_mv", 0.0), q, gain, expect)
    if not cases:
        raise PlantError(f"no plants in {path}")
    return cases


def number(table, key, default=None):
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{key} must be a number, not {value!r}")
    return float(value)
