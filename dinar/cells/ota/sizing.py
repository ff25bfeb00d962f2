from dinar import kit


def geometry(sizes):
    """The Miller capacitor and the nulling resistor as cap_cmim and rppd."""
    ota = sizes["ota"]
    ota["cc"] = kit.cmim(ota["cc_pf"])
    ota["rz"] = kit.rppd(ota["rz_kohm"] * 1e3)
