"""Charge model of the switched-capacitor cascade.

At the end of each phase every node group formed by the closed switches is either held
(vcm, the filter input, an OTA output) or isolated, and an isolated group keeps the charge
that its plates carried at the end of the phase before:

    sum over its capacitors of C (v_inside - v_outside), new = same sum, old  (+ noise charge)

An OTA output obeys v_out = A (v_os - v_neg), so the virtual ground sits at v_os - v_out/A.
An output that has not settled by the end of the phase keeps a share eps of its last step,
eps = exp(-t_settle 2 pi f_u beta). Solving both phases gives the period map of the node
voltages at the end of ph2, where the output is read:

    v[n] = A v[n-1] + B1 u(end of ph1) + B2 u(end of ph2) + W w

with w the OTA offsets and the kT/C charges.
"""

import math

import numpy as np

FS = 40e3
PERIOD = 1 / FS
SETTLE_TIME = 12.0e-6          # ph2 or ph1 width less the non-overlap and early-phase gaps
GROUNDED = {"vcm", "vss", "vdd", "0", "gnd"}
BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


class Cascade:
    """Node groups and capacitor coefficients of the whole filter, from read_cascade()."""

    def __init__(self, cascade, unit_farads, input_net="in", output_net="out"):
        self.unit = unit_farads
        self.amplifiers = []          # (label, positive, negative, output) in global names
        signal = {input_net, output_net}
        switches = []
        pairs = {}

        def net(label, ports, name):
            top = ports.get(name)
            return top if top is not None else f"{label}.{name}"

        for label, section, ports in cascade:
            for positive, negative, output in section.amplifiers:
                glob = tuple(net(label, ports, n) for n in (positive, negative, output))
                self.amplifiers.append((label,) + glob)
                signal.update(glob[1:])
            for a, b, phase in section.switches:
                ga, gb = net(label, ports, a), net(label, ports, b)
                switches.append((ga, gb, phase))
                signal.update(n for n in (ga, gb) if n not in GROUNDED)
            signal.update(net(label, ports, p) for p in ("in", "out"))
            for c in section.capacitors:
                key = (net(label, ports, c.a), net(label, ports, c.b))
                fixed, units = pairs.get(key, (0.0, 0.0))
                pairs[key] = (fixed + c.farads, units + c.units)
        signal -= GROUNDED
        self.nodes = sorted(signal)
        self.index = {name: i for i, name in enumerate(self.nodes)}
        self.input = self.index[input_net]
        self.output = self.index[output_net]
        self.switches = switches

        # capacitors between signal nodes or from one to ground (-1)
        self.caps = []
        for (a, b), (fixed, units) in pairs.items():
            ia, ib = self.index.get(a, -1), self.index.get(b, -1)
            if ia == ib:
                continue
            self.caps.append((ia, ib, fixed, units))
        self.groups = {phase: self._groups(phase) for phase in (1, 2)}

    # GROUPS

    def _groups(self, phase):
        """Group of every node in a phase: ('ground'|'input'|('ota', k)|'isolated', members)."""
        parent = list(range(len(self.nodes) + 1))
        ground = len(self.nodes)

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for a, b, p in self.switches:
            if p != phase:
                continue
            ia = self.index.get(a, ground)
            ib = self.index.get(b, ground)
            parent[find(ia)] = find(ib)
        members = {}
        for i in range(len(self.nodes)):
            members.setdefault(find(i), []).append(i)
        outputs = {self.index[amp[3]]: k for k, amp in enumerate(self.amplifiers)}
        groups = []
        for root, nodes in members.items():
            if root == find(ground):
                kind = "ground"
            elif self.input in nodes:
                kind = "input"
            else:
                driven = [outputs[n] for n in nodes if n in outputs]
                if len(driven) > 1:
                    raise ModelError(f"phase {phase}: two OTA outputs joined: {driven}")
                kind = ("ota", driven[0]) if driven else "isolated"
            groups.append((kind, sorted(nodes)))
        return groups

    def group_of(self, phase, node):
        for kind, nodes in self.groups[phase]:
            if node in nodes:
                return kind, nodes
        raise ModelError(f"node {self.nodes[node]} in no group")

    # CAPACITOR VALUES

    def nominal_values(self):
        return np.array([fixed + units * self.unit for _, _, fixed, units in self.caps])

    def mismatch_values(self, draws, sigma_unit, seed):
        """Values for `draws` draws, every unit varying by sigma_unit (relative) on its own.
        The n units of one capacitor sum to n units with a spread of sqrt(n) units."""
        rng = np.random.default_rng(seed)
        units = np.array([u for _, _, _, u in self.caps])
        nominal = self.nominal_values()
        normal = rng.standard_normal((draws, len(self.caps)))
        return nominal + self.unit * sigma_unit * np.sqrt(units) * normal

    def feedback(self, k, phase, values=None, cin=0.0):
        """Feedback factor of OTA k in a phase, and its load with the loop closed."""
        values = self.nominal_values() if values is None else values
        _, _, negative, output = self.amplifiers[k]
        _, inner = self.group_of(phase, self.index[negative])
        _, outer = self.group_of(phase, self.index[output])
        inner, outer = set(inner), set(outer)
        total_in, across, total_out = cin, 0.0, 0.0
        for (a, b, _, _), value in zip(self.caps, values):
            a_in, b_in = a in inner, b in inner
            a_out, b_out = a in outer, b in outer
            if a_in != b_in:
                total_in += value
                if a_out or b_out:
                    across += value
            if a_out != b_out and not (a_in or b_in):
                total_out += value
        if total_in <= 0 or across <= 0:
            raise ModelError(f"OTA {k}: no feedback capacitor in phase {phase}")
        beta = across / total_in
        return beta, total_out + across * (1 - beta)

    # PHASE EQUATIONS

    def _phase(self, phase, values, gains, eps, cin):
        """Node voltages at the end of a phase as a map of X = [v_prev, u, offsets, charges].
        values has shape (draws, caps); returns (draws, N, N + 1 + 2K)."""
        n = len(self.nodes)
        k_count = len(self.amplifiers)
        width = n + 1 + 2 * k_count
        draws = values.shape[0]
        e = np.zeros((draws, n, n))
        r = np.zeros((draws, n, width))
        ota_rows = {}
        for kind, nodes in self.groups[phase]:
            rep = nodes[0]
            for node in nodes[1:]:
                e[:, node, node] = 1.0
                e[:, node, rep] = -1.0
            if kind == "ground":
                e[:, rep, rep] = 1.0
            elif kind == "input":
                e[:, rep, rep] = 1.0
                r[:, rep, n] = 1.0
            elif kind == "isolated":
                inside = set(nodes)
                for (a, b, _, _), column in zip(self.caps, values.T):
                    if (a in inside) == (b in inside):
                        continue
                    x, y = (a, b) if a in inside else (b, a)
                    e[:, rep, x] += column
                    r[:, rep, x] += column
                    if y >= 0:
                        e[:, rep, y] -= column
                        r[:, rep, y] -= column
                for k, amp in enumerate(self.amplifiers):
                    negative = self.index[amp[2]]
                    if negative in inside:
                        e[:, rep, negative] += cin[k]
                        r[:, rep, negative] += cin[k]
                        if phase == 2:
                            r[:, rep, n + 1 + k_count + k] = 1.0
                if not np.all(np.abs(e[:, rep, :]).sum(axis=1) > 0):
                    raise ModelError(f"phase {phase}: isolated group "
                                     f"{[self.nodes[i] for i in nodes]} has no capacitor")
            else:
                k = kind[1]
                negative = self.index[self.amplifiers[k][2]]
                e[:, rep, rep] = 1.0 / gains[k][phase]
                e[:, rep, negative] += 1.0
                r[:, rep, n + 1 + k] = 1.0
                ota_rows[k] = rep
        solved = np.linalg.solve(e, r)
        if any(eps[k][phase] > 0 for k in ota_rows):
            for k, rep in ota_rows.items():
                e[:, rep, :] = 0.0
                e[:, rep, rep] = 1.0
                r[:, rep, :] = (1 - eps[k][phase]) * solved[:, rep, :]
                r[:, rep, rep] += eps[k][phase]
            solved = np.linalg.solve(e, r)
        return solved

    def period(self, params, values=None):
        """Period map (A, B1, B2, W), each with a leading draw axis."""
        values = self.nominal_values()[None, :] if values is None else np.atleast_2d(values)
        n = len(self.nodes)
        gains, eps, cin = params.gains, params.settling(self), params.cin
        first = self._phase(1, values, gains, eps, cin)
        second = self._phase(2, values, gains, eps, cin)
        sv1, su1, sw1 = first[:, :, :n], first[:, :, n], first[:, :, n + 1:]
        sv2, su2, sw2 = second[:, :, :n], second[:, :, n], second[:, :, n + 1:]
        a = sv2 @ sv1
        b1 = np.einsum("dij,dj->di", sv2, su1)
        w = sv2 @ sw1 + sw2
        return a, b1, su2, w


