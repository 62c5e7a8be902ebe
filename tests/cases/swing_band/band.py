"""Swing band study"""

import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from evencurrent.char import __main__ as char  # noqa: E402

OUT = os.path.join("build", "swing_band")
CELL = "ev_cml_inv_x1"
CORNER = "ss"
STEPS_MV = (5, -5)
FIGURE = re.compile(r"the table gives ([0-9.]+) ps .*; ngspice ([0-9.]+) ps")


def config(step_mv):
    """The sign-off configuration with CELL's CML inputs swinging step_mv more than the
    corner's swing."""
    with open(os.path.join(ROOT, "signoff", "evencurrent.toml")) as f:
        text = f.read()
    block = re.compile(rf'(\[\[cell\]\]\nname = "{CELL}"\n(?:(?!\[\[).*\n)*?levels = )\{{A = '
                       r'\["vdd - swing", "vdd"\], A_N = \["vdd - swing", "vdd"\]')
    low = f'"vdd - swing - {step_mv / 1e3:g}"'
    text, n = block.subn(rf'\g<1>{{A = [{low}, "vdd"], A_N = [{low}, "vdd"]', text)
    if n != 1:
        sys.exit(f"band.py: signoff/evencurrent.toml has no {CELL} entry with levels at the "
                 f"corner's swing")
    return f'name = "evencurrent-swing{step_mv:+d}mv"\n' + text


def tables(step_mv, piece):
    """The characteriser's tables of CELL at CORNER with its inputs swinging step_mv more,
    against piece (the tables at the corner's swing): the largest and the mean difference
    of every delay and transition entry, and where the largest lies."""
    root = os.path.join(OUT, f"root{step_mv:+d}mv")
    shutil.rmtree(root, ignore_errors=True)
    os.makedirs(os.path.join(root, "signoff"))
    for name in ("evencurrent.limits.toml",):
        shutil.copy(os.path.join("signoff", name), os.path.join(root, "signoff", name))
    with open(os.path.join(root, "signoff", "evencurrent.toml"), "w") as f:
        f.write(config(step_mv).split("\n", 1)[1])
    os.makedirs(os.path.join(root, "build"))
    for folder in ("extracted", "kit_extracted", os.path.join("char", "drivers")):
        shutil.copytree(os.path.join("build", folder), os.path.join(root, "build", folder))
    print(f"band.py: python -m evencurrent.char {CELL} --corners {CORNER} in {root}", flush=True)
    if char.main([CELL, "--corners", CORNER, "--no-merge"], root=os.path.abspath(root)) != 0:
        sys.exit("band.py: the characterisation failed")
    with open(os.path.join(root, "build", "char", CELL, CORNER, "piece.json")) as f:
        moved = json.load(f)
    diffs = []
    for a, b in zip(piece["arcs"], moved["arcs"]):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for i, (row_a, row_b) in enumerate(zip(a[kind], b[kind])):
                for j, (va, vb) in enumerate(zip(row_a, row_b)):
                    diffs.append((100 * (vb - va) / va, f"{a['related']}-{a['output']} {kind} "
                                  f"at {piece['slews'][i] * 1e3:g} ps, "
                                  f"{piece['loads'][j] * 1e3:g} fF"))
    worst = max(diffs, key=lambda d: abs(d[0]))
    mean = sum(abs(d[0]) for d in diffs) / len(diffs)
    return worst, mean, len(diffs)


def main():
    os.chdir(ROOT)
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join("build", "char", CELL, CORNER, "piece.json")) as f:
        piece = json.load(f)
    for step in STEPS_MV:
        (worst, where), mean, n = tables(step, piece)
        print(f"swing {step:+d} mV: the tables move by {mean:.2f}% on average over {n} entries, "
              f"at most {worst:+.2f}% ({where})")
    rows = []
    for step in STEPS_MV:
        path = os.path.join(OUT, f"swing{step:+d}mv.toml")
        with open(path, "w") as f:
            f.write(config(step))
        print(f"band.py: signoff run {path} --only arcs", flush=True)
        subprocess.run(["signoff", "run", path, "--only", "arcs"], check=False,
                       stdout=subprocess.DEVNULL)
        report = os.path.join("build", "signoff", f"evencurrent-swing{step:+d}mv", "report.json")
        with open(report) as f:
            items = json.load(f)["checks"]["arcs"]["items"]
        for it in items:
            if not it["name"].startswith(f"{CELL}/{CORNER}/"):
                continue
            m = FIGURE.search(it["text"])
            if m and it["name"].split("/")[2] in ("delay", "slew"):
                table, sim = float(m.group(1)), float(m.group(2))
                rows.append((step, it["name"], table, sim, 100 * (table - sim) / sim))
    if not rows:
        sys.exit("band.py: no delay or slew item of the cell in the reports")
    for step, name, table, sim, err in rows:
        print(f"swing {step:+d} mV  {name:<36} table {table:7.2f} ps  ngspice {sim:7.2f} ps  "
              f"{err:+6.2f}%")
    for step in STEPS_MV:
        errs = [abs(r[4]) for r in rows if r[0] == step]
        print(f"swing {step:+d} mV: largest difference {max(errs):.2f}%, mean "
              f"{sum(errs) / len(errs):.2f}% over {len(errs)} figures")


if __name__ == "__main__":
    main()
