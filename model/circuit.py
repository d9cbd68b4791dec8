"""A lumped circuit in time: modified nodal analysis, trapezoidal rule, nonlinear shunts solved by Newton.

Linear elements: R, C (each with an optional series R), L with series R, DC voltage and current sources.
Nonlinear elements are shunts from a node to ground, each a function (v, t) -> (i, di/dv) of the current that
leaves the node; a nonlinear capacitor is a shunt whose charge q(v) is integrated by the same rule.
With h the step, the trapezoidal rule turns each element into a conductance and a history term:
    C:  i' = (2C/h) (v' - v) - i
    L:  v' - (R + 2L/h) i' = -v + (R - 2L/h) i
The linear matrix A is the same at every step; with x0 = A^-1 b, the nonlinear node voltages solve
    v = x0[nl] - Z i(v),   Z = (A^-1)[nl, nl]
by Newton, and then x = x0 - (A^-1)[:, nl] i(v).
"""
import numpy as np


class CircuitError(Exception):
    pass


class Circuit:
    def __init__(self):
        self.nodes = {}
        self.resistors = []       # (a, b, R)
        self.capacitors = []      # (a, b, C)
        self.inductors = []       # (a, b, L, R)
        self.vsources = []        # (a, b, V)
        self.isources = []        # (a, b, I): I flows from a through the source to b
        self.shunts = []          # (node, function(v, t) -> (i, di/dv)) current leaving node to ground
        self.charges = []         # (node, q(v), C(v)) charge to ground
        self.names = {}

    def node(self, name):
        if name in ("0", "gnd"):
            return -1
        return self.nodes.setdefault(name, len(self.nodes))

    def _inner(self, name):
        return self.node(f"{name}#inner")

    def resistor(self, name, a, b, r):
        if not r > 0:
            raise CircuitError(f"{name}: resistance {r!r} is not positive")
        self.resistors.append((self.node(a), self.node(b), r))

    def capacitor(self, name, a, b, c, r_series=0.0):
        if not c > 0:
            raise CircuitError(f"{name}: capacitance {c!r} is not positive")
        if r_series > 0:
            m = f"{name}#inner"
            self.resistor(name, a, m, r_series)
            a = m
        self.capacitors.append((self.node(a), self.node(b), c))

    def inductor(self, name, a, b, inductance, r_series=0.0):
        if not inductance > 0:
            raise CircuitError(f"{name}: inductance {inductance!r} is not positive")
        self.names[("L", len(self.inductors))] = name
        self.inductors.append((self.node(a), self.node(b), inductance, r_series))

    def vsource(self, name, a, b, v):
        self.names[("V", len(self.vsources))] = name
        self.vsources.append((self.node(a), self.node(b), v))

    def isource(self, name, a, b, i):
        self.isources.append((self.node(a), self.node(b), i))

    def shunt(self, node, function):
        self.shunts.append((self.node(node), function))

    def charge(self, node, q, c):
        self.charges.append((self.node(node), q, c))

    # ---- matrix ----
    def _size(self):
        return len(self.nodes) + len(self.inductors) + len(self.vsources)

    def _stamp_g(self, a_mat, a, b, g):
        if a >= 0:
            a_mat[a, a] += g
        if b >= 0:
            a_mat[b, b] += g
        if a >= 0 and b >= 0:
            a_mat[a, b] -= g
            a_mat[b, a] -= g

    def _matrix(self, h):
        """Linear MNA matrix for step h; h = None gives the DC one (capacitors open, inductors their R)."""
        n_nodes = len(self.nodes)
        a_mat = np.zeros((self._size(), self._size()))
        for k in range(n_nodes):
            a_mat[k, k] += 1e-12          # gmin: a node behind capacitors alone keeps its DC value
        for a, b, r in self.resistors:
            self._stamp_g(a_mat, a, b, 1.0 / r)
        if h is not None:
            for a, b, c in self.capacitors:
                self._stamp_g(a_mat, a, b, 2.0 * c / h)
        for k, (a, b, inductance, r) in enumerate(self.inductors):
            row = n_nodes + k
            self._branch(a_mat, row, a, b)
            a_mat[row, row] = -(r + (0.0 if h is None else 2.0 * inductance / h))
        for k, (a, b, _) in enumerate(self.vsources):
            self._branch(a_mat, n_nodes + len(self.inductors) + k, a, b)
        return a_mat

    @staticmethod
    def _branch(a_mat, row, a, b):
        if a >= 0:
            a_mat[a, row] += 1.0
            a_mat[row, a] += 1.0
        if b >= 0:
            a_mat[b, row] -= 1.0
            a_mat[row, b] -= 1.0

    def _sources(self, rhs):
        n_nodes = len(self.nodes)
        for a, b, i in self.isources:
            if a >= 0:
                rhs[a] -= i
            if b >= 0:
                rhs[b] += i
        for k, (_, _, v) in enumerate(self.vsources):
            rhs[n_nodes + len(self.inductors) + k] = v

    def _prepare(self, a_inv):
        """The nonlinear nodes, their block Z of A^-1 and the columns that spread their currents."""
        nl = sorted({node for node, _ in self.shunts} | {node for node, _, _ in self.charges})
        pos = {node: k for k, node in enumerate(nl)}
        shunts = [(pos[node], function) for node, function in self.shunts]
        charges = [(pos[node], q, c) for node, q, c in self.charges]
        return nl, a_inv[np.ix_(nl, nl)], a_inv[:, nl], shunts, charges

    @staticmethod
    def _currents(v, t, shunts, charges, g_extra, q_hist):
        i = np.zeros(v.size)
        g = np.zeros(v.size)
        for k, function in shunts:
            di, dg = function(v[k], t)
            i[k] += di
            g[k] += dg
        if g_extra is not None:
            for n, (k, q, c) in enumerate(charges):
                i[k] += g_extra * (q(v[k]) - q_hist[n][0]) - q_hist[n][1]
                g[k] += g_extra * c(v[k])
        return i, g

    def _solve_nl(self, a_inv, rhs, t, prepared, g_extra=None, q_hist=None):
        """x with the nonlinear shunts and charges at time t; g_extra is 2/h for the charges' companion."""
        nl, z, spread, shunts, charges = prepared
        x0 = a_inv @ rhs
        if not nl:
            return x0
        v = x0[nl].copy()
        eye = np.eye(len(nl))
        for _ in range(100):
            i, g = self._currents(v, t, shunts, charges, g_extra, q_hist)
            f = v - x0[nl] + z @ i
            jac = eye + z * g[np.newaxis, :]
            if v.size == 2:                  # the two drains: Cramer's rule, a third of the time of solve()
                det = jac[0, 0] * jac[1, 1] - jac[0, 1] * jac[1, 0]
                dv = np.array([-f[0] * jac[1, 1] + f[1] * jac[0, 1], -f[1] * jac[0, 0] + f[0] * jac[1, 0]]) / det
            elif v.size == 1:
                dv = -f / jac[0, 0]
            else:
                dv = np.linalg.solve(jac, -f)
            v += dv
            step = float(np.max(np.abs(dv)))
            if step < 1e-9:
                break
        else:
            raise CircuitError(f"Newton did not converge at t = {t:.4g} s (last step {step:.3g} V)")
        i, _ = self._currents(v, t, shunts, charges, g_extra, q_hist)
        return x0 - spread @ i

    def operating_point(self, t=0.0):
        """DC state with the shunts as at time t and the charges drawing nothing."""
        a_inv = np.linalg.inv(self._matrix(None))
        rhs = np.zeros(self._size())
        self._sources(rhs)
        return self._solve_nl(a_inv, rhs, t, self._prepare(a_inv))

    def run(self, h, steps, record, t_op=0.0):
        """Integrate `steps` steps of h; return (t, {name: samples}) of the
        recorded nodes and branches: record is a list of node names or ('L'|'V', element name). The run starts
        from the operating point with the shunts as at time t_op."""
        n_nodes = len(self.nodes)
        a_inv = np.linalg.inv(self._matrix(h))
        prepared = self._prepare(a_inv)
        x = self.operating_point(t_op)
        # incidence of the capacitors and inductors on the nodes (index n_nodes is ground)
        ground = n_nodes
        ca = np.array([a if a >= 0 else ground for a, _, _ in self.capacitors], dtype=int)
        cb = np.array([b if b >= 0 else ground for _, b, _ in self.capacitors], dtype=int)
        gc = np.array([2.0 * c / h for _, _, c in self.capacitors])
        la = np.array([a if a >= 0 else ground for a, _, _, _ in self.inductors], dtype=int)
        lb = np.array([b if b >= 0 else ground for _, b, _, _ in self.inductors], dtype=int)
        lk = np.array([r - 2.0 * inductance / h for _, _, inductance, r in self.inductors])
        l_rows = n_nodes + np.arange(len(self.inductors))
        base = np.zeros(self._size())
        self._sources(base)
        i_cap = np.zeros(len(self.capacitors))     # DC: capacitors carry nothing
        vx = np.append(x[:n_nodes], 0.0)
        q_hist = [[q(vx[node]), 0.0] for node, q, _ in self.charges]
        rows = self._record_rows(record)
        out = np.zeros((steps + 1, len(rows)))
        out[0] = x[rows]
        for step in range(1, steps + 1):
            t = step * h
            vx = np.append(x[:n_nodes], 0.0)
            hist = gc * (vx[ca] - vx[cb]) + i_cap
            inject = np.zeros(n_nodes + 1)
            np.add.at(inject, ca, hist)
            np.add.at(inject, cb, -hist)
            rhs = base.copy()
            rhs[:n_nodes] += inject[:n_nodes]
            rhs[l_rows] = -(vx[la] - vx[lb]) + lk * x[l_rows]
            x_new = self._solve_nl(a_inv, rhs, t, prepared, 2.0 / h, q_hist)
            vn = np.append(x_new[:n_nodes], 0.0)
            i_cap = gc * ((vn[ca] - vn[cb]) - (vx[ca] - vx[cb])) - i_cap
            for k, (node, q, _) in enumerate(self.charges):
                q_new = q(vn[node])
                q_hist[k] = [q_new, 2.0 / h * (q_new - q_hist[k][0]) - q_hist[k][1]]
            x = x_new
            out[step] = x[rows]
        return np.arange(steps + 1) * h, {name: out[:, k] for k, name in enumerate(record)}

    def _record_rows(self, record):
        rows = []
        n_nodes = len(self.nodes)
        for name in record:
            if isinstance(name, tuple):
                kind, element = name
                found = [k for (key, k), n in self.names.items() if key == kind and n == element]
                if not found:
                    raise CircuitError(f"no element {element!r} of kind {kind}")
                rows.append(n_nodes + found[0] + (len(self.inductors) if kind == "V" else 0))
            else:
                if name not in self.nodes:
                    raise CircuitError(f"no node {name!r}")
                rows.append(self.nodes[name])
        return rows
