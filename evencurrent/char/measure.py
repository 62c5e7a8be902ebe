"""Characterisation measures"""

import math
import re

from ..errors import EvError
from . import benches, config

POINT = re.compile(r"^@(point|between) slew=(\d+) load=(\d+)\s*$")
VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILED = re.compile(r"^\s*meas\s+tran\s+(\w+)\s.*failed!")

# an output that moves less than this share of the supply did not switch
LEAST_SWING = 0.05


def blocks(text, where):
    """{(slew, load) or ("between", slew, load): {measure: value}} and the bias block's values
    from an ngspice log, slew and load being indices of grid points or of the intervals that
    begin at them;
    a failed measure, a missing end marker or a line after a marker that is neither a value
    nor ngspice's own chatter fails, naming where."""
    points = {}
    bias = None
    current = None
    done = False
    for line in text.splitlines():
        s = line.strip()
        m = POINT.match(s)
        if m:
            key = (int(m.group(2)), int(m.group(3)))
            current = points.setdefault(key if m.group(1) == "point" else ("between", *key), {})
            continue
        if s == "@bias":
            bias = current = {}
            continue
        if s == "@done":
            done = True
            current = None
            continue
        f = FAILED.match(s)
        if f and current is not None:
            raise EvError(f"{where}: ngspice measure {f.group(1)} failed (see its log)")
        v = VALUE.match(s)
        if v and current is not None:
            current[v.group(1)] = float(v.group(2))
    if not done:
        raise EvError(f"{where}: the ngspice log ends before its last point (no @done)")
    if bias is None:
        raise EvError(f"{where}: the ngspice log has no bias-pin block")
    return points, bias


def _need(values, names, where):
    missing = [n for n in names if n not in values]
    if missing:
        raise EvError(f"{where}: no {', '.join(missing)} in the ngspice log")
    return [values[n] for n in names]


def edge(values, rel, out, k, where):
    """Output out's edge k (1 or 2) of a transient, timed from input rel: (rises, delay,
    slew, swing) in seconds and volts."""
    lo_pct, hi_pct = config.SLEW_PCT
    mid = config.DELAY_PCT
    o, r = out.lower(), rel.lower()
    before, after, t_in, t_lo, t_mid, t_hi = _need(values, [
        f"lvl{k - 1}_{o}", f"lvl{k}_{o}", f"in{k}_{r}", f"out{k}_{lo_pct}_{o}",
        f"out{k}_{mid}_{o}", f"out{k}_{hi_pct}_{o}"], where)
    return after > before, t_mid - t_in, abs(t_hi - t_lo), abs(after - before)


def energies(values, spec, vdd, load_f, where):
    """The internal energy (J) of each edge k of a transient, shared equally by the outputs
    that switch in it: the supply's energy over the edge's window, less the leakage of the
    state it ends in, less a full-rail C VDD^2 for each output that rises (the Liberty
    convention, which a flow's C VDD^2 / 2 a toggle of every net then cancels)."""
    t1, t2, t_stop = _need(values, ["t1_s", "t2_s", "t_stop_s"], where)
    windows = (t2 - t1, t_stop - t2)
    out = {}
    for k in (1, 2):
        q, i_end = _need(values, [f"q{k}", f"ileak{k}"], where)
        # ngspice counts a source's current into its plus node: the supply delivers -q
        e = -vdd * (q - i_end * windows[k - 1])
        rising = [o for o in spec.outputs if edge(values, spec.arcs[0][0], o, k, where)[0]]
        e -= len(rising) * load_f * vdd ** 2
        out[k] = e / len(spec.outputs)
    return out


def point(values, spec, rel, out, vdd, load_f, where):
    """Delay, slew and internal energy of both edges of one output in one transient, by the
    output's direction: {"rise": (delay, slew, energy), "fall": (...)}."""
    res = {}
    shares = energies(values, spec, vdd, load_f, where)
    for k in (1, 2):
        rises, delay, slew, swing = edge(values, rel, out, k, where)
        if swing < LEAST_SWING * vdd:
            raise EvError(f"{where}: the output moved {swing * 1e3:.1f} mV at edge {k}; it did "
                          f"not switch")
        key = "rise" if rises else "fall"
        if key in res:
            raise EvError(f"{where}: both edges of the transient {key}")
        res[key] = (delay, slew, shares[k])
    return res


