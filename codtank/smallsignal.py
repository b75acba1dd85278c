import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0  # noise figure reference temperature, K


# CLOSED FORMS
# "A 0.13 um CMOS Front-End, for DCS1800/UMTS/802.11b-g With Multiband Positive Feedback
# Low-Noise Amplifier", Section II, equation numbers as in the paper.
def input_impedance(gm1, gm2, zload):
    """Zin = 1/(gm1*(1 - gm2*Zload)), eq. 4."""
    return 1.0 / (gm1 * (1.0 - gm2 * zload))


def loop_gain(gm1, gm2, zload, rs):
    """G_loop = Rs*gm1/(1 + Rs*gm1)*gm2*Zload, eq. 2."""
    return rs * gm1 / (1.0 + rs * gm1) * gm2 * zload


def matched_gm1(gm2, rp, rs):
    """gm1 = 1/(Rs*(1 - gm2*Rp)), eq. 5."""
    return 1.0 / (rs * (1.0 - gm2 * rp))


def transconductance(gm1, gm2, zload, rs):
    """Gm = iout/vs = gm1/(1 + gm1*Rs*(1 - Zload*gm2)), eq. 6."""
    return gm1 / (1.0 + gm1 * rs * (1.0 - zload * gm2))


def noise_factor(gm1, gm2, rp, rs, gamma, gamma2=None):
    """F = 1 + gamma/(gm1*Rs) + gamma*gm2*Rs + (1 + gm1*Rs)^2/(gm1^2*Rs*Rp), eq. 7.

    gamma2 is the noise factor of M2 where it differs from that of M1."""
    gamma2 = gamma if gamma2 is None else gamma2
    return (1.0 + gamma / (gm1 * rs) + gamma2 * gm2 * rs
            + (1.0 + gm1 * rs) ** 2 / (gm1 ** 2 * rs * rp))


def iip3_watts(vov, theta, rs):
    """IIP3 = |16*Vov^2*(2 + theta*Vov)^2/(3*Rs)|, eq. 8, as an available power."""
    return abs(16.0 * vov ** 2 * (2.0 + theta * vov) ** 2 / (3.0 * rs))


def dbm(watts):
    return 10.0 * math.log10(watts / 1e-3)


# NODAL MODEL
@dataclasses.dataclass(frozen=True)
class Device:
    """Small-signal values of one instance at its operating point. cgg, css and cdd are the
    self capacitances of a node with the other terminals held, cgd and cdg the gate-drain pair,
    and cds and csd the signed intrinsic transcapacitances -dQd/dVs and -dQs/dVd."""
    gm: float = 0.0
    gmb: float = 0.0
    gds: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cdb: float = 0.0
    csb: float = 0.0
    css: float = 0.0
    cdd: float = 0.0
    cdg: float = 0.0
    cds: float = 0.0
    csd: float = 0.0
    cgg: float = 0.0
    gamma: float = 0.0

    def scaled(self, factor):
        return Device(**{name: value * factor if name != "gamma" else value
                         for name, value in dataclasses.asdict(self).items()})


@dataclasses.dataclass(frozen=True)
class Network:
    """One setting of the fully differential LNA, both sides equal.

    m1 lists the M1 instances of one side (M1A and M1B, on or off), m2 the feedback device.
    Every resistor is noisy at the circuit temperature; the source resistors are noiseless
    and the source noise is taken at 290 K, as in the noise bench."""
    m1: tuple
    m2: Device
    tank_l: float
    tank_r: float  # series R of the external inductor
    tank_cend: float  # shunt C at the pin end of the inductor
    c_fixed: float  # on-chip tank capacitance without a switch
    c_switched: float = 0.0  # band and trim capacitance behind switches
    r_switched: float = 0.0  # series resistance of the switched capacitance
    choke_l: float = 1.0
    choke_r: float = 1e12  # parallel loss resistance
    choke_rdc: float = 0.0
    choke_c: float = 0.0
    cc: float = 1.0  # M2 gate coupling capacitor
    rb: float = 1e12  # M2 gate bias resistor
    rl: float = math.inf  # differential load shunt
    c_shunt: float = 0.0  # off capacitance of the load shunt's switch at each output
    rs: float = 50.0
    c_board: float = math.inf  # AC coupling in series with each port
    c_coupling: float = 0.0  # layout, M1 drain to source of one side
    c_wire_in: float = 0.0  # layout, input wiring to ground
    c_wire_out: float = 0.0  # layout, output wiring to ground
    c_neutral: float = 0.0  # each input to the opposite output
    c_cross: float = 0.0  # layout, each input to the opposite output
    c_inputs: float = 0.0  # layout, in_p to in_n
    c_outputs: float = 0.0  # layout, out_p to out_n
    temp: float = 27.0


