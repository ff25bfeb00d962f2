"""The detector diode as ngspice's level-1 diode sees it, with KF fitted to the spec's noise point."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

from dinar import render

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TNOM_C = 27.0
NAME = "sbd"
TEMPLATE = "models/detector.spice.j2"


class DetectorError(Exception):
    pass


@dataclass(frozen=True)
class Diode:
    is_a: float
    n: float
    rs_ohm: float
    ikf_a: float
    eg_ev: float
    xti: float
    kf: float = 0.0
    af: float = 1.0


@dataclass(frozen=True)
class Point:
    temp_c: float
    current_a: float
    saturation_a: float
    knee: float
    junction_v: float
    bus_v: float
    rj_ohm: float
    rj_plain_ohm: float


@dataclass(frozen=True)
class Noise:
    shot: float
    flicker: float
    series: float

    @property
    def density(self):
        """V/rtHz at the anode, from the three V^2/Hz terms."""
        return math.sqrt(self.shot + self.flicker + self.series)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def saturation_current(diode, temp_c):
    """Is at temp_c, scaled from TNOM_C with EG and XTI as ngspice does at tlev 0."""
    ratio = (temp_c + KELVIN) / (TNOM_C + KELVIN)
    vte = diode.n * thermal_voltage(temp_c)
    return diode.is_a * math.exp((ratio - 1) * diode.eg_ev / vte + diode.xti / diode.n * math.log(ratio))


def knee(current_a, ikf_a):
    """s = sqrt(Ie/Ikf) for a terminal current I = Ie/(1 + s), or 0 without a knee."""
    if not ikf_a:
        return 0.0
    return (current_a + math.sqrt(current_a**2 + 4 * ikf_a * current_a)) / (2 * ikf_a)


def operating_point(diode, current_a, temp_c):
    """The diode fed from an ideal source of current_a at temp_c."""
    if not current_a > 0:
        raise DetectorError(f"bias current {current_a!r} A is not a positive number")
    vt = thermal_voltage(temp_c)
    saturation = saturation_current(diode, temp_c)
    s = knee(current_a, diode.ikf_a)

    # The knee divides the exponential current Ie = I (1 + s), so the slope of I
    # is that of Ie times (1 + s/2)/(1 + s)^2. Ie's own slope is (Ie + Is)/(n Vt),
    # and Is is kept because it grows to 4.5% of Ie at 125 C.
    exponential = current_a * (1 + s)
    slope = (exponential + saturation) / (diode.n * vt)
    junction = diode.n * vt * math.log1p(exponential / saturation)

    return Point(
        temp_c=temp_c,
        current_a=current_a,
        saturation_a=saturation,
        knee=s,
        junction_v=junction,
        bus_v=junction + diode.rs_ohm * current_a,
        rj_ohm=(1 + s) ** 2 / ((1 + s / 2) * slope),
        rj_plain_ohm=diode.n * vt / current_a,
    )


def noise(diode, current_a, temp_c, f_hz):
    """Shot, flicker and Rs noise at the anode, fed from an ideal current source."""
    rj2 = operating_point(diode, current_a, temp_c).rj_ohm ** 2
    return Noise(
        shot=2 * CHARGE * current_a * rj2,
        flicker=diode.kf * current_a**diode.af / f_hz * rj2,
        series=4 * BOLTZMANN * (temp_c + KELVIN) * diode.rs_ohm,
    )


def fit_kf(diode, current_a, density_v, f_hz, temp_c):
    """KF that brings the diode's noise at f_hz and temp_c to density_v."""
    unit = noise(replace(diode, kf=1.0), current_a, temp_c, f_hz)
    floor = unit.shot + unit.series
    missing = density_v**2 - floor
    if missing <= 0:
        raise DetectorError(
            f"{density_v * 1e9:g} nV/rtHz at {f_hz / 1e6:g} MHz is below the {math.sqrt(floor) * 1e9:.3g} nV/rtHz "
            f"that shot and Rs noise alone give at {temp_c:g} C, so no KF fits")
    return missing / unit.flicker


def from_spec(detector):
    """The spec's detector section as a Diode, KF fitted to its noise point."""
    diode = Diode(
        is_a=detector["is_na"] * 1e-9,
        n=detector["n"],
        rs_ohm=detector["rs_ohm"],
        ikf_a=detector["ikf_ua"] * 1e-6,
        eg_ev=detector["eg_ev"],
        xti=detector["xti"],
    )
    kf = fit_kf(diode, detector["bias_ua"] * 1e-6, detector["noise_nv"] * 1e-9, detector["noise_mhz"] * 1e6,
                detector["noise_temp_c"])
    return replace(diode, kf=kf)


def card(diode, name=NAME):
    return render.environment().get_template(TEMPLATE).render(diode=diode, name=name, tnom=TNOM_C)


def write(diode, path, name=NAME):
    return render.render(TEMPLATE, Path(path), diode=diode, name=name, tnom=TNOM_C)
