from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str
    net: str | None
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")

    def contains(self, other):
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and self.x1 >= other.x1 and self.y1 >= other.y1)


@dataclass
class Built:
    """A realised cell: rectangles in nm on the table's real layers, and its ports in order."""
    name: str
    width: int
    height: int
    rects: list[Rect] = field(default_factory=list)
    ports: dict[str, str] = field(default_factory=dict)
    labels: dict[str, tuple[int, int]] = field(default_factory=dict)
    stages: tuple = ()

    def on(self, layer, net=None):
        return [r for r in self.rects if r.layer == layer and (net is None or r.net == net)]
