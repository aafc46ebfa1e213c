# ------------------------------------------------------------------
# test_devices.py    device cells from Magic's generators
# ------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from sugra import devices, tech
from sugra.devices import DeviceError

LAYER_NAMES = {
    tech.DIFF:  "diff",
    tech.TAP:   "tap",
    tech.POLY:  "poly",
    tech.NSDM:  "nsdm",
    tech.PSDM:  "psdm",
    tech.NWELL: "nwell",
    tech.CAPM:  "capm",
    tech.MET3:  "met3",
    tech.RPM:   "rpm",
    tech.MET1:  "met1",
}

SAMPLES = {
    "nfet_01v8":    {"w": 1, "l": 0.5, "nf": 2},
    "pfet_01v8":    {"w": 0.42, "l": 0.15},
    "cap_mim_m3_1": {"w": 2, "l": 2},
    "res_high_po":  {"l": 1, "nx": 1},
    "ptap":         {"w": 2},
    "ntap":         {"w": 2},
}

MINIMA = [(kind, key, low, rule)
          for kind, rows in tech.DEVICE_MINIMUM.items()
          for key, low, rule in rows]


def read_top(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    assert len(tops) == 1, [cell.name for cell in tops]
    return layout, tops[0]


def drawn_layers(layout, cell):
    layers = set()
    for index in layout.layer_indexes():
        if not cell.bbox_per_layer(index).empty():
            info = layout.get_info(index)
            layers.add((info.layer, info.datatype))
    return layers


# ------------------------------------------------------------------
# Generated cells
# ------------------------------------------------------------------

def test_every_kind_has_a_sample():
    assert set(SAMPLES) == set(devices.KINDS)


@pytest.mark.parametrize("kind", sorted(SAMPLES))
def test_cell_name_and_layers(kind, tmp_path):
    params = SAMPLES[kind]
    name, gds = devices.device(kind, out=tmp_path, **params)

    values = dict(devices.DEFAULTS[kind], **params)
    assert name == devices.cell_name(kind, values)
    assert gds == tmp_path / f"{name}.gds"
    assert gds.is_file()

    layout, top = read_top(gds)
    assert top.name == name

    missing = [LAYER_NAMES.get(layer, str(layer))
               for layer in devices.KINDS[kind][2]
               if layer not in drawn_layers(layout, top)]
    assert not missing, f"{name} has no shapes on {', '.join(missing)}"


def test_nfet_name_carries_its_sizes():
    name = devices.cell_name("nfet_01v8", {"w": 1, "l": 0.5, "nf": 2, "guard": 0})
    assert name == "nfet_01v8_w1p00_l0p50_nf2"


# ------------------------------------------------------------------
# Reuse
# ------------------------------------------------------------------

def test_repeated_request_reuses_the_file(tmp_path):
    params = SAMPLES["pfet_01v8"]
    name, gds = devices.device("pfet_01v8", out=tmp_path, **params)
    stamp = gds.stat().st_mtime_ns

    # the command false exits 1, so a second Magic run would raise
    again, path = devices.device("pfet_01v8", out=tmp_path, magic="false", **params)
    assert (again, path) == (name, gds)
    assert gds.stat().st_mtime_ns == stamp


# ------------------------------------------------------------------
# Refused requests
# ------------------------------------------------------------------

def test_unknown_kit(tmp_path):
    with pytest.raises(DeviceError, match="nokit"):
        devices.device("nfet_01v8", kit="nokit", out=tmp_path, **SAMPLES["nfet_01v8"])
    assert not list(tmp_path.iterdir())


def test_width_below_minimum(tmp_path):
    with pytest.raises(DeviceError, match=r"minimum of 0\.42 um"):
        devices.device("nfet_01v8", out=tmp_path, w=0.41, l=0.15)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("kind, key, low, rule", MINIMA,
                         ids=[f"{kind}-{key}" for kind, key, _, _ in MINIMA])
def test_every_minimum_is_enforced(kind, key, low, rule, tmp_path):
    params = dict(SAMPLES[kind], **{key: round(low - 0.01, 3)})
    message = re.escape(f"minimum of {low} um ({rule})")
    with pytest.raises(DeviceError, match=message):
        devices.device(kind, out=tmp_path, magic="false", **params)


def test_resistor_width_outside_the_kit(tmp_path):
    with pytest.raises(DeviceError, match="0.5 um is not one of the kit's widths"):
        devices.device("res_high_po", out=tmp_path, magic="false", w=0.5, l=5)


def test_resistor_width_picks_its_generator(tmp_path):
    name, gds = devices.device("res_high_po", out=tmp_path, w=1.41, l=5)
    layout = db.Layout()
    layout.read(str(gds))
    body = db.Region(layout.cell(name).begin_shapes_rec(layout.layer(*tech.RBODY))).bbox()
    assert (body.width() * layout.dbu, body.height() * layout.dbu) == pytest.approx((1.41, 5.0))


def test_unknown_kind(tmp_path):
    with pytest.raises(DeviceError, match="nodevice"):
        devices.device("nodevice", out=tmp_path, w=1, l=1)


def test_missing_size(tmp_path):
    with pytest.raises(DeviceError, match="needs l"):
        devices.device("nfet_01v8", out=tmp_path, w=1)


def test_run_without_gds(tmp_path):
    params = SAMPLES["nfet_01v8"]
    name = devices.cell_name("nfet_01v8", dict(devices.DEFAULTS["nfet_01v8"], **params))

    # true exits 0 and writes nothing
    with pytest.raises(DeviceError, match="wrote no GDS"):
        devices.device("nfet_01v8", out=tmp_path, magic="true", **params)
    assert not (tmp_path / f"{name}.gds").exists()

    logs = list(tmp_path.glob(f"{name}.*/magic.log"))
    assert len(logs) == 1


def test_fractional_finger_count_fails(tmp_path):
    with pytest.raises(DeviceError, match="whole number"):
        devices.device("nfet_01v8", out=tmp_path, w=1, l=0.5, nf=2.5)


def test_equal_values_share_one_name():
    first = devices.cell_name("nfet_01v8", {"w": 1, "l": 0.15, "nf": 1, "botc": 0})
    second = devices.cell_name("nfet_01v8", {"w": 1.0, "l": 0.15, "nf": 1.0, "botc": 0.0})
    assert first == second
