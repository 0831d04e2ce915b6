import klayout.db as kdb
import laygo2.object as lo
import numpy as np
import pytest

from gomsa.layout.export import ExportError, write_gds
from gomsa.layout.layers import gds


def _unit_template():
    def pins(params=None):
        return {"A": lo.Pin(xy=np.array([[0, 0], [200, 200]]), layer=["met1", "pin"], netname="A")}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {
            "plate": lo.Rect(xy=np.array([[0, 0], [1000, 500]]), layer=["met1", "drawing"]),
            "mark": lo.Rect(xy=np.array([[0, 0], [100, 100]]), layer=["met2", "drawing"]),
        }
        return lo.VirtualInstance(
            xy=np.array([0, 0]), libname="test", cellname="unit", native_elements=elements,
            shape=shape, pitch=pitch, transform=transform, unit_size=np.array([1000, 500]),
            pins=pins(), name=name,
        )

    return lo.UserDefinedTemplate(lambda params=None: np.array([[0, 0], [1000, 500]]), pins, generate, name="unit")


def _boxes(layout, layer):
    index = layout.find_layer(*gds(layer))
    return sorted(
        (box.left, box.bottom, box.right, box.top)
        for box in (shape.bbox() for shape in layout.top_cell().shapes(index).each())
    )


def test_mirrored_and_arrayed_units_land_where_placed(tmp_path):
    design = lo.Design(name="top", libname="test")
    template = _unit_template()
    mirrored = template.generate(name="m", transform="MX")
    mirrored.xy = np.array([0, 5000])
    design.append(mirrored)
    arrayed = template.generate(name="a", shape=[2, 1], pitch=[3000, 0])
    arrayed.xy = np.array([10000, 0])
    design.append(arrayed)
    layout = write_gds(design, tmp_path / "top.gds", "top")
    assert _boxes(layout, "met2") == [(0, 4900, 100, 5000), (10000, 0, 10100, 100), (13000, 0, 13100, 100)]


def test_pin_gets_drawing_pin_and_label_in_top_cell(tmp_path):
    design = lo.Design(name="top", libname="test")
    design.append(lo.Pin(xy=np.array([[0, 0], [400, 200]]), layer=["met1", "pin"], netname="VSS", name="vss"))
    layout = write_gds(design, tmp_path / "top.gds", "top")
    assert _boxes(layout, ("met1", "drawing")) == [(0, 0, 400, 200)]
    assert _boxes(layout, ("met1", "pin")) == [(0, 0, 400, 200)]
    index = layout.find_layer(*gds(("met1", "label")))
    texts = [shape.text for shape in layout.top_cell().shapes(index).each() if shape.is_text()]
    assert [(text.string, text.x, text.y) for text in texts] == [("VSS", 200, 100)]


def test_overlapping_shapes_are_merged(tmp_path):
    design = lo.Design(name="top", libname="test")
    design.append(lo.Rect(xy=np.array([[0, 0], [500, 200]]), layer=["met1", "drawing"], name="a"))
    design.append(lo.Rect(xy=np.array([[400, 0], [900, 200]]), layer=["met1", "drawing"], name="b"))
    layout = write_gds(design, tmp_path / "top.gds", "top")
    assert _boxes(layout, "met1") == [(0, 0, 900, 200)]


@pytest.mark.parametrize(
    "corners, message",
    [([[0, 0], [502, 200]], "off the 5 nm grid"), ([[0, 0], [0, 200]], "no area")],
)
def test_bad_rect_fails(tmp_path, corners, message):
    design = lo.Design(name="top", libname="test")
    design.append(lo.Rect(xy=np.array(corners), layer=["met1", "drawing"], name="bad"))
    with pytest.raises(ExportError, match=message):
        write_gds(design, tmp_path / "top.gds", "top")


def test_unknown_layer_fails(tmp_path):
    design = lo.Design(name="top", libname="test")
    design.append(lo.Rect(xy=np.array([[0, 0], [500, 200]]), layer=["met9", "drawing"], name="bad"))
    with pytest.raises(KeyError, match="met9"):
        write_gds(design, tmp_path / "top.gds", "top")


def test_unsupported_object_fails(tmp_path):
    design = lo.Design(name="top", libname="test")
    design.append(lo.Path(xy=np.array([[0, 0], [500, 0]]), layer=["met1", "drawing"], width=140, name="p"))
    with pytest.raises(ExportError, match="Path"):
        write_gds(design, tmp_path / "top.gds", "top")