NODES = ["port", "in", "choke", "out", "tank", "bank", "gate"]


def _index(name, side):
    return NODES.index(name) + side * len(NODES)


class _Matrix:
    def __init__(self, omega):
        self.omega = omega
        self.y = np.zeros((len(omega), 2 * len(NODES), 2 * len(NODES)), dtype=complex)
        # gmin to ground, so that an unused node leaves the matrix regular
        self.y[:, range(2 * len(NODES)), range(2 * len(NODES))] += 1e-12

    def admittance(self, a, b, value):
        value = np.broadcast_to(value, self.omega.shape)
        if a is not None:
            self.y[:, a, a] += value
        if b is not None:
            self.y[:, b, b] += value
        if a is not None and b is not None:
            self.y[:, a, b] -= value
            self.y[:, b, a] -= value

    def conductance(self, a, b, value):
        if value > 0:
            self.admittance(a, b, value)

    def resistor(self, a, b, value):
        if math.isfinite(value) and value > 0:
            self.admittance(a, b, 1.0 / value)
        elif value == 0:
            self.admittance(a, b, 1e9)

    def capacitor(self, a, b, value):
        if math.isinf(value):
            self.admittance(a, b, 1e9)
        elif value > 0:
            self.admittance(a, b, 1j * self.omega * value)

    def transcapacitance(self, row, column, value):
        """Charge at row that follows the voltage at column, value = -dQ(row)/dV(column)."""
        if value and row is not None and column is not None:
            self.y[:, row, column] -= 1j * self.omega * value

    def inductor(self, a, b, value):
        self.admittance(a, b, 1.0 / (1j * self.omega * value))

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value):
        """Current value*(v(in_plus) - v(in_minus)) flows from out_plus through the device to out_minus."""
        for out, sign_out in ((out_plus, 1), (out_minus, -1)):
            for node, sign_in in ((in_plus, 1), (in_minus, -1)):
                if out is not None and node is not None:
                    self.y[:, out, node] += sign_out * sign_in * value


def _build(network, omega, with_source):
    matrix = _Matrix(omega)
    noise = []  # (node a, node b, current PSD, group) of each noise source
    thermal = 4 * BOLTZMANN * (network.temp + 273.15)

    def noisy_resistor(a, b, value, group):
        matrix.resistor(a, b, value)
        if math.isfinite(value) and value > 0:
            noise.append((a, b, thermal / value, group))

    for side in (0, 1):
        other = 1 - side
        port, node_in, choke, out, tank, bank, gate = (_index(name, side) for name in NODES)

        # SOURCE AND BOARD
        if with_source:
            matrix.resistor(port, None, network.rs)
        matrix.capacitor(port, node_in, network.c_board)

        # CHOKE
        matrix.inductor(node_in, choke, network.choke_l)
        noisy_resistor(node_in, choke, network.choke_r, "choke")
        matrix.capacitor(node_in, choke, network.choke_c)
        noisy_resistor(choke, None, network.choke_rdc, "choke")

        # M1, GATE AT AC GROUND
        for device in network.m1:
            matrix.transconductance(out, node_in, None, node_in, device.gm + device.gmb)
            matrix.conductance(out, node_in, device.gds)
            matrix.capacitor(node_in, None, device.css)
            matrix.capacitor(out, None, device.cdd)
            matrix.transcapacitance(out, node_in, device.cds)
            matrix.transcapacitance(node_in, out, device.csd)
            if device.gm > 0:
                noise.append((out, node_in, thermal * device.gamma * device.gm, "m1"))

        # LAYOUT AND NEUTRALISATION
        matrix.capacitor(node_in, out, network.c_coupling)
        matrix.capacitor(node_in, None, network.c_wire_in)
        matrix.capacitor(out, None, network.c_wire_out)
        matrix.capacitor(node_in, _index("out", other), network.c_neutral + network.c_cross)

        # TANK
        matrix.inductor(out, tank, network.tank_l)
        noisy_resistor(tank, None, network.tank_r, "tank")
        matrix.capacitor(out, None, network.tank_cend + network.c_fixed + network.c_shunt)
        if network.c_switched > 0:
            matrix.capacitor(out, bank, network.c_switched)
            noisy_resistor(bank, None, network.r_switched, "bank")

        # FEEDBACK DEVICE, GATE FROM ITS OWN OUTPUT, DRAIN ON THE OTHER INPUT
        other_in = _index("in", other)
        m2 = network.m2
        matrix.capacitor(out, gate, network.cc)
        noisy_resistor(gate, None, network.rb, "rb")
        matrix.transconductance(other_in, None, gate, None, m2.gm)
        matrix.conductance(other_in, None, m2.gds)
        matrix.capacitor(gate, None, m2.cgg)
        matrix.capacitor(other_in, None, m2.cdd)
        matrix.transcapacitance(gate, other_in, m2.cgd)
        matrix.transcapacitance(other_in, gate, m2.cdg)
        if m2.gm > 0:
            noise.append((other_in, None, thermal * m2.gamma * m2.gm, "m2"))

    # LAYOUT, BETWEEN THE SIDES
    matrix.capacitor(_index("in", 0), _index("in", 1), network.c_inputs)
    matrix.capacitor(_index("out", 0), _index("out", 1), network.c_outputs)

    # LOAD SHUNT
    if math.isfinite(network.rl):
        noisy_resistor(_index("out", 0), _index("out", 1), network.rl, "rl")
    return matrix, noise