class Parameters:
    """OTA parameters in cascade order. gains[k] and unity[k] map a phase to a value."""

    def __init__(self, gains, unity=None, cin=None, offsets=None, settle_time=SETTLE_TIME):
        self.gains = gains
        count = len(gains)
        self.unity = unity or [{1: math.inf, 2: math.inf} for _ in range(count)]
        self.cin = cin if cin is not None else [0.0] * count
        self.offsets = offsets if offsets is not None else [0.0] * count
        self.settle_time = settle_time

    @classmethod
    def ideal(cls, count):
        return cls([{1: math.inf, 2: math.inf} for _ in range(count)])

    def settling(self, cascade):
        eps = []
        for k in range(len(self.gains)):
            shares = {}
            for phase in (1, 2):
                if math.isinf(self.unity[k][phase]):
                    shares[phase] = 0.0
                    continue
                beta, _ = cascade.feedback(k, phase, cin=self.cin[k])
                shares[phase] = math.exp(-self.settle_time * 2 * math.pi
                                         * self.unity[k][phase] * beta)
            eps.append(shares)
        return eps


# RESPONSES

def _states(a):
    """Nodes whose value at the end of ph2 reaches the next period."""
    used = np.any(np.abs(a) > 0, axis=(0, 1))
    return np.flatnonzero(used)


