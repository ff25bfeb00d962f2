import cmath
import math

import pytest

from dinar.network import Network, NetworkError, boltzmann_t


def test_divider():
    network = Network()
    network.voltage_source("vin", "a")
    network.resistor("a", "b", 1e3)
    network.resistor("b", "0", 3e3)
    assert network.transfer(1e3, "vin", "b") == pytest.approx(0.75)


def test_rc_pole():
    # 1 kOhm and 1 nF: -3 dB and -45 degrees at 159.15 kHz
    network = Network()
    network.voltage_source("vin", "a")
    network.resistor("a", "b", 1e3)
    network.capacitor("b", "0", 1e-9)
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    h = network.transfer(corner, "vin", "b")
    assert abs(h) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(cmath.phase(h)) == pytest.approx(-45.0, abs=1e-6)


def test_transconductance_sense():
    # 1 mS from the input into 10 kOhm inverts with a gain of 10
    network = Network()
    network.voltage_source("vin", "g")
    network.vccs("d", "0", "g", "0", 1e-3)
    network.resistor("d", "0", 1e4)
    assert network.transfer(1e3, "vin", "d") == pytest.approx(-10.0)


def test_resistor_noise_and_its_rc_roll_off():
    # 4kTR below the corner, a quarter of it at twice the corner
    network = Network()
    network.resistor("a", "0", 1e3, temp_c=27.0, label="r")
    network.capacitor("a", "0", 1e-9)
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    flat = 4 * boltzmann_t(27.0) * 1e3
    assert network.output_noise(1.0, "a")["r"] == pytest.approx(flat, rel=1e-6)
    assert network.output_noise(2 * corner, "a")["r"] == pytest.approx(flat / 5, rel=1e-6)


def test_noise_groups_add_by_label():
    network = Network()
    network.resistor("a", "0", 2e3, temp_c=27.0, label="r")
    network.resistor("a", "0", 2e3, temp_c=27.0, label="r")
    # two 2 kOhm resistors in parallel are as noisy as one of 1 kOhm
    assert network.output_noise(1e3, "a")["r"] == pytest.approx(4 * boltzmann_t(27.0) * 1e3, rel=1e-9)


def test_floating_node_fails():
    network = Network()
    network.voltage_source("vin", "a")
    network.capacitor("a", "b", 1e-12)
    network.capacitor("b", "c", 1e-12)
    network.node("d")
    with pytest.raises(NetworkError, match="singular"):
        network.transfer(1e3, "vin", "b")


@pytest.mark.parametrize("ohms", [0.0, -1.0])
def test_bad_resistor_fails(ohms):
    with pytest.raises(NetworkError, match="not positive"):
        Network().resistor("a", "0", ohms)


def test_negative_capacitor_fails():
    with pytest.raises(NetworkError, match="negative"):
        Network().capacitor("a", "0", -1e-12)