@dataclasses.dataclass
class Response:
    frequency: np.ndarray
    zin: np.ndarray  # differential input impedance at the ports, board capacitors included
    s11: np.ndarray  # Sdd11 from 50 ohm ports
    gain: np.ndarray  # |v(out_p) - v(out_n)| over half the differential source EMF
    noise_factor: np.ndarray
    contributions: dict  # output noise of each group over that of the sources

    @property
    def s11_db(self):
        return 20 * np.log10(np.abs(self.s11))

    @property
    def gain_db(self):
        return 20 * np.log10(self.gain)

    @property
    def nf_db(self):
        return 10 * np.log10(self.noise_factor)


def _solve(matrix, pairs):
    """Node voltages for a unit current into the first node and out of the second of each pair."""
    size = matrix.y.shape[1]
    vectors = np.zeros((size, len(pairs)), dtype=complex)
    for column, (a, b) in enumerate(pairs):
        if a is not None:
            vectors[a, column] += 1
        if b is not None:
            vectors[b, column] -= 1
    return np.linalg.solve(matrix.y, np.broadcast_to(vectors, (matrix.y.shape[0], size, len(pairs))))


def _omega(frequency):
    return 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))


def output_admittance(network, frequency):
    """Admittance of one side at the tank pin for a differential drive, sources in place."""
    outputs = (_index("out", 0), _index("out", 1))
    matrix, _ = _build(network, _omega(frequency), with_source=True)
    solution = _solve(matrix, [outputs])
    return 2 / (solution[:, outputs[0], 0] - solution[:, outputs[1], 0])


def open_loop(network, frequency):
    """Return ratio of the feedback loop with the input ports open, broken at the M2 currents.

    A differential test current enters in_p and leaves in_n where the M2 drains are; the ratio is
    the current that M2 then returns into in_p. It is real and positive at a positive-feedback peak."""
    broken = dataclasses.replace(network, m2=dataclasses.replace(network.m2, gm=0.0))
    matrix, _ = _build(broken, _omega(frequency), with_source=False)
    solution = _solve(matrix, [(_index("in", 0), _index("in", 1))])
    return -network.m2.gm * solution[:, _index("gate", 1), 0]


def respond(network, frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = _omega(frequency)
    ports = (_index("port", 0), _index("port", 1))
    outputs = (_index("out", 0), _index("out", 1))

    # INPUT IMPEDANCE
    matrix, _ = _build(network, omega, with_source=False)
    solution = _solve(matrix, [ports])
    zin = solution[:, ports[0], 0] - solution[:, ports[1], 0]
    s11 = (zin - 2 * network.rs) / (zin + 2 * network.rs)

    # GAIN AND NOISE
    # The sources are Norton equivalents: EMF +1 and -1 through rs, half the EMF is 1.
    matrix, noise = _build(network, omega, with_source=True)
    pairs = [(ports[0], ports[1]), (ports[0], None), (ports[1], None)] + [(a, b) for a, b, _, _ in noise]
    solution = _solve(matrix, pairs)
    transfer = solution[:, outputs[0], :] - solution[:, outputs[1], :]
    gain = np.abs(transfer[:, 0] / network.rs)

    source_noise = 4 * BOLTZMANN * T0 / network.rs * (np.abs(transfer[:, 1]) ** 2 + np.abs(transfer[:, 2]) ** 2)
    added = np.zeros(len(omega))
    contributions = {}
    for column, (_, _, psd, group) in enumerate(noise, start=3):
        power = psd * np.abs(transfer[:, column]) ** 2
        added += power
        contributions[group] = contributions.get(group, 0) + power / source_noise
    return Response(frequency, zin, s11, gain, 1 + added / source_noise, contributions)
