"""Write a laygo2 design to GDS with klayout.db.

laygo2's own GDS interface needs gdspy and leaves nested virtual instances
and their pins untransformed, so the design is flattened here instead.
"""

from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo
import laygo2.util.transform as tf
import numpy as np

from gomsa.layout.layers import DBU_UM, GRID_NM, LAYERS, gds

LABEL_PURPOSES = ("label",)


class ExportError(ValueError):
    pass


def _place(xy, origin, transform):
    return origin + np.dot(np.asarray(xy), tf.Mt(transform).T)


def _box(corners, what):
    corners = np.sort(np.asarray(corners), axis=0)
    left, bottom = (int(v) for v in corners[0])
    right, top = (int(v) for v in corners[1])
    for value in (left, bottom, right, top):
        if value % GRID_NM:
            raise ExportError(f"{what} edge at {value} nm is off the {GRID_NM} nm grid")
    if right <= left or top <= bottom:
        raise ExportError(f"{what} has no area: {corners.tolist()}")
    return kdb.Box(left, bottom, right, top)


class _Writer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.indexes = {}

    def shapes(self, layer):
        key = gds(layer)
        if key not in self.indexes:
            self.indexes[key] = self.layout.layer(*key)
        return self.cell.shapes(self.indexes[key])

    def rect(self, rect, origin, transform, what):
        extension = np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])
        corners = np.sort(np.asarray(rect.xy), axis=0) + extension
        self.shapes(rect.layer).insert(_box(_place(corners, origin, transform), what))

    def pin(self, pin, origin, transform, what):
        elements = [pin] if pin.elements is None else list(np.asarray(pin.elements).flat)
        for element in elements:
            box = _box(_place(element.xy, origin, transform), what)
            name, _purpose = element.layer
            self.shapes((name, "drawing")).insert(box)
            self.shapes((name, "pin")).insert(box)
            self.label(name, element.netname or pin.netname, box.center())

    def label(self, metal, text, point):
        self.shapes((metal, "label")).insert(kdb.Text(text, kdb.Trans(point)))

    def element(self, name, obj, origin, transform):
        if isinstance(obj, lo.VirtualInstance):
            self.virtual(name, obj, origin, transform)
        elif isinstance(obj, lo.Rect):
            self.rect(obj, origin, transform, name)
        elif isinstance(obj, lo.Pin):
            self.pin(obj, origin, transform, name)
        elif isinstance(obj, lo.Text):
            point = _place(obj.xy, origin, transform)
            self.shapes(obj.layer).insert(kdb.Text(obj.text, kdb.Trans(kdb.Point(int(point[0]), int(point[1])))))
        else:
            raise ExportError(f"{name}: cannot export a {type(obj).__name__}")

    def virtual(self, name, inst, origin, transform):
        shape = (1, 1) if inst.shape is None else tuple(int(v) for v in inst.shape)
        pitch = np.zeros(2) if inst.pitch is None else np.asarray(inst.pitch)
        unit_transform = tf.combine(inst.transform, transform)
        for index in np.ndindex(shape):
            unit_xy = np.asarray(inst.xy) + np.dot(pitch * np.array(index), tf.Mt(inst.transform).T)
            unit_origin = _place(unit_xy, origin, transform)
            for element_name, element in inst.native_elements.items():
                # pins of a template are reached through its own shapes, not labelled again
                if isinstance(element, lo.Pin):
                    continue
                self.element(f"{name}.{element_name}", element, unit_origin, unit_transform)


def write_gds(design, path, cellname=None):
    """Flatten `design` into one top cell and write it; returns the klayout layout."""
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell(cellname or design.cellname)
    writer = _Writer(layout, cell)
    label_layers = {gds(key) for key in LAYERS if key[1] in LABEL_PURPOSES}
    for name, obj in design.items():
        writer.element(name, obj, np.array([0, 0]), "R0")
    for index in list(writer.indexes.values()):
        region = kdb.Region(cell.shapes(index))
        if region.is_empty():
            continue
        info = layout.get_info(index)
        if (info.layer, info.datatype) in label_layers:
            continue
        cell.shapes(index).clear()
        cell.shapes(index).insert(region.merged())
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout

