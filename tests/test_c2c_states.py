"""ev_cml2cmos_x1's views in every input state"""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, ngspice
from evencurrent.char import benches, config
from evencurrent.errors import EvError
from evencurrent.views import liberty

CELL = "ev_cml2cmos_x1"
LOAD = "sg13g2_buf_1"
NETLISTS = (os.path.join("build", "extracted", f"{CELL}.spice"),
            os.path.join("build", "extracted", "ev_bias_rep.spice"),
            os.path.join("build", "kit_extracted", f"{LOAD}.spice"))
VERILOG = os.path.join("build", "views", "verilog", f"{CELL}.v")
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))      # (A, A_N), 1 = VDD, 0 = VDD less the swing
RAIL_SHARE = 0.1                               # a logic level lies within this share of a rail


def built(path, what):
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        pytest.fail(f"{path} is missing: {what}")
    return full


# ---- Liberty functions

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(\S))")
OPERATORS = ("!", "'", "^", "&", "*", "|", "+", "(", ")")


def tokens(expr):
    out = []
    for name, const, op in TOKEN.findall(expr.strip()):
        if op and op not in OPERATORS:
            raise EvError(f"Liberty function {expr!r}: {op!r} is no operator")
        out.append(name or const or op)
    return out


def evaluate(expr, values):
    """A Liberty function's value (0 or 1) for {pin: 0 or 1}: inversion first, then XOR,
    then AND (&, * or a space), then OR (| or +), each from left to right."""
    items = tokens(expr)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        item = peek()
        position += 1
        return item

    def operand():
        item = take()
        if item == "!":
            return 1 - inverted()
        if item == "(":
            value = either()
            if take() != ")":
                raise EvError(f"Liberty function {expr!r}: a ( is not closed")
            return value
        if item in ("0", "1"):
            return int(item)
        if item is None or item in OPERATORS:
            raise EvError(f"Liberty function {expr!r}: an operand is missing")
        if item not in values:
            raise EvError(f"Liberty function {expr!r} names {item}, not a pin of "
                          f"{sorted(values)}")
        return values[item]

    def inverted():
        value = operand()
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def xor():
        value = inverted()
        while peek() == "^":
            take()
            value ^= inverted()
        return value

    def both():
        value = xor()
        # a space between two operands is an AND too
        while peek() in ("&", "*") or (peek() is not None
                                       and peek() not in ("^", "|", "+", ")", "'")):
            if peek() in ("&", "*"):
                take()
            value &= xor()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    result = either()
    if peek() is not None:
        raise EvError(f"Liberty function {expr!r}: {peek()!r} is left over")
    return result


def liberty_function(corner, output="Y"):
    path = built(os.path.join("build", "views", "lib", f"evencurrent_{corner}.lib"),
                 "run `make all` before this test")
    with open(path) as f:
        try:
            (lib,) = liberty.liberty_groups(f.read())
        except (EvError, ValueError) as e:
            pytest.fail(f"{path} not read: {e!r}")
    for cell in lib[3]:
        if cell[:2] != ("cell", CELL):
            continue
        for pin in cell[3]:
            if pin[:2] == ("pin", output):
                if "function" not in pin[2]:
                    pytest.fail(f"{path}: {CELL}/{output} states no function")
                return pin[2]["function"]
        pytest.fail(f"{path}: {CELL} has no pin {output}")
    pytest.fail(f"{path} has no cell {CELL}")


def test_liberty_function_order():
    values = {"A": 1, "B": 0, "C": 0}
    assert evaluate("A | B & C", values) == 1
    assert evaluate("(A | B) & C", values) == 0
    # XOR before AND: (A ^ C) & B, not A ^ (C & B)
    assert evaluate("A ^ C & B", values) == 0
    assert evaluate("A ^ (C & B)", values) == 1
    assert evaluate("A B", values) == 0
    assert evaluate("A * !B", values) == 1
    assert evaluate("A'", values) == 0
    assert evaluate("!(A & !B)", values) == 0
    assert evaluate("B + C'", values) == 1


@pytest.mark.parametrize("expr", ["A &", "(A", "A $ B", "A & D", "", "A )"])
def test_garbled_liberty_function_fails(expr):
    with pytest.raises(EvError):
        evaluate(expr, {"A": 1, "B": 0})


# ---- the Verilog model