def frequency_response(cascade, period_map, freqs, drive=None):
    """Output at the end of ph2 over a sine input, or over a constant-in-the-period source
    (drive = column of W). Returns (draws, freqs) complex."""
    a, b1, b2, w = period_map
    states = _states(a)
    o = cascade.output
    freqs = np.asarray(freqs, dtype=float)
    z = np.exp(2j * math.pi * freqs * PERIOD)
    if drive is None:
        half = np.exp(-1j * math.pi * freqs * PERIOD)
        forcing = b1[:, None, :] * half[None, :, None] + b2[:, None, :]
    else:
        forcing = np.broadcast_to(w[:, None, :, drive], (a.shape[0], len(freqs), a.shape[1]))
    a_ss = a[:, states][:, :, states]
    eye = np.eye(len(states))
    result = np.empty((a.shape[0], len(freqs)), dtype=complex)
    for d in range(a.shape[0]):
        matrix = z[:, None, None] * eye[None] - a_ss[d][None]
        x = np.linalg.solve(matrix, forcing[d][:, states][:, :, None])[:, :, 0]
        result[d] = x @ a[d, o, states] + forcing[d][:, o]
    return result


def gain_db(cascade, period_map, frequency):
    return 20 * np.log10(np.abs(frequency_response(cascade, period_map, [frequency])[:, 0]))


