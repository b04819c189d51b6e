import math
import re
from pathlib import Path

import numpy as np

from colamp import ColampError, read_ascii


class ParamError(ColampError):
    pass


NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*$")


class Params:
    def __init__(self, values, path):
        self._values = values
        self.path = path

    def __contains__(self, name):
        return name in self._values

    def values(self, name):
        """The value of name as a 1-D array, one entry or more."""
        if name not in self._values:
            raise ParamError(f"{self.path}: parameter {name} missing")
        return np.array(self._values[name], dtype=float)

    def scalar(self, name):
        values = self.values(name)
        if values.size != 1:
            raise ParamError(f"{self.path}: parameter {name} must be one number, has {values.size}")
        return float(values[0])

    def with_plan(self, plan, source):
        """These parameters and a bench's read plan, which must not repeat any of them."""
        repeated = sorted(set(plan) & set(self._values))
        if repeated:
            raise ParamError(f"{self.path}: {', '.join(repeated)} also given by {source}")
        return Params(self._values | {name: list(values) for name, values in plan.items()}, self.path)

    def positive(self, name):
        value = self.scalar(name)
        if value <= 0:
            raise ParamError(f"{self.path}: parameter {name} must be positive, is {value:g}")
        return value


def read_params(path):
    path = Path(path)
    text = read_ascii(path, "parameter file", ParamError)

    values = {}
    for number, raw_line in enumerate(text.splitlines(), start=1):
        line = raw_line.strip()
        if not line or line[0] in "*#":
            continue

        # ngspice's echo keeps the quotes of a quoted argument when it is redirected to a file
        if len(line) >= 2 and line[0] == '"' and line[-1] == '"':
            line = line[1:-1].strip()

        name, equals, value_text = line.partition("=")
        name = name.strip()
        if not equals or not NAME.match(name):
            raise ParamError(f"{path}:{number}: cannot parse '{raw_line.strip()[:60]}'")
        try:
            numbers = [float(word) for word in value_text.split()]
        except ValueError:
            raise ParamError(f"{path}:{number}: value of {name} is not a number list "
                             f"'{value_text.strip()[:60]}'") from None
        if not numbers:
            raise ParamError(f"{path}:{number}: {name} has no value")
        if not all(math.isfinite(item) for item in numbers):
            raise ParamError(f"{path}:{number}: {name} holds NaN or inf")
        if name in values:
            raise ParamError(f"{path}:{number}: {name} given twice")
        values[name] = numbers
    return Params(values, path)
