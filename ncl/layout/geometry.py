"""Rectangles per layer and net, in nm, and the distances that the rules need."""

from dataclasses import dataclass

# wiring grid (nm): half the contacted gate pitch, so contacts, gates and wires share it
PITCH = 85


@dataclass(frozen=True)
class Rect:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.right < self.left or self.top < self.bottom:
            raise ValueError(f"inverted rectangle {self}")

    @classmethod
    def around(cls, x, y, half_width, half_height=None):
        half_height = half_width if half_height is None else half_height
        return cls(x - half_width, y - half_height, x + half_width, y + half_height)

    def width(self):
        return self.right - self.left

    def height(self):
        return self.top - self.bottom

    def area(self):
        return self.width() * self.height()

    def grow(self, amount):
        return Rect(self.left - amount, self.bottom - amount, self.right + amount, self.top + amount)

    def overlaps(self, other):
        return self.left < other.right and other.left < self.right and self.bottom < other.top and other.bottom < self.top

    def touches(self, other):
        return self.left <= other.right and other.left <= self.right and self.bottom <= other.top and other.bottom <= self.top

    def gap(self, other):
        dx = max(0, other.left - self.right, self.left - other.right)
        dy = max(0, other.bottom - self.top, self.bottom - other.top)
        return dx, dy

    def distance(self, other):
        dx, dy = self.gap(other)
        return (dx * dx + dy * dy) ** 0.5

    def union_box(self, other):
        return Rect(min(self.left, other.left), min(self.bottom, other.bottom), max(self.right, other.right), max(self.top, other.top))


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str
    rect: Rect
