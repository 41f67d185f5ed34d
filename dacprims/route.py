import math

import klayout.db as db

from dacprims.errors import PlacementError


class Drawing:
    """Shapes of one cell on the kit's layers, in nm, and the pins drawn so far."""

    def __init__(self, layout, cell, kit, labels=True):
        self.layout = layout
        # a part placed inside a block records its pins for the block's wiring but draws no label
        self.labels = labels
        self.cell = cell
        self.kit = kit
        self.pins = {}
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            layer, datatype = self.kit.LAYERS[name]
            self._layers[name] = self.layout.layer(layer, datatype)
        return self._layers[name]

    def _index(self, pair):
        return self.layout.layer(*pair)

    def on_grid(self, *values):
        grid = self.kit.GRID
        for value in values:
            if value % grid:
                raise PlacementError(f"{value} nm is off the {grid} nm grid")

    def rect(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.on_grid(x1, y1, x2, y2)
        box = db.Box(x1, y1, x2, y2)
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def centred(self, name, x, y, width, height):
        return self.rect(name, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def cut(self, name, x, y):
        size = self.kit.RULES[name]["size"]
        return self.centred(name, x, y, size, size)

    def via(self, lower, upper, x, y):
        """One cut between two adjacent metals, with square pads on both."""
        name = self.kit.CUTS[(lower, upper)]
        size = self.kit.RULES[name]["size"]
        below, above = self.kit.RULES["enclosure"][name]
        self.cut(name, x, y)
        for metal, enclosure in ((lower, below), (upper, above)):
            pad = max(size + 2 * enclosure, self.kit.RULES["width"][metal])
            pad += pad % (2 * self.kit.GRID)
            self.centred(metal, x, y, pad, pad)

    def kit_pair(self, first, second):
        """The two metals in stack order, lower first."""
        metals = self.kit.STACK
        return tuple(sorted((first, second), key=metals.index))

    def stack(self, lower, upper, x, y):
        """Cuts from lower up to upper at one point; each metal between gets a pad of its least area."""
        metals = self.kit.STACK
        bottom, top = metals.index(lower), metals.index(upper)
        for index in range(bottom, top):
            self.via(metals[index], metals[index + 1], x, y)
        for metal in metals[bottom + 1:top]:
            area = self.kit.RULES.get("min_area", {}).get(metal)
            if area:
                # the least square side, rounded up to twice the grid so that it centres on it
                step = 2 * self.kit.GRID
                side = -(-(math.isqrt(area - 1) + 1) // step) * step
                self.centred(metal, x, y, side, side)

    def pin(self, metal, net, box):
        self.pins.setdefault(net, []).append((metal, box))
        if not self.labels:
            return
        drawn, _ = self.kit.PIN_LAYERS[metal]
        self.cell.shapes(self._index(drawn)).insert(box)
        self.label(metal, net, box)

    def label(self, metal, net, box):
        """A net name at the centre of a drawn shape; alone, for a net that is no port."""
        _, text = self.kit.PIN_LAYERS[metal]
        grid = self.kit.GRID
        centre = box.center()
        self.cell.shapes(self._index(text)).insert(db.Text(net, db.Trans(centre.x // grid * grid, centre.y // grid * grid)))

    def place(self, child, x, y, mirror_x=False):
        self.on_grid(x, y)
        trans = db.Trans(db.Trans.M0 if mirror_x else db.Trans.R0, x, y)
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
        return trans
