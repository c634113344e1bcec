"""Nodal analysis with noise, over a set of frequencies"""

import numpy as np
from scipy.constants import Boltzmann as BOLTZMANN

GROUND = "0"
GMIN = 1e-12


class Nodes:
    """Node names with shorts merged; GROUND is the reference and has no index."""

    def __init__(self):
        self.parent = {}
        self.index = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def short(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if second == GROUND:
            first, second = second, first
        self.parent[second] = first

    def number(self, node):
        """Index of a node's merged name, or None for the reference."""
        root = self.find(node)
        if root == GROUND:
            return None
        if root not in self.index:
            self.index[root] = len(self.index)
        return self.index[root]


class Nodal:
    """Admittance matrices (frequency, node, node) and independent noise current sources.

    A noise source is a current between two nodes with a one-sided density in
    A^2/Hz at each frequency.
    """

    def __init__(self, frequency, nodes):
        self.frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        self.omega = 2 * np.pi * self.frequency
        self.nodes = nodes
        self.stamps = []
        self.sources = []
        self.owner = ""
        self.owners = []

    def admittance(self, plus, minus, value):
        """A branch of admittance value (a number or one per frequency)."""
        self.stamps.append((plus, minus, plus, minus, np.broadcast_to(
            np.asarray(value, dtype=complex), self.frequency.shape)))

    def conductance(self, plus, minus, siemens, kelvin=None):
        """A conductance, and its thermal noise at kelvin unless that is None."""
        self.admittance(plus, minus, siemens)
        if kelvin is not None:
            self.noise(plus, minus, 4 * BOLTZMANN * kelvin * siemens)

    def capacitance(self, plus, minus, farad):
        self.admittance(plus, minus, 1j * self.omega * farad)

    def lossy(self, plus, minus, value, kelvin):
        """A passive branch whose noise is 4kT Re(y)."""
        self.admittance(plus, minus, value)
        self.noise(plus, minus, 4 * BOLTZMANN * kelvin * np.real(np.broadcast_to(
            np.asarray(value, dtype=complex), self.frequency.shape)))

    def transconductance(self, plus, minus, control_plus, control_minus, siemens):
        """A current siemens x v(control) from plus through the source to minus."""
        self.stamps.append((plus, minus, control_plus, control_minus, np.broadcast_to(
            np.asarray(siemens, dtype=complex), self.frequency.shape)))

    def noise(self, plus, minus, density):
        """A noise current source, credited to the element being placed (owner)."""
        self.owners.append(self.owner)
        self.sources.append((plus, minus, np.broadcast_to(np.asarray(density, dtype=float),
                                                          self.frequency.shape)))

    def inductors(self, branches, coupling):
        """Inductors as (plus, minus, henry), coupled by coupling[i][j] (k factors)."""
        if not branches:
            return
        henry = np.array([value for _, _, value in branches], dtype=float)
        matrix = np.diag(henry) + np.asarray(coupling, dtype=float) * np.sqrt(
            np.outer(henry, henry))
        inverse = np.linalg.inv(matrix)
        for row, (plus, minus, _) in enumerate(branches):
            for column, (other_plus, other_minus, _) in enumerate(branches):
                self.stamps.append((plus, minus, other_plus, other_minus,
                                    inverse[row, column] / (1j * self.omega)))

    def matrix(self):
        """The admittance matrices, with GMIN from every node to the reference."""
        for plus, minus, control_plus, control_minus, _ in self.stamps:
            for node in (plus, minus, control_plus, control_minus):
                self.nodes.number(node)
        size = len(self.nodes.index)
        result = np.zeros((self.frequency.size, size, size), dtype=complex)
        result[:, range(size), range(size)] += GMIN
        for plus, minus, control_plus, control_minus, value in self.stamps:
            rows = [(self.nodes.number(plus), 1), (self.nodes.number(minus), -1)]
            columns = [(self.nodes.number(control_plus), 1),
                       (self.nodes.number(control_minus), -1)]
            for row, row_sign in rows:
                for column, column_sign in columns:
                    if row is not None and column is not None:
                        result[:, row, column] += row_sign * column_sign * value
        return result

    def vector(self, plus, minus):
        vector = np.zeros(len(self.nodes.index))
        for node, sign in ((plus, 1), (minus, -1)):
            number = self.nodes.number(node)
            if number is not None:
                vector[number] += sign
        return vector

    def s_parameters(self, ports, z0=50.0):
        """S-parameters (frequency, port, port) between node pairs, every port at z0.

        The ports are terminated while solving, so that a port with a near-open
        impedance costs no precision.
        """
        for plus, minus in ports:
            self.admittance(plus, minus, 1 / z0)
        y = self.matrix()
        del self.stamps[len(self.stamps) - len(ports):]
        incidence = np.stack([self.vector(*port) for port in ports], axis=1)
        solved = np.linalg.solve(y, np.broadcast_to(incidence, (y.shape[0], *incidence.shape)))
        terminated = np.einsum("np,fnq->fpq", incidence, solved)
        return 2 * terminated / z0 - np.eye(len(ports))

    def node_admittance(self, ports):
        """Admittance matrices (frequency, port, port) at nodes against the reference."""
        y = self.matrix()
        outer = [self.nodes.number(node) for node in ports]
        inner = [number for number in range(y.shape[1]) if number not in outer]
        coupling = y[:, outer][:, :, inner] @ np.linalg.inv(y[:, inner][:, :, inner])
        return y[:, outer][:, :, outer] - coupling @ y[:, inner][:, :, outer]

    def output_noise(self, output, terminations=()):
        """Noise voltage density (V^2/Hz) across output from each source, terminations added.

        Returns an array (frequency, source) in the order the sources were added.
        """
        for plus, minus, siemens in terminations:
            self.admittance(plus, minus, siemens)
        y = self.matrix()
        del self.stamps[len(self.stamps) - len(terminations):]
        probe = self.vector(*output)
        adjoint = np.linalg.solve(np.swapaxes(y, 1, 2),
                                  np.broadcast_to(probe[:, None], (y.shape[0], probe.size, 1)))
        adjoint = adjoint[..., 0]
        incidence = np.stack([self.vector(plus, minus) for plus, minus, _ in self.sources],
                             axis=1)
        densities = np.stack([density for _, _, density in self.sources], axis=1)
        transfer = adjoint @ incidence
        return np.abs(transfer) ** 2 * densities
