"""The object every generator returns."""

from dataclasses import dataclass, field

import klayout.db as kdb


@dataclass
class Port:
    name: str
    layer: str
    box: kdb.Box


@dataclass
class Component:
    name: str
    cell: kdb.Cell
    spice: str
    ports: dict = field(default_factory=dict)
    owner: kdb.Layout = None
    geometry: dict = field(default_factory=dict)

    @property
    def bbox(self):
        """Bounding box in um."""
        return self.cell.dbbox()

    @property
    def area_um2(self):
        box = self.bbox
        return box.width() * box.height()
