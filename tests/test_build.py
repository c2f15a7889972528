from pathlib import Path

import klayout.db as db
import pytest

from gasketpad import clamp_sizing
from gasketpad.cells import clamp
from gasketpad.primitives import clamp_nmos

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "gp_clamp_fet.gds"


def built():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; run make build first")
    layout = db.Layout()
    layout.read(str(GDS))
    return layout


def shapes(layout, layer, datatype):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(layer, datatype)))


def test_ports_in_order():
    layout, _, _ = clamp.clamp_fet()
    assert [port.name for port in layout.ports] == ["VDD", "GATE", "VSS"]


def test_cut_counts_agree_with_the_gds():
    size = clamp_sizing.clamp()
    path = clamp_sizing.clamp_path(size)
    layout = built()
    licon, mcon, via1 = shapes(layout, 66, 44), shapes(layout, 67, 44), shapes(layout, 68, 44)
    y0 = clamp_nmos.TAP_NM + clamp_nmos.BAR_GAP_NM + clamp_nmos.BAR_NM + clamp_nmos.FINGER_EXTENSION_NM
    pitch = size.finger_l_nm + clamp_nmos.SD_NM
    strip = db.Region(db.Box(pitch, y0, pitch + clamp_nmos.SD_NM, y0 + size.finger_w_nm))
    assert (licon & strip).count() == path.licon_per_strip
    assert (mcon & strip).count() == path.mcon_per_strip
    y1 = y0 + size.finger_w_nm
    width = size.fingers_per_row * pitch + clamp_nmos.SD_NM
    bus = db.Region(db.Box(0, y1, width, y1 + clamp_nmos.DRAIN_ZONE_NM))
    assert (via1 & bus).count() == path.via1_per_drain_bus


def test_gds_has_every_finger():
    size = clamp_sizing.clamp()
    layout = built()
    poly, diffusion = shapes(layout, 66, 20), shapes(layout, 65, 20)
    gates = (poly & diffusion).merged()
    assert gates.count() == size.fingers
