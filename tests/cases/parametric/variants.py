"""Parametric variants for sign-off"""

import os
import shutil
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, ROOT)

import evencurrent  # noqa: E402

OUT = os.path.join(ROOT, "build", "parametric")

VARIANTS = [
    ("ev_cml_inv", {"tail_nf": 2}),
    ("ev_cml_inv", {"load_l": 3.73}),
    ("ev_cml_inv", {"load_l": 3.73, "tail_w": 0.5, "pair_w": 0.5}),
    # the family default, so it is written as ev_cml_inv_x1
    ("ev_cml_inv", {"load_l": 5.5}),
    ("ev_cml_inv", {"load_segs": 1}),
    ("ev_cml_inv", {"load_segs": 5}),
    ("ev_cml_inv", {"load_segs": 7}),
    ("ev_cml_inv", {"load_w": 1.0}),
    ("ev_cml_inv", {"load_w": 2.0}),
    ("ev_cml_inv", {"pair_w": 0.5}),
    ("ev_cml_inv", {"pair_w": 1.5}),
    ("ev_cml_inv", {"pair_l": 0.5}),
    ("ev_cml_inv", {"tail_w": 0.5}),
    ("ev_cml_inv", {"tail_w": 1.5}),
    ("ev_cml_inv", {"tail_l": 0.13}),
    ("ev_cml_inv", {"tail_l": 1.0}),
    ("ev_term", {"load_segs": 1}),
    ("ev_term", {"load_segs": 7}),
    ("ev_term", {"load_w": 2.0}),
    ("ev_term", {"load_l": 1.0}),
]


def main():
    # start from an empty folder
    shutil.rmtree(OUT, ignore_errors=True)
    os.makedirs(OUT)

    # write each variant's views
    lines = []
    try:
        lib = evencurrent.Library()
        for family, params in VARIANTS:
            c = lib.cell(family, **params)
            c.write(OUT)
            spelled = " ".join(f"{k}={v:g}" for k, v in sorted(params.items()))
            lines.append(f"{c.name}  {family} {spelled}")
            print(f"wrote {c.name}", flush=True)
    except evencurrent.EvError as e:
        sys.exit(f"variants.py: {e}")

    # list what was written
    with open(os.path.join(OUT, "variants.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"{len(lines)} variants in {os.path.relpath(OUT, ROOT)}")

    # compare with the cells that parametric.toml signs off
    with open(os.path.join(HERE, "parametric.toml"), "rb") as f:
        listed = tomllib.load(f)["library"]["cells"]
    written = [line.split()[0] for line in lines]
    if listed != written:
        sys.exit(f"variants.py: parametric.toml lists {listed}, not the cells written {written}")


if __name__ == "__main__":
    main()
