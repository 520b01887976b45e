import math

import numpy as np

from cesia.roots import look

SMALL = ("gm", "gds", "gmb", "cgs", "cgd", "cgso", "cgdo", "cbd", "cgg")


class Network:
    """Nodal admittances, with ideal voltage sources as extra rows. Nodes named in grounds are AC ground."""

    def __init__(self, nodes, grounds):
        self.nodes, self.grounds = tuple(nodes), tuple(grounds)
        size = len(self.nodes)
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))
        self.sources = []

    def _index(self, node):
        return None if node in self.grounds else self.nodes.index(node)

    def _stamp(self, matrix, row_node, column_node, value):
        row, column = self._index(row_node), self._index(column_node)
        if row is not None and column is not None:
            matrix[row, column] += value

    def admittance(self, first, second, value, matrix=None):
        matrix = self.conductance if matrix is None else matrix
        for a, b, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            self._stamp(matrix, a, b, sign * value)

    def capacitor(self, first, second, value):
        self.admittance(first, second, value, self.capacitance)

    def transconductance(self, out_from, out_to, control_plus, control_minus, value):
        """value * (v(control_plus) - v(control_minus)) flowing from out_from through the element to out_to."""
        for out, out_sign in ((out_from, 1), (out_to, -1)):
            for control, control_sign in ((control_plus, 1), (control_minus, -1)):
                self._stamp(self.conductance, out, control, out_sign * control_sign * value)

    def mos(self, values, drain, gate, source, bulk):
        self.transconductance(drain, source, gate, source, values["gm"])
        self.transconductance(drain, source, bulk, source, values["gmb"])
        self.admittance(drain, source, values["gds"])
        self.capacitor(gate, source, abs(values["cgs"]) + values["cgso"])
        self.capacitor(gate, drain, abs(values["cgd"]) + values["cgdo"])
        self.capacitor(drain, bulk, values["cbd"])
        # what the gate holds beyond its source and drain goes to the bulk, sizeable in weak inversion
        self.capacitor(gate, bulk, max(values["cgg"] - abs(values["cgs"]) - abs(values["cgd"]), 0.0))

    def source(self, plus, minus):
        self.sources.append((plus, minus))

    def solve(self, frequencies, currents=None, voltages=None):
        """Node voltages and source currents (flowing into each source's plus end) at every frequency,
        for currents injected into nodes and source voltages, both dicts."""
        size, count = len(self.nodes), len(self.sources)
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        matrix = np.zeros((s.size, size + count, size + count), dtype=complex)
        matrix[:, :size, :size] = self.conductance + s[:, None, None] * self.capacitance
        right = np.zeros((s.size, size + count), dtype=complex)
        for index, (plus, minus) in enumerate(self.sources):
            for node, sign in ((plus, 1), (minus, -1)):
                place = self._index(node)
                if place is not None:
                    matrix[:, place, size + index] += sign
                    matrix[:, size + index, place] += sign
        for node, value in (currents or {}).items():
            right[:, self.nodes.index(node)] += value
        for index, value in (voltages or {}).items():
            right[:, size + index] = value
        solution = np.linalg.solve(matrix, right[..., None])[..., 0]
        return {node: solution[:, index] for index, node in enumerate(self.nodes)}, solution[:, size:]


def return_ratio(net, frequencies, probe, load, amplifier):
    """A loop's gain by double injection at a probe source from the amplifier's output to its load,
    positive at DC for negative feedback. probe is the source's index, load its plus node."""
    voltages, _ = net.solve(frequencies, voltages={probe: 1.0})
    by_voltage = -voltages[amplifier] / voltages[load]
    _, currents = net.solve(frequencies, currents={load: 1.0})
    into_amplifier = currents[:, probe]
    by_current = into_amplifier / (1.0 - into_amplifier)
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def small_signal(table, mos, temp, vgs, vds, vsb=0.0):
    """A device's small-signal values from the tables, as Network.mos takes them."""
    return {name: float(look(table, name, mos, temp, vgs, vds, vsb)) for name in SMALL}


def gate_capacitance(values):
    return values["cgg"] + values["cgso"] + values["cgdo"]