def least_attenuation_db(cascade, period_map, low=640.0, high=20e3, points=600):
    freqs = np.geomspace(low, high, points)
    magnitude = np.abs(frequency_response(cascade, period_map, freqs))
    dc = np.abs(frequency_response(cascade, period_map, [0.0]))
    return -20 * np.log10(magnitude.max(axis=1) / dc[:, 0])


def group_delay(cascade, period_map, freqs, step=0.05):
    freqs = np.asarray(freqs, dtype=float)
    upper = frequency_response(cascade, period_map, freqs + step)
    lower = frequency_response(cascade, period_map, np.maximum(freqs - step, 0.0))
    span = 2 * math.pi * (freqs + step - np.maximum(freqs - step, 0.0))
    return -np.angle(upper / lower) / span


def delay_deviation_pct(cascade, period_map, top=160.0, points=65):
    freqs = np.linspace(0.0, top, points)
    delay = group_delay(cascade, period_map, freqs)
    return 100 * np.max(np.abs(delay / delay[:, :1] - 1), axis=1)


def step_response(cascade, period_map, periods, size=1.0):
    """Output at the end of ph2 of each period after an input step that lands in ph1."""
    a, b1, b2, _ = period_map
    v = np.zeros(a.shape[1])
    drive = size * (b1[0] + b2[0])
    out = np.empty(periods)
    for index in range(periods):
        v = a[0] @ v + drive
        out[index] = v[cascade.output]
    return out


def dc_offset(cascade, period_map, offsets):
    """Output offset (V) at the end of ph2 from the OTA offsets."""
    a, _, _, w = period_map
    k_count = len(cascade.amplifiers)
    source = w[0][:, :k_count] @ np.asarray(offsets, dtype=float)
    v = np.linalg.solve(np.eye(a.shape[1]) - a[0], source)
    return float(v[cascade.output])


def poles(period_map):
    """Non-zero eigenvalues of the period map (first draw)."""
    values = np.linalg.eigvals(period_map[0][0])
    return values[np.abs(values) > 1e-9]


# NOISE

def switched_capacitance(cascade, k, values=None):
    """Capacitance switched onto OTA k's virtual ground in ph2, sampled twice a period."""
    values = cascade.nominal_values() if values is None else values
    _, _, negative, _ = cascade.amplifiers[k]
    _, inner = cascade.group_of(2, cascade.index[negative])
    grounded_in_first = set()
    for kind, nodes in cascade.groups[1]:
        if kind == "ground":
            grounded_in_first.update(nodes)
    switched = {node for node in inner if node in grounded_in_first}
    return sum(value for (a, b, _, _), value in zip(cascade.caps, values)
               if (a in switched) != (b in switched))


def output_noise(cascade, period_map, params, density, temperature, low=0.05, high=160.0,
                 points=200):
    """Integrated output noise (V rms) with its OTA and kT/C shares.

    density(f) is one OTA's input noise (V^2/Hz) at low frequency, density_white its wideband
    floor, which the sampling folds into the band by 2 f_nb / fs with f_nb = pi/2 beta f_u."""
    freqs = np.geomspace(low, high, points)
    kt = BOLTZMANN * (temperature + 273.15)
    k_count = len(cascade.amplifiers)
    ota = np.zeros_like(freqs)
    ktc = np.zeros_like(freqs)
    for k in range(k_count):
        gain = np.abs(frequency_response(cascade, period_map, freqs, drive=k)[0]) ** 2
        beta, _ = cascade.feedback(k, 2, cin=params.cin[k])
        folded = density.white * (math.pi / 2) * beta * params.unity[k][2] / (FS / 2)
        ota += gain * (density(freqs) + folded)
        charge = frequency_response(cascade, period_map, freqs, drive=k_count + k)[0]
        variance = 2 * kt * switched_capacitance(cascade, k)
        ktc += np.abs(charge) ** 2 * variance / (FS / 2)
    ota_v = math.sqrt(np.trapezoid(ota, freqs))
    ktc_v = math.sqrt(np.trapezoid(ktc, freqs))
    return math.hypot(ota_v, ktc_v), ota_v, ktc_v
