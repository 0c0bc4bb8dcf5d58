import math

from slotank import spiral


def context(fit_hz):
    """Numbers of the spiral model that the inductor3 template writes into its expressions."""
    epsilon_oxide = spiral.EPSILON0 * spiral.OXIDE_PERMITTIVITY
    between = spiral.TOPMETAL2_HEIGHT - spiral.TOPMETAL1_HEIGHT - spiral.TOPMETAL1_THICKNESS
    c1, c2, c3, c4 = spiral.MOHAN_OCTAGON

    # oxide and substrate per square metre of path, and the crossing overlap per square micrometre
    return {
        "fit_hz": fit_hz,
        "feed_um": spiral.FEED,
        "tan_eighth": repr(spiral.TAN_EIGHTH),
        "sqrt2": repr(math.sqrt(2)),
        "two_pi": repr(2 * math.pi),
        "via_enclosure": spiral.TOPVIA2_ENCLOSURE,
        "via_space": spiral.TOPVIA2_SPACE,
        "via_size": spiral.TOPVIA2_SIZE,
        "via_ohm": spiral.TOPVIA2_OHM,
        "tc_topmetal2": spiral.TOPMETAL2_TC,
        "tc_topmetal1": spiral.TOPMETAL1_TC,
        "nominal": spiral.NOMINAL_TEMPERATURE,
        "colder": spiral.FIT_TEMPERATURES[0],
        "hotter": spiral.FIT_TEMPERATURES[1],
        "skin_reactance": spiral.SKIN_REACTANCE,
        "skin2": repr(1 / (spiral.TOPMETAL2_THICKNESS * 1e-6 * math.pi * spiral.MU0)),
        "skin1": repr(1 / (spiral.TOPMETAL1_THICKNESS * 1e-6 * math.pi * spiral.MU0)),
        "mu0": repr(spiral.MU0),
        "mu0_2pi": repr(spiral.MU0 / (2 * math.pi)),
        "c1": c1,
        "c2": c2,
        "c3": c3,
        "c4": c4,
        "t2": spiral.TOPMETAL2_THICKNESS,
        "oxide": repr(epsilon_oxide / (spiral.TOPMETAL2_HEIGHT * 1e-6)),
        "substrate_c": repr(spiral.EPSILON0 * spiral.SILICON_PERMITTIVITY / (spiral.SUBSTRATE_DEPTH * 1e-6)),
        "substrate_g": repr(1 / (spiral.SUBSTRATE_OHM_M * spiral.SUBSTRATE_DEPTH * 1e-6)),
        "overlap": repr(epsilon_oxide * 1e-12 / (between * 1e-6)),
    }
