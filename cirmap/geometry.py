"""Rectangles in um on the kit's grid, and the checks of lengths and counts handed to a drawer."""

import math
import numbers
from dataclasses import dataclass

from cirmap import tech


def require_length(name, value, error=ValueError):
    """A length in um must be a real, finite number. True and False are refused."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise error(f"{name} must be a finite length in um, not {value!r}")
    return value


def require_count(name, value, least=0, error=ValueError):
    """A count must be a whole number (an int, and no bool) of at least least."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise error(f"{name} must be a whole number of at least {least}, not {value!r}")
    return value


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted box {self}")

    @classmethod
    def from_dbox(cls, box):
        return cls(round(box.left, 6), round(box.bottom, 6), round(box.right, 6), round(box.top, 6))

    @classmethod
    def union(cls, boxes):
        boxes = list(boxes)
        if not boxes:
            raise ValueError("union of no boxes")
        return cls(min(b.x1 for b in boxes), min(b.y1 for b in boxes),
                   max(b.x2 for b in boxes), max(b.y2 for b in boxes))

    @property
    def width(self):
        return round(self.x2 - self.x1, 6)

    @property
    def height(self):
        return round(self.y2 - self.y1, 6)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Box(round(self.x1 + dx, 6), round(self.y1 + dy, 6),
                   round(self.x2 + dx, 6), round(self.y2 + dy, 6))

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def snapped(self):
        return Box(tech.snap(self.x1), tech.snap(self.y1), tech.snap(self.x2), tech.snap(self.y2))

    def contains(self, other):
        return (self.x1 <= other.x1 + 1e-9 and self.y1 <= other.y1 + 1e-9
                and self.x2 >= other.x2 - 1e-9 and self.y2 >= other.y2 - 1e-9)