def leakage(points, spec, vdd, where):
    """{state name: leakage power, W} of the legal states: the supply current before the
    driver's first edge (driver low) and after it (driver high), at the first point."""
    first = points.get((0, 0))
    if first is None:
        raise EvError(f"{where}: no first point in the ngspice log")
    i_low, i_high = _need(first, ["ileak0", "ileak1"], where)
    (low_name, _), (high_name, _) = spec.states()
    return {low_name: -vdd * i_low, high_name: -vdd * i_high}


def input_caps(points, spec, corner, where):
    """{pin: (rise capacitance, fall capacitance)} in farads: the charge each input's source
    gives over an edge, over the pin's own swing, at the first point."""
    first = points[(0, 0)]
    d = spec.driver()
    out = {}
    for pin in spec.inputs:
        lo, hi = spec.input_levels(pin, corner)
        q1, q2 = _need(first, [f"qin1_{pin.lower()}", f"qin2_{pin.lower()}"], where)
        # the driver and its true partners rise at the first edge, the complements fall
        q_rise, q_fall = (q1, q2) if pin == d else (q2, q1)
        out[pin] = (abs(q_rise) / (hi - lo), abs(q_fall) / (hi - lo))
    return out


def bias_caps(bias, where):
    """{pin: capacitance, F} of the bias pins from the charge their step drew."""
    out = {}
    for pin in benches.BIAS_PINS:
        (q,) = _need(bias, [f"qbias_{pin.lower()}"], where)
        out[pin] = abs(q) / benches.BIAS_STEP
    return out


def check_sense(values, spec, rel, out, sense, where):
    """Fail where the output moves against the arc's sense: at the first edge the driver and
    its true partners rise and the complements fall."""
    rel_rises = rel == spec.driver()
    out_rises = edge(values, rel, out, 1, where)[0]
    if (rel_rises == out_rises) != (sense == "positive_unate"):
        raise EvError(f"{where}: the output {'rises' if out_rises else 'falls'} as {rel} "
                      f"{'rises' if rel_rises else 'falls'}, against its {sense} function")


def tables(points, spec, slews, loads, vdd, where):
    """Per arc: {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
    "fall_power"} as [slew][load] lists in ns and pJ."""
    out = []
    for rel, o, sense in spec.arcs:
        t = {k: [[None] * len(loads) for _ in slews] for k in (
            "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
            "fall_power")}
        for i in range(len(slews)):
            for j, c in enumerate(loads):
                if (i, j) not in points:
                    raise EvError(f"{where}: no point slew={i} load={j} in the log")
                at = f"{where}, arc {rel} to {o}, slew {slews[i]:g} ns, load {c:g} pF"
                p = point(points[(i, j)], spec, rel, o, vdd, c * 1e-12, at)
                check_sense(points[(i, j)], spec, rel, o, sense, at)
                for edge_name in ("rise", "fall"):
                    delay, slew, energy = p[edge_name]
                    t[f"cell_{edge_name}"][i][j] = delay * 1e9
                    t[f"{edge_name}_transition"][i][j] = slew * 1e9
                    t[f"{edge_name}_power"][i][j] = energy * 1e12
        out.append({"related": rel, "output": o, "sense": sense, **t})
    return out


def interpolate(table, slews, loads, s, c):
    """Bilinear interpolation in a [slew][load] table inside its axes, as STA reads it."""
    if not (slews[0] <= s <= slews[-1] and loads[0] <= c <= loads[-1]):
        raise EvError(f"slew {s:g} ns, load {c:g} pF lies outside the table")

    def cell_of(axis, v):
        k = min(max(i for i in range(len(axis) - 1) if axis[i] <= v), len(axis) - 2)
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])

    i, u = cell_of(slews, s)
    j, w = cell_of(loads, c)
    return ((1 - u) * (1 - w) * table[i][j] + u * (1 - w) * table[i + 1][j]
            + (1 - u) * w * table[i][j + 1] + u * w * table[i + 1][j + 1])


