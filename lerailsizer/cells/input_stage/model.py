# Input stage operating point from the tables

import weakref

import numpy as np

from lerailsizer.errors import SizingError
from lerailsizer.sizing.numeric import Device, bisect, grid, settle

REFERENCE_BISECTIONS = 32
CENTRE_STEP = 0.005
LOOP_PASSES = 40
LOOP_CEILING = 20
LOOP_BISECTIONS = 40

# Reference solves kept for stages built again with the same reference devices and bias, as the sizer's
# searches and the summation cell's refolds build them; the oldest is dropped past this many
REMEMBERED = 256
_references = {}


def remembered(key, solve):
    """What solve() gives for key, solved only the first time the key is asked for."""
    if key not in _references:
        while len(_references) >= REMEMBERED:
            del _references[next(iter(_references))]
        _references[key] = solve()
    return _references[key]


class InputStage:
    """The sized input stage at one corner: bias, references and the steering of both tails."""

    def __init__(self, sizes, tables, corner, ibias, fold):
        self.corner = corner
        self.vdd = corner.vdd
        self.ibias = ibias

        # One fold for both pairs' drains, or (n-pair drains from VDD, p-pair drains from VSS)
        self.fold_n, self.fold_p = (float(fold), float(fold)) if np.isscalar(fold) else (float(fold[0]), float(fold[1]))
        self.ratio = sizes["mirror_ratio"]
        self.dev = {name: Device(tables[(entry["unit"], corner.name)], entry["fingers"])
                    for name, entry in sizes["devices"].items()}

        # Tail current that the input current sets, the scale of the switches' loop
        self.inom = ibias * self.dev["NT"].fingers / self.dev["NB"].fingers
        self._vrefn = self._vrefp = None
        self._bias()

    # Bias branches
    def _bias(self):
        d = self.dev
        self.v_nbias = float(d["NB"].diode(self.ibias))
        self.i_np, self.v_pbias = settle(lambda vsg: d["NP"].current(self.v_nbias, self.vdd - vsg), d["PB"],
                                         passes=30)

    # Replica references, each solved only when first asked for
    @property
    def vrefn(self):
        if self._vrefn is None:
            self._reference_n()
        return self._vrefn

    @property
    def vrefp(self):
        if self._vrefp is None:
            self._reference_p()
        return self._vrefp

    def _devices_key(self, *names):
        """The named devices' tables, held weakly so that a table read again is not taken for a freed one, and
        their fingers."""
        return tuple((weakref.ref(self.dev[name].table), self.dev[name].fingers) for name in names)

    def _reference_n(self):
        key = ("n", self.vdd, self.v_pbias) + self._devices_key("PR", "MRN1", "MRN2")
        self._vrefn, self.xn, self.i_refn = remembered(key, self._solve_reference_n)

    def _reference_p(self):
        key = ("p", self.vdd, self.v_nbias) + self._devices_key("NR", "MRP1", "MRP2")
        self._vrefp, self.xp, self.i_refp = remembered(key, self._solve_reference_p)

    def _solve_reference_n(self):
        d, vdd = self.dev, self.vdd

        def node(vref):
            return bisect(lambda x: d["MRN1"].current(vref - x, vref - x, x) - d["MRN2"].current(vref, x),
                          np.zeros_like(vref), vref, steps=REFERENCE_BISECTIONS)

        def excess(vref):
            x = node(vref)
            return d["PR"].current(self.v_pbias, vdd - vref) - d["MRN2"].current(vref, x)

        vrefn = float(bisect(excess, np.array(0.0), np.array(vdd), steps=REFERENCE_BISECTIONS))
        return vrefn, float(node(np.array(vrefn))), float(d["PR"].current(self.v_pbias, vdd - vrefn))

    def _solve_reference_p(self):
        d, vdd = self.dev, self.vdd

        # In magnitudes from VDD
        def node(u):
            return bisect(lambda y: d["MRP1"].current(u - y, u - y) - d["MRP2"].current(u, y), np.zeros_like(u), u,
                          steps=REFERENCE_BISECTIONS)

        def excess(u):
            y = node(u)
            return d["NR"].current(self.v_nbias, vdd - u) - d["MRP2"].current(u, y)

        u = float(bisect(excess, np.array(0.0), np.array(vdd), steps=REFERENCE_BISECTIONS))
        return vdd - u, vdd - float(node(np.array(u))), float(d["NR"].current(self.v_nbias, vdd - u))

    # Handover centres with the other switch off
    def centre_n(self):
        """Common mode at which SW_N carries half of the n tail, and the tail node there."""
        d, vdd = self.dev, self.vdd
        vrefn = self.vrefn
        v_p3g = vdd - 1.0
        for _ in range(4):
            def excess(vs):
                return (d["SWN"].current(vrefn - vs, v_p3g - vs, vs)
                        - 0.5 * d["NT"].current(self.v_nbias, vs))

            vs = float(bisect(excess, np.array(0.0), np.array(vrefn)))
            switch = float(d["SWN"].current(vrefn - vs, v_p3g - vs, vs))
            v_p3g = vdd - float(d["P3"].diode(switch))
        per_finger = switch / 2 / d["N1"].fingers
        vgs = float(d["N1"].table.vgs_for(per_finger, vdd - self.fold_n - vs, vs))
        return vs + vgs, vs

    def centre_p(self):
        """Common mode at which SW_P carries half of the p tail, and the tail node there."""
        d, vdd = self.dev, self.vdd
        vrefp = self.vrefp
        v_n3g = 1.0
        for _ in range(4):
            def excess(u):
                return (d["SWP"].current(vdd - u - vrefp, vdd - u - v_n3g)
                        - 0.5 * d["PT"].current(self.v_pbias, u))

            u = float(bisect(excess, np.array(0.0), np.array(vdd - vrefp)))
            switch = float(d["SWP"].current(vdd - u - vrefp, vdd - u - v_n3g))
            v_n3g = float(d["N3"].diode(switch))
        vs = vdd - u
        per_finger = switch / 2 / d["P1"].fingers
        vsg = float(d["P1"].table.vgs_for(per_finger, vs - self.fold_p))
        return vs - vsg, vs

    def headroom_at_centre(self, side):
        """Tail drain-source voltage less its saturation voltage at the handover centre of side "n" or "p"."""
        d, vdd = self.dev, self.vdd
        if side == "n":
            _, vs = self.centre_n()
            return vs - float(d["NT"].vdsat(self.v_nbias, vs))
        _, vs = self.centre_p()
        return (vdd - vs) - float(d["PT"].vdsat(self.v_pbias, vdd - vs))

    # Tail steering
    def _n_side(self, vcm, i_swp, v_p3g):
        d, vdd = self.dev, self.vdd
        v_n3g = d["N3"].diode(i_swp)
        vdn = vdd - self.fold_n

        def excess(vs):
            pair = 2 * d["N1"].current(vcm - vs, vdn - vs, vs)
            switch = d["SWN"].current(self.vrefn - vs, v_p3g - vs, vs)
            tail = d["NT"].current(self.v_nbias, vs) + d["N4"].current(v_n3g, vs)
            return pair + switch - tail

        vs = bisect(excess, np.zeros_like(vcm), np.full_like(vcm, vdd))
        i_pair = 2 * d["N1"].current(vcm - vs, vdn - vs, vs)
        i_switch = d["SWN"].current(self.vrefn - vs, v_p3g - vs, vs)
        return vs, i_pair, i_switch, v_n3g

    def _p_side(self, vcm, i_swn, v_n3g):
        d, vdd = self.dev, self.vdd
        vsg_p3 = d["P3"].diode(i_swn)
        vdp = self.fold_p

        def excess(vs):
            pair = 2 * d["P1"].current(vs - vcm, vs - vdp)
            switch = d["SWP"].current(vs - self.vrefp, vs - v_n3g)
            tail = d["PT"].current(self.v_pbias, vdd - vs) + d["P4"].current(vsg_p3, vdd - vs)
            return tail - pair - switch

        vs = bisect(excess, np.zeros_like(vcm), np.full_like(vcm, vdd))
        i_pair = 2 * d["P1"].current(vs - vcm, vs - vdp)
        i_switch = d["SWP"].current(vs - self.vrefp, vs - v_n3g)
        return vs, i_pair, i_switch, vsg_p3

    def _around(self, vcm, i_swp):
        """One turn of the switches' loop: the p switch current that follows from a guess of it."""
        d, vdd = self.dev, self.vdd
        v_p3g = np.full_like(vcm, vdd - 1.0)
        for _ in range(3):
            vs_n, pair_n, i_swn, v_n3g = self._n_side(vcm, i_swp, v_p3g)
            v_p3g = vdd - d["P3"].diode(i_swn)
        vs_p, pair_p, next_swp, _ = self._p_side(vcm, i_swn, v_n3g)
        return next_swp, (vs_n, pair_n, i_swn, vs_p, pair_p)

    def _halve_loop(self, vcm):
        """Solve the loop by halving on the p switch current, where its gain is too high for plain turns."""
        ceiling = np.full_like(vcm, LOOP_CEILING * self.inom)
        returned = self._around(vcm, ceiling)[0]
        if np.any(returned >= ceiling):
            worst = float(vcm[np.argmax(returned - ceiling)])
            raise SizingError(f"at {self.corner.name} the current switches' loop runs away past "
                              f"{LOOP_CEILING} Inom near Vcm = {worst:.2f} V")
        i_swp = bisect(lambda guess: self._around(vcm, guess)[0] - guess, np.zeros_like(vcm), ceiling,
                       steps=LOOP_BISECTIONS)
        vs_n, pair_n, i_swn, vs_p, pair_p = self._around(vcm, i_swp)[1]
        return vs_n, pair_n, i_swn, vs_p, pair_p, i_swp

    def solve(self, vcm):
        """Tail currents, gm and supply current at each common-mode voltage."""
        vcm = np.atleast_1d(np.asarray(vcm, float))
        d, vdd = self.dev, self.vdd
        i_swp = np.zeros_like(vcm)
        i_swn = np.zeros_like(vcm)
        v_p3g = np.full_like(vcm, vdd - 1.0)
        v_n3g = np.full_like(vcm, 1.0)
        for _ in range(LOOP_PASSES):
            vs_n, pair_n, new_swn, v_n3g = self._n_side(vcm, i_swp, v_p3g)
            v_p3g = vdd - d["P3"].diode(new_swn)
            vs_p, pair_p, new_swp, _ = self._p_side(vcm, new_swn, v_n3g)
            change = (np.abs(new_swn - i_swn) + np.abs(new_swp - i_swp)) / self.inom
            i_swn, i_swp = new_swn, new_swp
            if np.max(change) < 1e-6:
                break
        else:
            # Only the points whose loop did not settle are solved again by halving
            unsettled = change >= 1e-6
            found = self._halve_loop(vcm[unsettled])
            for values, better in zip((vs_n, pair_n, i_swn, vs_p, pair_p, i_swp), found):
                values[unsettled] = better
        vsg_p3 = d["P3"].diode(i_swn)
        vdn = vdd - self.fold_n
        gm_n = d["N1"].gm(vcm - vs_n, vdn - vs_n, vs_n)
        gm_p = d["P1"].gm(vs_p - vcm, vs_p - self.fold_p)
        tail_n = d["NT"].current(self.v_nbias, vs_n)
        tail_p = d["PT"].current(self.v_pbias, vdd - vs_p)
        p4 = d["P4"].current(vsg_p3, vdd - vs_p)
        idd = self.ibias + self.i_np + tail_p + p4 + i_swn + self.i_refn + self.i_refp
        return {
            "vcm": vcm, "vs_n": vs_n, "vs_p": vs_p, "pair_n": pair_n, "pair_p": pair_p,
            "switch_n": i_swn, "switch_p": i_swp, "tail_n": tail_n, "tail_p": tail_p,
            "gm_n": gm_n, "gm_p": gm_p, "gm": gm_n + gm_p, "idd": idd,
            "headroom_n": vs_n - d["NT"].vdsat(self.v_nbias, vs_n),
            "headroom_p": (vdd - vs_p) - d["PT"].vdsat(self.v_pbias, vdd - vs_p),
        }

    def centres(self, points=None):
        """Common-mode voltages at which each switch carries half of its own pair's tail, from the whole loop,
        interpolated between the points of a fine solve."""
        if points is None:
            points = self.solve(grid(self.vdd, CENTRE_STEP))
        vcm = points["vcm"]
        with np.errstate(divide="ignore", invalid="ignore"):
            share_n = points["switch_n"] / (points["pair_n"] + points["switch_n"]) - 0.5
            share_p = 0.5 - points["switch_p"] / (points["pair_p"] + points["switch_p"])
        found = []
        for side, share in (("n", share_n), ("p", share_p)):
            if not np.all(np.isfinite(share)):
                raise SizingError(f"at {self.corner.name} the {side}-side tail carries no current at some common mode")
            falls = np.flatnonzero((share[:-1] > 0) & (share[1:] <= 0))
            rises = np.flatnonzero((share[:-1] <= 0) & (share[1:] > 0))
            if len(falls) != 1 or len(rises) != 0:
                raise SizingError(f"at {self.corner.name} the {side}-side switch hands over {len(falls) + len(rises)} "
                                  "times between 0 V and VDD, not once")
            index = falls[0]
            fraction = share[index] / (share[index] - share[index + 1])
            found.append(float(vcm[index] + fraction * (vcm[index + 1] - vcm[index])))
        return tuple(found)


def overlap(points):
    """Largest share of a tail that both switches steer at one common mode, and that common mode."""
    with np.errstate(divide="ignore", invalid="ignore"):
        share_n = points["switch_n"] / (points["pair_n"] + points["switch_n"])
        share_p = points["switch_p"] / (points["pair_p"] + points["switch_p"])
    both = np.minimum(share_n, share_p)
    if not np.all(np.isfinite(both)):
        raise SizingError("a tail carries no current at some common mode, so the switches' overlap is undefined")
    index = int(np.argmax(both))
    return float(both[index]), float(points["vcm"][index])
