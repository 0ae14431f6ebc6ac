"""Method-of-time-constants 2T_gate of a single-level CML gate, beside a simulated delay."""
import argparse
import ast
import math
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from edrix import template

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
DEVICE = "npn13G2"
IO = 0.7e-3
SWING = 0.38


class TimeConstantError(Exception):
    pass


# expressions of the model card

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression: str, names: dict) -> float:
    """Value of a card expression such as '8.418E-15*(Nx*0.25)**0.975*vbic_cje'."""
    lowered = {key.lower(): value for key, value in names.items()}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in lowered:
                raise TimeConstantError(f"unknown name '{node.id}' in '{expression}'")
            return lowered[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise TimeConstantError(f"cannot evaluate '{expression}'")

    # SPICE writes '.00E-04', which Python reads as it is, and never uses '^' for powers
    try:
        tree = ast.parse(expression.strip().strip("'\"{}"), mode="eval")
    except SyntaxError:
        raise TimeConstantError(f"cannot read the expression '{expression}'") from None
    return walk(tree)


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise TimeConstantError(f"cannot read {path}: {error.strerror}") from error


def card_entries(hbt_path: Path) -> dict:
    """Every 'name = value' of the VBIC .model inside .subckt npn13G2, values as written."""
    text = read_text(hbt_path)
    body = re.search(rf"^\s*\.subckt\s+{DEVICE}\s.*?^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise TimeConstantError(f"{hbt_path}: no .subckt {DEVICE}")
    lines = body.group(0).splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"\s*\.model\s+\S+\s+npn\b", line, re.I)), None)
    if start is None:
        raise TimeConstantError(f"{hbt_path}: no npn .model inside .subckt {DEVICE}")

    entries = {}
    for line in lines[start + 1:]:
        stripped = line.strip()
        if not stripped.startswith("+"):
            break
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*('[^']*'|\S+)\s*", stripped)
        if not match:
            raise TimeConstantError(f"{hbt_path}: cannot read the card line '{stripped}'")
        entries[match.group(1).lower()] = match.group(2)
    return entries


def corner_factors(corner_path: Path, section: str) -> dict:
    """The vbic_* scale factors of one .LIB section of cornerHBT.lib."""
    text = read_text(corner_path)
    match = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise TimeConstantError(f"{corner_path}: no section {section}")
    factors = {}
    for line in match.group(1).splitlines():
        if not line.strip() or line.strip().startswith("*") or re.match(r"\s*\.include\s", line, re.I):
            continue
        found = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*", line, re.IGNORECASE)
        if not found:
            raise TimeConstantError(f"{corner_path}: cannot read '{line.strip()}' in {section}")
        factors[found.group(1).lower()] = evaluate(found.group(2), {})
    return factors


# the HBT figures

@dataclass(frozen=True)
class Junction:
    zero_bias: float
    potential: float
    grading: float
    smoothing: float
    fc: float

    def charge(self, voltage: float) -> float:
        """Depletion charge at forward voltage, SPICE's regional form (VBIC with AJ <= 0)."""
        if self.smoothing > 0:
            raise TimeConstantError("the card smooths its junctions (AJ > 0), which is not handled")
        p, m, fc = self.potential, self.grading, self.fc
        if voltage < fc * p:
            return self.zero_bias * p * (1 - (1 - voltage / p) ** (1 - m)) / (1 - m)
        # Past FC*PE the capacitance is continued as a straight line, as the simulator does.
        over = voltage - fc * p
        base = p * (1 - (1 - fc) ** (1 - m)) / (1 - m)
        slope = (1 - fc) ** (-1 - m)
        return self.zero_bias * (base + slope * (over * (1 - fc * (1 + m)) + m * (voltage ** 2 - (fc * p) ** 2) / (2 * p)))

    def large_signal(self, low: float, high: float) -> float:
        """Charge taken up from low to high, over the step: the document's C = dQ / dV."""
        if high <= low:
            raise TimeConstantError(f"empty voltage range {low} to {high}")
        return (self.charge(high) - self.charge(low)) / (high - low)


@dataclass(frozen=True)
class Transistor:
    cje: float
    ccbi: float
    ccbx: float
    ccs: float
    rbb: float
    tau_f: float
    vbe_on: float
    tnom_c: float


def card_value(entries: dict, name: str, names: dict, hbt_path: Path) -> float:
    if name not in entries:
        raise TimeConstantError(f"{hbt_path}: the {DEVICE} card has no parameter {name}")
    return evaluate(entries[name], names)


