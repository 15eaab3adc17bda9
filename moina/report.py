import math
import sys

from .errors import MeasureError


class Report:
    """Figures and notes, held back until every figure is known."""

    def __init__(self):
        self.lines = []

    def figure(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        self.lines.append(f"{name} = {value:#.7g}")

    def note(self, text):
        if "=" in text:
            raise ValueError("notes must not contain '='")
        self.lines.append(text)

    def emit(self, stream=None):
        stream = stream or sys.stdout
        for line in self.lines:
            print(line, file=stream)

    def figures(self):
        """Figures as a dict, for tests and scripts."""
        result = {}
        for line in self.lines:
            name, equals, value = line.partition(" = ")
            if equals:
                result[name] = float(value)
        return result
