# ----------------------------------------------------------------------
# test_dev.py  Limits of the typed devices
# ----------------------------------------------------------------------

import pytest

from assayfront import dev
from assayfront.dev import DeviceError
from assayfront.tech import KitError

# ----------------------------------------------------------------------
# Limits, just inside and just past
# ----------------------------------------------------------------------

INSIDE = [
    (dev.pfet_01v8_lvt, dict(w=0.42, l=0.35)),
    (dev.pfet_01v8_lvt, dict(w=20, l=20, nf=2)),
    (dev.nfet_01v8_lvt, dict(w=0.42, l=0.15)),
    (dev.nfet_01v8_lvt, dict(w=4.2, l=0.15, nf=10)),
    (dev.nfet_03v3_nvt, dict(w=0.42, l=0.5)),
    (dev.nfet_03v3_nvt, dict(w=1, l=0.905)),
]

PAST = [
    (dev.pfet_01v8_lvt, dict(w=0.42, l=0.345), "l=0.345 um is below"),
    (dev.pfet_01v8_lvt, dict(w=0.415, l=1), "w/nf=0.415 um is below"),
    (dev.pfet_01v8_lvt, dict(w=1, l=20.25), "above the kit's largest binned length"),
    (dev.pfet_01v8_lvt, dict(w=4.15, l=1, nf=10), "w/nf=0.415"),
    (dev.nfet_01v8_lvt, dict(w=0.42, l=0.145), "l=0.145 um is below"),
    (dev.nfet_01v8_lvt, dict(w=0.415, l=0.15), "w/nf=0.415 um is below"),
    (dev.nfet_03v3_nvt, dict(w=0.42, l=0.495), "l=0.495 um is below"),
    (dev.nfet_03v3_nvt, dict(w=0.42, l=0.91), "above the kit's largest binned length"),
    (dev.nfet_03v3_nvt, dict(w=101.01, l=0.5), "w/nf=101.01 um is above"),
]


@pytest.mark.parametrize("make, size", INSIDE)
def test_sizes_inside_the_limits(make, size):
    m = make(**size)
    assert m.w == size["w"] and m.l == size["l"]


@pytest.mark.parametrize("make, size, words", PAST)
def test_sizes_past_the_limits(make, size, words):
    with pytest.raises(DeviceError, match=words.replace("(", r"\(")) as err:
        make(**size)
    assert make.__name__ in str(err.value)


@pytest.mark.parametrize("size", [
    dict(w=1, l=1, nf=0), dict(w=1, l=1, nf=1.5), dict(w=1, l=1, nf=True),
    dict(w=-1, l=1), dict(w=1, l=float("nan")), dict(w="1", l=1),
    dict(w=1, l=1, ns=0), dict(w=1, l=1, ns=2.0), dict(w=1, l=1, ns=False),
])
def test_garbled_values(size):
    with pytest.raises(DeviceError):
        dev.pfet_01v8_lvt(**size)


def test_off_grid_size():
    with pytest.raises(DeviceError, match="grid"):
        dev.pfet_01v8_lvt(w=1.0013, l=1)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        dev.nfet_01v8_lvt(w=1, l=1, kit="nokit")


def test_kit_missing_from_pdk_root(monkeypatch, tmp_path):
    from assayfront import tech
    tech.model_bins.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    try:
        with pytest.raises(KitError, match="not installed"):
            dev.nfet_01v8_lvt(w=1, l=1)
    finally:
        tech.model_bins.cache_clear()


def test_area_and_fingers():
    m = dev.pfet_01v8_lvt(w=40, l=20, nf=4)
    assert m.finger_w == 10 and m.area == 800
    assert m.spice_model == "sky130_fd_pr__pfet_01v8_lvt"


def test_series_stack():
    m = dev.pfet_01v8_lvt(w=40, l=20, nf=2, ns=4)
    assert m.area == 3200 and m.finger_w == 20
    lay = m.layout("m", "d", "g", "s", "b")
    assert len(lay.devices) == 8

    # every chain runs from s to d through its own inner nets
    for j in range(2):
        chain = [x for x in lay.devices if x.name.startswith(f"m_{j}_")]
        assert len(chain) == 4 and {chain[0].s, chain[-1].d} == {"s", "d"}
        for lower, upper in zip(chain, chain[1:]):
            assert lower.d == upper.s and lower.d.startswith("m_n")


def test_series_stack_limits_apply_to_each_gate():
    with pytest.raises(DeviceError, match="l=0.345"):
        dev.pfet_01v8_lvt(w=1, l=0.345, ns=4)