def read_transistor(hbt_path: Path, corner_path: Path, section: str, temp_c: float, nx: float,
                    io: float, swing: float, vcs: float) -> Transistor:
    """Large-signal HBT figures of a switching transistor that steers io over a swing."""
    entries = card_entries(hbt_path)
    names = dict(corner_factors(corner_path, section), nx=nx, temper=temp_c)

    def value(name):
        return card_value(entries, name, names, hbt_path)

    # VBIC names: CJE/PE/ME/AJE B-E depletion, CBEO B-E overlap, CJC B-C intrinsic and CJEP B-C
    # extrinsic depletion (both with PC/MC/AJC), CBCO B-C overlap, CJCP S-C depletion (PS/MS/AJS),
    # RBX and RBI extrinsic and intrinsic base resistance, TF forward transit time
    fc = value("fc")
    emitter = Junction(value("cje"), value("pe"), value("me"), value("aje"), fc)
    intrinsic = Junction(value("cjc"), value("pc"), value("mc"), value("ajc"), fc)
    extrinsic = Junction(value("cjep"), value("pc"), value("mc"), value("ajc"), fc)
    substrate = Junction(value("cjcp"), value("ps"), value("ms"), value("ajs"), fc)

    # The junctions stay at the card's TNOM, because the card's temperature laws for PE and IS are
    # not followed here. Base resistance takes (T/TNOM)^XRB, and TF its own expression in temper.
    tnom = value("tnom") + KELVIN
    thermal = BOLTZMANN_OVER_Q * tnom
    saturation = value("is")
    if saturation <= 0 or io <= 0:
        raise TimeConstantError("IS and the tail current must be positive")
    vbe_on = value("nf") * thermal * math.log(io / saturation)

    # The B-E junction of the load's input transistor steps from Vbe,on down by the swing. Each
    # B-C junction steps from -swing (off) to +swing (on), since input high and output high are both VCC.
    cje = emitter.large_signal(vbe_on - swing, vbe_on) + value("cbeo")
    ccbi = intrinsic.large_signal(-swing, swing)
    ccbx = extrinsic.large_signal(-swing, swing) + value("cbco")
    ccs = substrate.large_signal(-vcs, -(vcs - swing))

    rbb = (value("rbx") + value("rbi")) * ((temp_c + KELVIN) / tnom) ** value("xrb")
    return Transistor(cje, ccbi, ccbx, ccs, rbb, value("tf"), vbe_on, tnom - KELVIN)


