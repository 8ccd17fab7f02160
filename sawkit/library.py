from sawkit.cells.guard_ring import GuardRing
from sawkit.cells.pair import Group
from sawkit.units import um


def cells():
    """The cells signed off in the primitives configuration."""
    return [
        Group(name="pair_n", kind="n", w=1.0 * um, l=1.0 * um, units=(2, 2)),
        Group(name="pair_p", kind="p", w=1.0 * um, l=1.0 * um, units=(2, 2)),
        GuardRing(name="guard_ring", kind="p", width=4.0 * um, height=4.0 * um),
    ]
