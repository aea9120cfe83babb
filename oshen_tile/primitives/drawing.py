import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from oshen_tile.tech import grids

CONTACT = 160
VIA = 190
CUTS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]


class LayoutError(ValueError):
    pass


class Drawing:
    def __init__(self, name, templates, library="oshen_tile"):
        self.design = Design(name=name, libname=library)
        self.templates = templates
        self.grid = grids.placement()
        self.count = 0

    def place(self, name, template_name, origin, transform="R0"):
        if template_name not in self.templates:
            raise LayoutError(f"{self.design.cellname}: no template {template_name}; cut it first")
        template = self.templates[template_name]
        instance = template.generate(name=name, transform=transform)
        position = self.grid.mn([grids.snap(origin[0]), grids.snap(origin[1])])
        self.design.place(instance, self.grid, position)
        return instance

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            grids.snap(value)
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.design.cellname}: a {layer} shape of no area at {x0}, {y0}, {x1}, {y1}")
        self.count += 1
        self.design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], name=f"r{self.count}"))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pin(self, net, layer, x0, y0, x1, y1, name=None):
        self.design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=net, name=name or f"pin_{net}"))

    def poly_contact(self, x, y):
        self.square("Cont", x, y, CONTACT)

    def stack(self, x, y, top, pad_width=500, pad_height=290, bottom="Metal1"):
        """Vias from bottom up to top at one point, with landing pads on the metals between."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels[1:]:
            self.square(CUTS[metal], x, y, VIA)
            if metal != top:
                self.rect(metal, x - pad_width // 2, y - pad_height // 2, x + pad_width // 2, y + pad_height // 2)