# wiring of the extracted cell

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(token: str) -> float:
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?", token.strip().lower())
    if not match:
        raise TimeConstantError(f"not a number: {token}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def wiring_capacitors(netlist: Path, cell: str = "cml_buf_1") -> list:
    """(net, net, farad) of every capacitor in the cell's subcircuit."""
    text = read_text(netlist)
    body = re.search(rf"^\s*\.subckt\s+{cell}\b(.*?)^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise TimeConstantError(f"{netlist}: no .subckt {cell}")
    found = []
    for line in body.group(1).splitlines()[1:]:
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) != 4:
            raise TimeConstantError(f"{netlist}: cannot read the capacitor '{line.strip()}'")
        found.append((words[1], words[2], spice_number(words[3])))
    if not found:
        raise TimeConstantError(f"{netlist}: no wiring capacitors in {cell}")
    return found


@dataclass(frozen=True)
class Wiring:
    static: float
    across: float
    feedback: float
    input_static: float
    input_across: float


def side_wiring(capacitors: list, output: str, output_n: str, input_: str, input_n: str) -> Wiring:
    """Wiring of one half of the differential net that a gate drives: its own output and the next input.

    In a chain of like gates the next gate's input pin is this cell's own input pin, so both come
    from the one extracted netlist."""
    static = across = feedback = input_static = input_across = 0.0
    moving = {output, output_n, input_, input_n}
    for first, second, value in capacitors:
        for net, other in ((first, second), (second, first)):
            if net == output:
                if other in moving - {output, output_n, input_n}:
                    continue
                if other == output_n:
                    across += value
                elif other == input_n:
                    feedback += value
                else:
                    static += value
            elif net == input_:
                if other in moving - {input_n}:
                    continue
                if other == input_n:
                    input_across += value
                else:
                    input_static += value
    return Wiring(static, across, feedback, input_static, input_across)


def wiring_load(wiring: Wiring, fanout: int) -> float:
    """Capacitance that adds to the load term, times dV / Io.

    A capacitor to a quiet net counts once. One across the pair (Y to Y_N, A to A_N) sees twice the
    swing, so twice. One from the gate's own opposite input to its output (A_N to Y) is a Miller
    capacitor like Ccb and takes the document's (2N + 2). The next gates' inputs count N times."""
    return (wiring.static + 2 * wiring.across + (2 * fanout + 2) * wiring.feedback
            + fanout * (wiring.input_static + 2 * wiring.input_across))


def mean_wiring_load(capacitors: list, fanout: int) -> tuple[float, float]:
    true_side = wiring_load(side_wiring(capacitors, "Y", "Y_N", "A", "A_N"), fanout)
    false_side = wiring_load(side_wiring(capacitors, "Y_N", "Y", "A_N", "A"), fanout)
    return true_side, false_side


# the estimate

def terms(transistor: Transistor, io: float, swing: float, fanout: int, wiring: float) -> dict:
    """The six terms of 2T_gate, and the wiring term, in seconds."""
    t = transistor
    load = swing / io
    return {
        "Cje*Rbb": t.cje * t.rbb,
        "Ccbi*Rbb": t.ccbi * t.rbb,
        "N*tau_f": fanout * t.tau_f,
        "Rbb*Io*tau_f/dV": t.rbb * io * t.tau_f / swing,
        "(2N+2)*(Ccbx+Ccbi)*dV/Io": (2 * fanout + 2) * (t.ccbx + t.ccbi) * load,
        "N*Cje*dV/Io": fanout * t.cje * load,
        "wiring*dV/Io": wiring * load,
    }


@dataclass(frozen=True)
class Estimate:
    transistor: Transistor
    io: float
    swing: float
    true_side: float
    false_side: float
    parts: dict

    @property
    def wiring(self) -> float:
        return (self.true_side + self.false_side) / 2

    @property
    def two_t(self) -> float:
        return sum(self.parts.values())

    @property
    def t_gate(self) -> float:
        return self.two_t / 2

    @property
    def substrate(self) -> float:
        """What the collector-substrate capacitance, outside the document's sum, would add to T_gate."""
        return self.transistor.ccs * self.swing / self.io / 2


def estimate(hbt_path: Path, corner_path: Path, section: str, temp_c: float, vcs: float, extracted: Path,
             nx: float = 1, io: float = IO, swing: float = SWING, fanout: int = 1) -> Estimate:
    """T_gate of cml_buf_1 from one model section at one temperature, with the wiring of an extracted netlist."""
    if fanout < 1 or io <= 0 or swing <= 0:
        raise TimeConstantError("the fan-out, current and swing must be positive")
    transistor = read_transistor(hbt_path, corner_path, section, temp_c, nx, io, swing, vcs)
    true_side, false_side = mean_wiring_load(wiring_capacitors(extracted), fanout)
    parts = terms(transistor, io, swing, fanout, (true_side + false_side) / 2)
    return Estimate(transistor, io, swing, true_side, false_side, parts)


def corner_setting(name: str, limits: Path) -> tuple[str, float, float]:
    for corner in template.corners(limits):
        if corner.name == name:
            return f"hbt_{corner.hbt}", corner.temp, corner.vcc
    raise TimeConstantError(f"{limits}: no corner {name}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--simulated-ps", type=float, required=True, help="simulated 50 %% delay to compare with")
    parser.add_argument("--io-ma", type=float, default=IO * 1e3)
    parser.add_argument("--swing-mv", type=float, default=SWING * 1e3)
    parser.add_argument("--fanout", type=int, default=1)
    parser.add_argument("--nx", type=float, default=1)
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted/cml_buf_1.spice"))
    parser.add_argument("--models", type=Path, default=None, help="folder of sg13g2_hbt_mod.lib and cornerHBT.lib")
    parser.add_argument("--limits", type=Path, default=template.LIMITS)
    args = parser.parse_args(argv)

    try:
        if args.models is None:
            import os
            if "PDK_ROOT" not in os.environ:
                raise TimeConstantError("PDK_ROOT is not set and no --models folder was given")
            args.models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        if args.simulated_ps <= 0 or args.fanout < 1 or args.io_ma <= 0 or args.swing_mv <= 0:
            raise TimeConstantError("the simulated delay, fan-out, current and swing must be positive")
        section, temp_c, vcc = corner_setting(args.corner, args.limits)
        result = estimate(args.models / "sg13g2_hbt_mod.lib", args.models / "cornerHBT.lib", section, temp_c, vcc,
                          args.extracted, args.nx, args.io_ma * 1e-3, args.swing_mv * 1e-3, args.fanout)
    except TimeConstantError as error:
        print(f"time_constant: {error}", file=sys.stderr)
        return 1

    t = result.transistor
    estimate_ps = result.t_gate * 1e12
    print(f"npn13G2 Nx={args.nx:g} at {args.corner} ({section}, {temp_c:g} C), Io {args.io_ma:g} mA, "
          f"dV {args.swing_mv:g} mV, N {args.fanout}")
    print(f"  junctions at TNOM {t.tnom_c:g} C: Vbe,on {t.vbe_on:.3f} V, Cje {t.cje * 1e15:.3f} fF, Ccbi {t.ccbi * 1e15:.3f} fF, "
          f"Ccbx {t.ccbx * 1e15:.3f} fF, Rbb {t.rbb:.1f} ohm, tau_f {t.tau_f * 1e12:.3f} ps")
    print(f"  wiring {result.wiring * 1e15:.3f} fF (Y side {result.true_side * 1e15:.3f} fF, "
          f"Y_N side {result.false_side * 1e15:.3f} fF) from {args.extracted}")
    for name, value in result.parts.items():
        print(f"  {name:26s} {value * 1e12:7.3f} ps")
    print(f"2T_gate = {result.two_t * 1e12:.3f}")
    print(f"estimate_ps = {estimate_ps:.3f}")
    print(f"simulated_ps = {args.simulated_ps:.3f}")
    print(f"ratio = {estimate_ps / args.simulated_ps:.3f}")
    print(f"  not in the document's sum: collector-substrate {t.ccs * 1e15:.3f} fF, "
          f"{result.substrate * 1e12:.3f} ps more on T_gate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
