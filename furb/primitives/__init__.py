# The functions shadow the modules of the same name (inductor, mirror, pair, guard_ring) as attributes of the
# package, so reach such a module through importlib.import_module.
from furb.primitives.capacitor import cmim_array
from furb.primitives.guard_ring import guard_ring
from furb.primitives.inductor import inductor
from furb.primitives.mirror import mirror
from furb.primitives.mos import nmos, pmos
from furb.primitives.pad import rf_pad
from furb.primitives.pair import pair
from furb.primitives.resistor import rppd_array, rsil_array

# by the name the command line takes
PRIMITIVES = {function.__name__: function for function in (
    nmos, pmos, mirror, pair, rppd_array, rsil_array, cmim_array, guard_ring, rf_pad, inductor)}

__all__ = ["PRIMITIVES", *PRIMITIVES]
