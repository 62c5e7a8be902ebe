"""Second review cases"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

import evencurrent  # noqa: E402

OUT = os.path.join(ROOT, "build", "second_review")
PAIR1 = "ev_cml_inv_tail_nf2"

# each deck: (bench it is taken from, instance line to change, its cell in the case)
DECKS = {
    "term_swing_x1": ("term_swing.sp", "x2", "ev_cml_inv_x1"),
    "term_swing_pair1": ("term_swing.sp", "x2", PAIR1),
    "drv_swing": ("swing.sp", "x3", "ev_cml_drv_x1"),
}


def deck(bench, instance, cell):
    with open(os.path.join(ROOT, "benches", bench)) as f:
        text = f.read()
    line = re.compile(rf"^({instance} .* )\S+$", re.M)
    if len(line.findall(text)) != 1:
        sys.exit(f"variants.py: benches/{bench} has no single instance {instance}")
    title, rest = text.split("\n", 1)
    return (f"{title} (case {instance} = {cell}, from benches/{bench})\n"
            + line.sub(rf"\g<1>{cell}", rest))


def main():
    os.makedirs(OUT, exist_ok=True)

    # ev_cml_drv_x1 as first drawn, with a 1 um pair
    c = evencurrent.Library().cell("ev_cml_inv", tail_nf=2)
    assert c.name == PAIR1, c.name
    for path in c.write(OUT):
        print(path)

    for name, (bench, instance, cell) in DECKS.items():
        path = os.path.join(OUT, name + ".sp")
        with open(path, "w") as f:
            f.write(deck(bench, instance, cell))
        print(path)


if __name__ == "__main__":
    main()
