"""ev_cml_inv_x1 noise margin estimate"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from evencurrent.char import benches, config  # noqa: E402

OUT = os.path.join(ROOT, "build", "nm_estimate")
CELLS = ("ev_bias_rep", "ev_cml_inv_x1")
CORNERS = ("tt", "ss", "ff")
STEP = 0.5e-3                   # V, the sweep's step
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")


def header(corner, seed):
    """The corner's model libraries; with a seed, their mismatch sections and that seed."""
    lines = benches.header(corner, PDK_ROOT).splitlines()
    if seed is None:
        return lines
    out = []
    for line in lines:
        m = re.fullmatch(r"(\.lib \S+/corner(?:MOSlv|RES)\.lib \S+)", line)
        out.append(m[1] + "_mismatch" if m else line)
    # a header that matched neither line would give the nominal margin for every sample
    if sum(line.endswith("_mismatch") for line in out) != 2:
        raise ValueError(f"no MOSlv and RES sections to take mismatch in: {lines}")
    return out + [".param mm_ok=1", f".option seed={seed}"]


def deck(corner, seed):
    """An x1 stage loaded by another on ev_bias_rep, its differential input swept from +V to
    -V and back about the CML common level (V the corner's swing); each sweep written out."""
    vdd, swing = corner["vdd"], corner["params"]["swing"]
    nets = [os.path.join(ROOT, config.EXTRACTED, f"{c}.spice") for c in CELLS]
    for n in nets:
        if not os.path.isfile(n):
            sys.exit(f"margin.py: {n} is missing: run `make all` first")
    return "\n".join([
        f"* x1 noise margin, {corner['name']}, seed {seed}",
        *header(corner, seed), *[f".include {n}" for n in nets],
        "vdd VDD 0 {vdd}", "vss VSS 0 0",
        "xbias VTAIL VBIAS VDD VSS ev_bias_rep",
        "vd d 0 0",
        f"ba A 0 v={vdd - swing / 2:g}+v(d)/2",
        f"ban A_N 0 v={vdd - swing / 2:g}-v(d)/2",
        "xdut A A_N Y Y_N VTAIL VBIAS VDD VSS ev_cml_inv_x1",
        "xload Y Y_N Z Z_N VTAIL VBIAS VDD VSS ev_cml_inv_x1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",

        "* down, then up",
        f"dc vd {swing:g} {-swing:g} {-STEP:g}",
        "wrdata down.txt v(Y)-v(Y_N)",
        f"dc vd {-swing:g} {swing:g} {STEP:g}",
        "wrdata up.txt v(Y)-v(Y_N)",
        ".endc", ".end", ""])


def read_sweep(path):
    """[(input, output)] of a written sweep, in the input's order."""
    rows = []
    with open(path) as f:
        lines = f.read().split("\n")
    for line in lines[1:]:
        if line.strip():
            rows.append(tuple(float(v) for v in line.split()))
    if len(rows) < 10 or any(len(r) != 2 for r in rows):
        raise ValueError(f"{path}: no sweep of two columns")
    return sorted(rows)


def margins(rows):
    """(NM_H, NM_L) in V of one inverting differential VTC: VIL and VIH where its slope
    passes -1 on either side of its steepest point, VOH and VOL the outputs at the sweep's
    ends."""
    slopes = [((x0 + x1) / 2, (y1 - y0) / (x1 - x0))
              for (x0, y0), (x1, y1) in zip(rows, rows[1:])]
    steepest = min(range(len(slopes)), key=lambda k: slopes[k][1])
    if slopes[steepest][1] > -1:
        raise ValueError("the VTC's slope never passes -1")

    def crossing(indices):
        for k in indices:
            (xa, sa), (xb, sb) = slopes[k], slopes[k + 1]
            if (sa + 1) * (sb + 1) <= 0 and sa != sb:
                return xa + (xb - xa) * (-1 - sa) / (sb - sa)
        raise ValueError("the VTC's slope does not come back over -1 within the sweep")

    vil = crossing(range(steepest - 1, -1, -1))
    vih = crossing(range(steepest, len(slopes) - 1))
    voh, vol = rows[0][1], rows[-1][1]
    return voh - vih, vil - vol


def run(corner, seed):
    """The least of NM_H and NM_L over both sweeps of one run, and the four, in mV."""
    folder = os.path.join(OUT, corner["name"], "nominal" if seed is None else f"seed{seed}")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(KIT, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    for name in ("down.txt", "up.txt"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck(corner, seed))
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                       text=True)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    four = []
    try:
        if p.returncode != 0:
            raise ValueError(f"ngspice exited {p.returncode}")
        for name in ("down.txt", "up.txt"):
            four += [1000 * m for m in margins(read_sweep(os.path.join(folder, name)))]
    except (OSError, ValueError) as e:
        sys.exit(f"margin.py: {corner['name']}, seed {seed}: {e}; see {folder}/run.log")
    return min(four), four


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--samples", type=int, default=0,
                    help="mismatch samples at each corner, seeds 1 to N (default: none)")
    args = ap.parse_args()
    if not os.path.isfile(os.path.join(KIT, ".spiceinit")):
        sys.exit(f"margin.py: no ihp-sg13g2 kit under PDK_ROOT ({PDK_ROOT})")
    corners = config.corners(ROOT)
    print("corner  run       least margin   NM_H, NM_L down; NM_H, NM_L up (mV)")
    for name in CORNERS:
        c = corners[name]
        least, four = run(c, None)
        print(f"{name:<6}  nominal   {least:6.1f} mV      {', '.join(f'{v:.1f}' for v in four)}",
              flush=True)
        if args.samples:
            results = [run(c, s)[0] for s in range(1, args.samples + 1)]
            under = sum(1 for v in results if v < 150)
            print(f"{name:<6}  {args.samples} samples  {min(results):6.1f} mV      least; mean "
                  f"{sum(results) / len(results):.1f} mV, greatest {max(results):.1f} mV, "
                  f"{under} of {len(results)} under 150 mV", flush=True)


if __name__ == "__main__":
    main()
