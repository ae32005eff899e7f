"""The process kit that fosrail knows, and the names of its devices."""

KITS = ("ihp-sg13g2",)

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)
PNP_MODELS = ("pnpMPA",)

# smallest drawing step of the kit
GRID_UM = 0.005

# contact cut, size and space (Cnt.a, Cnt.b)
CONTACT = {"size": 0.16, "space": 0.18}


class KitError(RuntimeError):
    pass


def check_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; fosrail knows {', '.join(KITS)}")
    return name


def snap(value_um):
    """Round a length in um to the kit's grid."""
    return round(round(value_um / GRID_UM) * GRID_UM, 3)
