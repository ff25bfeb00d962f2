# rppd and cap_cmim of IHP SG13G2 as cornerRES.lib, cornerCAP.lib and their model cards give them

import math

RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
# substrate capacitance of rppd per um^2 and per um of edge
RPPD_AREA_FF = 0.090
RPPD_EDGE_FF = 0.025

CMIM_AREA_FF = {"typ": 1.5, "bcs": 1.35, "wcs": 1.65}
CMIM_EDGE_FF = 0.040
CMIM_TC1 = 3.6e-6

TNOM_C = 27.0


def res_corner(corner):
    return corner.get("res", "typ")


def cap_corner(corner):
    return corner.get("cap", "typ")


def rppd_scale(corner):
    """An rppd resistor at this corner over its typical value at 27 C."""
    delta = corner["temp"] - TNOM_C
    sheet = RPPD_SHEET[res_corner(corner)] / RPPD_SHEET["typ"]
    return sheet * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta**2)


def cmim_scale(corner):
    delta = corner["temp"] - TNOM_C
    return CMIM_AREA_FF[cap_corner(corner)] / CMIM_AREA_FF["typ"] * (1 + CMIM_TC1 * delta)


def rppd_length_um(ohms, w_um):
    """Length of an rppd strip of width w_um with the typical value ohms."""
    return ohms / RPPD_SHEET["typ"] * w_um


def rppd_capacitance(ohms, w_um):
    """Substrate capacitance (F) of an rppd strip, spread along it."""
    length = rppd_length_um(ohms, w_um)
    return (RPPD_AREA_FF * length * w_um + RPPD_EDGE_FF * 2 * (length + w_um)) * 1e-15


# Device geometry

# An rppd strip measures as rsh (l / (w + 12 nm)) + 140 Ohm in a typical operating point
RPPD_WIDEN_UM = 0.012
RPPD_CONTACTS_OHM = 140.0
RPPD_W_UM = 0.5
CMIM_SIDE_MOST_UM = 70.0
GRID_UM = 0.01


class GeometryError(ValueError):
    pass


def _on_grid(um):
    return round(round(um / GRID_UM) * GRID_UM, 6)


def cmim(pf, side_most_um=CMIM_SIDE_MOST_UM):
    """Square cap_cmim units of at most side_most_um whose area and edge make pf at the typical corner."""
    if not pf > 0:
        raise GeometryError(f"cap_cmim of {pf!r} pF")
    area, edge = CMIM_AREA_FF["typ"], CMIM_EDGE_FF
    unit_pf = (area * side_most_um**2 + edge * 4 * side_most_um) * 1e-3
    units = max(1, math.ceil(pf / unit_pf - 1e-9))
    each_ff = pf * 1e3 / units
    # area a s^2 plus edge 4 e s
    side = (-4 * edge + math.sqrt((4 * edge) ** 2 + 4 * area * each_ff)) / (2 * area)
    return {"side_um": _on_grid(side), "units": units}


def cmim_pf(geometry):
    """The typical capacitance of cap_cmim units."""
    side = geometry["side_um"]
    return geometry["units"] * (CMIM_AREA_FF["typ"] * side**2 + CMIM_EDGE_FF * 4 * side) * 1e-3


def rppd(ohms, w_um=RPPD_W_UM, segments=1):
    """rppd strips in series that make ohms at the typical corner."""
    each = ohms / segments
    if not each > RPPD_CONTACTS_OHM:
        raise GeometryError(f"rppd of {each!r} Ohm is no longer than its contacts")
    length = (each - RPPD_CONTACTS_OHM) * (w_um + RPPD_WIDEN_UM) / RPPD_SHEET["typ"]
    return {"w_um": w_um, "l_um": _on_grid(length), "segments": segments}


def rppd_ohms(geometry):
    """The typical resistance of rppd strips in series."""
    each = RPPD_SHEET["typ"] * geometry["l_um"] / (geometry["w_um"] + RPPD_WIDEN_UM) + RPPD_CONTACTS_OHM
    return geometry["segments"] * each
