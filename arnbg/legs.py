"""Resistances of the PTAT trim network between node b and the Q2 array."""

# Placeholder values in ohms, to be replaced by the designed ones.
# Every other module reads them from here.
LEGS = {
    # always-on leg
    "r_fixed": 33.86e3,
    "seg0": 0.412e3,
    "seg1": 0.815e3,
    "seg2": 1.595e3,
    # switched legs
    "leg3": 403.5e3,
    "leg4": 201.8e3,
    "leg5": 100.9e3,
    # NMOS switch on-resistance
    "rsw0": 60.0,
    "rsw1": 60.0,
    "rsw2": 60.0,
    "rsw3": 300.0,
    "rsw4": 300.0,
    "rsw5": 300.0,
}
