# Small-signal network solved by modified nodal analysis, node "0" as ground

import numpy as np


class NetworkError(Exception):
    pass


class Network:
    def __init__(self):
        self.names = ["0"]
        self.index = {"0": 0}
        self.conductances = []  # (a, b, siemens)
        self.capacitances = []  # (a, b, farads)
        self.sources = []       # voltage sources: (name, plus, minus)
        self.controlled = []    # (out_plus, out_minus, control_plus, control_minus, gm)
        self.noise = []         # (label, a, b, density function of f)
        self.stamped = None

    def node(self, name):
        if name not in self.index:
            self.index[name] = len(self.names)
            self.names.append(name)
        return self.index[name]

    # Elements

    def resistor(self, a, b, ohms, temp_c=None, label=None):
        if not ohms > 0:
            raise NetworkError(f"resistor {a}-{b}: {ohms!r} Ohm is not positive")
        self.conductances.append((self.node(a), self.node(b), 1.0 / ohms))
        if temp_c is not None:
            density = 4 * boltzmann_t(temp_c) / ohms
            self.noise.append((label or f"r:{a}-{b}", self.node(a), self.node(b), lambda f, d=density: d))

    def conductance(self, a, b, siemens):
        if siemens:
            self.conductances.append((self.node(a), self.node(b), siemens))

    def capacitor(self, a, b, farads):
        if farads < 0:
            raise NetworkError(f"capacitor {a}-{b}: {farads!r} F is negative")
        if farads:
            self.capacitances.append((self.node(a), self.node(b), farads))

    def vccs(self, out_plus, out_minus, control_plus, control_minus, gm):
        """A current gm (v(control_plus) - v(control_minus)) from out_plus through the source to out_minus."""
        self.controlled.append((self.node(out_plus), self.node(out_minus),
                                self.node(control_plus), self.node(control_minus), gm))

    def voltage_source(self, name, plus, minus="0"):
        self.sources.append((name, self.node(plus), self.node(minus)))

    def noise_current(self, label, a, b, density):
        self.noise.append((label, self.node(a), self.node(b), density))

    def mos(self, label, drain, gate, source, op, control=None):
        """A device from its operating point; control names the node that drives its gm, if not the gate."""
        self.vccs(drain, source, control or gate, source, op["gm"])
        self.conductance(drain, source, op["gds"])
        cgd = op["cgd"]
        cgs = op.get("cgs", op["cgg"] - cgd)
        cgb = max(op["cgg"] - cgs - cgd, 0.0)
        self.capacitor(gate, drain, cgd)
        self.capacitor(gate, source, cgs)
        self.capacitor(gate, "0", cgb)
        thermal, flicker = op["sth"], op["sfl"]
        # flicker as tabulated at 1 MHz, falling as 1/f
        self.noise_current(label, drain, source, lambda f, t=thermal, k=flicker: t + k * 1e6 / f)

    # Solving

    def _stamp(self):
        """The frequency-independent part G and the capacitance matrix C, so that Y = G + s C."""
        size = len(self.names) - 1 + len(self.sources)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))

        def add(matrix, row, column, value):
            if row and column:
                matrix[row - 1, column - 1] += value

        for matrix, elements in ((conductance, self.conductances), (capacitance, self.capacitances)):
            for a, b, value in elements:
                add(matrix, a, a, value)
                add(matrix, b, b, value)
                add(matrix, a, b, -value)
                add(matrix, b, a, -value)
        for out_plus, out_minus, control_plus, control_minus, gm in self.controlled:
            add(conductance, out_plus, control_plus, gm)
            add(conductance, out_plus, control_minus, -gm)
            add(conductance, out_minus, control_plus, -gm)
            add(conductance, out_minus, control_minus, gm)
        base = len(self.names) - 1
        for number, (_, plus, minus) in enumerate(self.sources):
            row = base + number
            if plus:
                conductance[plus - 1, row] += 1
                conductance[row, plus - 1] += 1
            if minus:
                conductance[minus - 1, row] -= 1
                conductance[row, minus - 1] -= 1
        return conductance, capacitance

    def matrix(self, f):
        # the network is built once and solved at many frequencies
        if self.stamped is None or self.stamped[0] != self._size():
            self.stamped = (self._size(), *self._stamp())
        _, conductance, capacitance = self.stamped
        return conductance + 2j * np.pi * f * capacitance

    def _size(self):
        return (len(self.names), len(self.conductances), len(self.capacitances), len(self.sources),
                len(self.controlled))

    def solve(self, f, drive=None, currents=None):
        """Node voltages at f for source values drive {name: volts} and injected currents {node: amps}."""
        drive = drive or {}
        matrix = self.matrix(f)
        right = np.zeros(matrix.shape[0], dtype=complex)
        for node, amps in (currents or {}).items():
            number = self.index[node]
            if number:
                right[number - 1] += amps
        base = len(self.names) - 1
        for number, (name, _, _) in enumerate(self.sources):
            right[base + number] = drive.get(name, 0.0)
        try:
            solution = np.linalg.solve(matrix, right)
        except np.linalg.LinAlgError:
            raise NetworkError(f"the network is singular at {f:g} Hz; a node may float") from None
        voltages = {"0": 0.0}
        for name, number in self.index.items():
            if number:
                voltages[name] = solution[number - 1]
        return voltages

    def transfer(self, f, source, output):
        return self.solve(f, drive={source: 1.0})[output]

    def output_noise(self, f, output):
        """Output noise density (V^2/Hz) at f from each labelled group of sources."""
        # One solve of the transposed system gives the transimpedance from every node pair to the output
        matrix = self.matrix(f)
        unit = np.zeros(matrix.shape[0], dtype=complex)
        unit[self.index[output] - 1] = 1.0
        try:
            adjoint = np.linalg.solve(matrix.T, unit)
        except np.linalg.LinAlgError:
            raise NetworkError(f"the network is singular at {f:g} Hz; a node may float") from None

        def at(node):
            return adjoint[node - 1] if node else 0.0

        groups = {}
        for label, a, b, density in self.noise:
            gain = at(a) - at(b)
            groups[label] = groups.get(label, 0.0) + abs(gain) ** 2 * density(f)
        return groups


def boltzmann_t(temp_c):
    return 1.380649e-23 * (temp_c + 273.15)