def verilog_outputs(path, folder):
    """{(A, A_N): Y} of a Verilog model, by Icarus Verilog after every input state."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"no `{tool}` on PATH: the Verilog model can't be simulated")
    os.makedirs(folder, exist_ok=True)
    bench = os.path.join(folder, "bench.v")
    lines = ["module bench;", "  reg a, a_n;", "  wire y;", f"  {CELL} dut (.A(a), .A_N(a_n), .Y(y));",
             "  initial begin"]
    for a, a_n in STATES:
        lines += [f"    a = {a}; a_n = {a_n}; #1;", f'    $display("state %b%b y=%b", a, a_n, y);']
    lines += ["  end", "endmodule", ""]
    with open(bench, "w") as f:
        f.write("\n".join(lines))
    p = subprocess.run(["iverilog", "-o", "bench.vvp", bench, path], cwd=folder,
                       capture_output=True, text=True)
    if p.returncode != 0:
        pytest.fail(f"iverilog failed:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    if p.returncode != 0:
        pytest.fail(f"vvp failed:\n{p.stdout}{p.stderr}")
    found = {(int(a), int(a_n)): y
             for a, a_n, y in re.findall(r"^state ([01])([01]) y=(\S+)$", p.stdout, re.M)}
    if sorted(found) != sorted(STATES) or any(y not in ("0", "1") for y in found.values()):
        pytest.fail(f"the Verilog model gave no 0 or 1 for every state:\n{p.stdout}")
    return {s: int(y) for s, y in found.items()}


# ---- the transistors

def logic_level(v, vdd):
    """0 or 1 of a settled CMOS output in V, which must lie within RAIL_SHARE of a rail."""
    if v <= RAIL_SHARE * vdd:
        return 0
    if v >= (1 - RAIL_SHARE) * vdd:
        return 1
    raise EvError(f"Y at {v:.3f} V is no logic level at VDD = {vdd} V")


def test_logic_level_limits():
    assert logic_level(0.119, 1.2) == 0
    assert logic_level(1.081, 1.2) == 1
    for v in (0.121, 0.6, 1.079):
        with pytest.raises(EvError):
            logic_level(v, 1.2)


def port_line(instance, netlist, nodes):
    """An instance line that ties the subcircuit's ports by name ({port: node})."""
    with open(netlist) as f:
        found = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", f.read(), re.M | re.I)
    if not found:
        pytest.fail(f"{netlist} holds no .subckt line")
    ports = found[2].split()
    if sorted(ports) != sorted(nodes):
        pytest.fail(f"{netlist}: ports {ports}, where {sorted(nodes)} are tied")
    return f"{instance} {' '.join(nodes[p] for p in ports)} {found[1]}"


def transistor_outputs(corner, folder):
    """{(A, A_N): (Y in V, logic level)} of the extracted cell at a corner: an operating point
    in each state, VTAIL and VBIAS from an ev_bias_rep, Y loaded by the kit's buffer."""
    c = config.corners(ROOT)[corner]
    vdd, swing = c["vdd"], c["params"]["swing"]
    nets = [built(n, "run `make all` before this test") for n in NETLISTS]
    lines = [f"* {CELL} in every input state at {corner}",
             *benches.circuit(None, c, nets, os.environ["PDK_ROOT"]),
             port_line("xbias", nets[1], {"VTAIL": "VTAIL", "VBIAS": "VBIAS", "VDD": "VDD",
                                          "VSS": "VSS"}),
             f"va A 0 {vdd:g}", f"van A_N 0 {vdd:g}",
             port_line("xdut", nets[0], {"A": "A", "A_N": "A_N", "Y": "Y", "VTAIL": "VTAIL",
                                         "VBIAS": "VBIAS", "VDD": "VDD", "VSS": "VSS"}),
             port_line("xload", nets[2], {"A": "Y", "X": "X", "VDD": "VDD", "VSS": "VSS"}),
             ".control"]
    for a, a_n in STATES:
        lines += [f"alter va dc = {vdd - (1 - a) * swing:g}",
                  f"alter van dc = {vdd - (1 - a_n) * swing:g}", "op",
                  f"let y_{a}{a_n} = v(Y)", f"print y_{a}{a_n}"]
    lines += [".endc", ".end", ""]
    fig, out = ngspice("\n".join(lines), folder)
    result = {}
    for a, a_n in STATES:
        name = f"y_{a}{a_n}"
        if len(fig.get(name, [])) != 1:
            pytest.fail(f"no {name} in the ngspice output:\n{out[-3000:]}")
        v = fig[name][0]
        try:
            result[(a, a_n)] = (v, logic_level(v, vdd))
        except EvError as e:
            pytest.fail(f"{corner}, A = {a}, A_N = {a_n}: {e}")
    return result


@pytest.fixture(scope="module")
def verilog(tmp_path_factory):
    return verilog_outputs(built(VERILOG, "run `make all` before this test"),
                           str(tmp_path_factory.mktemp("verilog")))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_views_state_the_cells_output_in_every_state(corner, verilog, tmp_path):
    function = liberty_function(corner)
    cell = transistor_outputs(corner, str(tmp_path))
    wrong = []
    for (a, a_n), (v, level) in cell.items():
        try:
            lib = evaluate(function, {"A": a, "A_N": a_n})
        except EvError as e:
            pytest.fail(f"{corner}: {e}")
        print(f"{corner}: A = {a}, A_N = {a_n}: Y {v:.3f} V ({level}), Verilog "
              f"{verilog[(a, a_n)]}, Liberty {function!r} {lib}")
        if verilog[(a, a_n)] != level or lib != level:
            wrong.append(f"A = {a}, A_N = {a_n}: the cell gives {level} ({v:.3f} V), the "
                         f"Verilog model {verilog[(a, a_n)]}, the Liberty function "
                         f"{function!r} {lib}")
    assert not wrong, f"{corner}:\n" + "\n".join(wrong)
