# rppd and cap_cmim of IHP SG13G2 as cornerRES.lib, cornerCAP.lib and their model cards give them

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
