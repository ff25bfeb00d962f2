from dinar.cells import SizeError


def input_pair(start):
    """Fingers and rows of the common-centroid pair from its total width."""
    w = float(start["w_um"])
    l = float(start["l_um"])
    finger = float(start["finger_um"])
    rows = int(start["rows"])

    fingers = round(w / finger)
    if abs(fingers * finger - w) > 1e-6 * w:
        raise SizeError(f"input_pair: w_um {w:g} is not a whole number of {finger:g} um fingers")
    # each unit is two fingers around a shared drain, and every row reads ABBA or BAAB
    if rows < 2 or rows % 2:
        raise SizeError(f"input_pair: rows must be even and at least 2, not {rows}")
    if fingers % (2 * rows):
        raise SizeError(f"input_pair: {fingers} fingers a side don't split into {rows} rows of two-finger units")
    units_per_row = 2 * fingers // (2 * rows)
    if units_per_row % 4:
        raise SizeError(f"input_pair: {units_per_row} units a row is no multiple of 4, so ABBA can't fill it")

    first = "ABBA" * (units_per_row // 4)
    second = "BAAB" * (units_per_row // 4)
    half = [first if r % 2 == 0 else second for r in range(rows // 2)]
    patterns = half + half[::-1]

    return {
        "w_um": w,
        "l_um": l,
        "finger_um": finger,
        "fingers": fingers,
        "rows": rows,
        "units_per_row": units_per_row,
        "patterns": patterns,
        "dummy_w_um": 2 * rows * finger,
        "dummy_fingers": 2 * rows,
        "id_ua": float(start["id_ua"]),
        "vcm_v": float(start["vcm_v"]),
    }


def pair_step_um(pair):
    """The smallest change of width that keeps every row an ABBA pattern."""
    return 4 * 2 * pair["rows"] * pair["finger_um"]
