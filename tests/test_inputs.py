import pytest

from sawkit.cells.guard_ring import GuardRing
from sawkit.cells.pair import Group
from sawkit.units import ureg, um


def pair(**changes):
    values = dict(name="pair_n", kind="n", w=1.0 * um, l=1.0 * um, units=(2, 2))
    values.update(changes)
    return Group(**values)


@pytest.mark.parametrize(
    "field, value, start, words",
    [
        ("l", 1.0, "l=1.0", "needs a unit"),
        ("w", 2, "w=2", "needs a unit"),
        ("l", 1.0 * ureg.second, "l=1.0 s", "wrong dimension"),
        ("w", 1.002 * um, "w=1.002 µm", "off the 5 nm grid"),
        ("l", 0.495 * um, "l=0.495 µm", "under the minimum of 0.5 um (poly.13"),
        ("w", 0.415 * um, "w=0.415 µm", "under the minimum of 0.42 um"),
        ("units", (2, 0), "units[1]=0", "count under 1"),
        ("units", (2, 1.5), "units[1]=1.5", "whole number"),
        ("units", (2,), "units=(2,)", "two or more devices"),
        ("kind", "x", "kind='x'", "one of"),
    ],
)
def test_bad_field_names_field_value_and_rule(field, value, start, words):
    with pytest.raises(ValueError) as error:
        pair(**{field: value})
    message = str(error.value)
    assert message.startswith(start + ":")
    assert words in message


def test_missing_field():
    with pytest.raises(ValueError, match=r"^l=<missing>: a required field is missing"):
        Group(name="pair_n", kind="n", w=1.0 * um, units=(2, 2))


def test_limits_are_met_exactly():
    assert pair(l=0.5 * um, w=0.42 * um).l == 0.5 * um
    assert pair(l=500 * ureg.nm).l.to(um).magnitude == pytest.approx(0.5)


def test_guard_ring_fields():
    with pytest.raises(ValueError, match="^kind='x'"):
        GuardRing(name="ring", kind="x", width=4 * um, height=4 * um)
    with pytest.raises(ValueError, match="^height=0.5 µm: under the minimum of 1.0 um"):
        GuardRing(name="ring", kind="p", width=4 * um, height=0.5 * um)