def between(points, spec, arcs, slews, loads, vdd, where):
    """The check between grid points: at the middle of every slew interval and every load
    interval, each arc's delays and transitions interpolated from its tables against the run
    there, within BETWEEN_REL or BETWEEN_ABS; returns [{related, output, kind, slew_ns,
    load_pf, table_ns, ngspice_ns}], or fails naming the worst."""
    out = []
    for s, c, i, j in config.between_points(slews, loads):
        values = points.get(("between", i, j))
        if values is None:
            raise EvError(f"{where}: the ngspice log has no run between grid points at slew "
                          f"{s * 1e3:.1f} ps, load {c * 1e3:.2f} fF")
        for a in arcs:
            at = (f"{where}, arc {a['related']} to {a['output']} between grid points at slew "
                  f"{s * 1e3:.1f} ps, load {c * 1e3:.2f} fF")
            p = point(values, spec, a["related"], a["output"], vdd, c * 1e-12, at)
            for edge_name in ("rise", "fall"):
                delay, slew, _ = p[edge_name]
                for kind, sim in ((f"cell_{edge_name}", delay),
                                  (f"{edge_name}_transition", slew)):
                    out.append({"related": a["related"], "output": a["output"], "kind": kind,
                                "slew_ns": s, "load_pf": c,
                                "table_ns": interpolate(a[kind], slews, loads, s, c),
                                "ngspice_ns": sim * 1e9})
    bad = [r for r in out if excess(r) > 1]
    if bad:
        r = max(bad, key=excess)
        raise EvError(f"{where}: between grid points (slew {r['slew_ns'] * 1e3:.1f} ps, load "
                      f"{r['load_pf'] * 1e3:.2f} fF) the tables give {r['kind']} of "
                      f"{r['related']} to {r['output']} as {r['table_ns'] * 1e3:.2f} ps and "
                      f"ngspice {r['ngspice_ns'] * 1e3:.2f} ps, beyond "
                      f"{config.BETWEEN_REL:.0%} or {config.BETWEEN_ABS * 1e3:g} ps "
                      f"({len(bad)} of {len(out)} figures)")
    return out


def excess(record):
    """How far a check between grid points lies from ngspice, in units of its bound: over 1
    fails."""
    bound = max(config.BETWEEN_REL * abs(record["ngspice_ns"]), config.BETWEEN_ABS)
    return abs(record["table_ns"] - record["ngspice_ns"]) / bound


def worst_between(records):
    """{(related, output): the record of the arc that lies furthest from ngspice against its
    bound}."""
    out = {}
    for r in records:
        key = (r["related"], r["output"])
        if key not in out or excess(r) > excess(out[key]):
            out[key] = r
    return out


def static(text, spec, vdd, where):
    """Leakage (W) and {pin: capacitance, F} of a cell with no logic from its ngspice log."""
    sections = {}
    current = None
    done = False
    for line in text.splitlines():
        s = line.strip()
        if s == "@static":
            current = sections.setdefault("@static", {})
            continue
        if s.startswith("@pin "):
            current = sections.setdefault(s, {})
            continue
        if s == "@done":
            done = True
            current = None
            continue
        m = re.match(r"^(i\(vdd\)|y_imag)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", s)
        if m and current is not None:
            current[m.group(1)] = float(m.group(2))
    if not done:
        raise EvError(f"{where}: the ngspice log ends before its last pin (no @done)")
    (i_vdd,) = _need(sections.get("@static", {}), ["i(vdd)"], where)
    caps = {}
    for pin in spec.loaded:
        (y,) = _need(sections.get(f"@pin {pin}", {}), ["y_imag"], f"{where}, pin {pin}")
        # ngspice's source current flows into its plus node: the pin's admittance is -i
        caps[pin] = -y / (2 * math.pi * benches.AC_HZ)
    return -vdd * i_vdd, caps
