"""Method-of-time-constants 2T_gate of a single-level CML gate, and T_gate of a master-slave latch, beside a
simulated delay."""
import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from edrix import hbt, spice, swing_rule, template

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
IO = 0.7e-3
SWING = 0.38


class TimeConstantError(Exception):
    pass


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


def read_transistor(hbt_path: Path, corner_path: Path, section: str, temp_c: float, nx: float,
                    io: float, swing: float, vcs: float) -> Transistor:
    """Large-signal HBT figures of a switching transistor that steers io over a swing."""
    card = hbt.read_card(hbt_path, TimeConstantError)
    names = dict(hbt.read_section(corner_path, section, TimeConstantError).parameters, nx=nx, temper=temp_c)

    def value(name):
        return card.value(name, names, TimeConstantError)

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

def wiring_capacitors(netlist: Path, cell: str = "cml_buf_1") -> list:
    """(net, net, farad) of every capacitor in the cell's subcircuit."""
    # a capacitor is its name, two nets and a value, and nothing else
    def element(number, line, error):
        if line[0] in "cC" and len(line.split()) != 4:
            raise error(f"{netlist}: cannot read the capacitor '{line}'")
        return spice.parse_element(number, line, error)

    text = spice.read_text(netlist, "extracted netlist", TimeConstantError)
    cells = spice.read_cells(text, error=TimeConstantError, element=element)
    if cell.lower() not in cells:
        raise TimeConstantError(f"{netlist}: no .subckt {cell}")
    found = [(capacitor.nodes[0], capacitor.nodes[1], spice.spice_number(capacitor.model, TimeConstantError))
             for capacitor in cells[cell.lower()].elements if capacitor.name[0] in "cC"]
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


# the latch

# The document's delay coefficients for an ECL master-slave flip-flop ("Logic Speed"): T_gate is the sum
# of a_ij r_i c_j, with rows dV/J, kT/qJ, rho_e and r_bb and columns c_je, c_cbx, c_cbi and tau_f J/dV.
# Per-area figures times per-area figures are the device's own: dV/Io, kT/qIo, Rex and Rbb times Cje,
# Ccbx, Ccbi and tau_f Io/dV.
LATCH_ROWS = ("dV/Io", "kT/qIo", "Rex", "Rbb")
LATCH_COLUMNS = ("Cje", "Ccbx", "Ccbi", "tau_f*Io/dV")
LATCH_COEFFICIENTS = ((1, 6, 6, 1), (0.5, 1, 1, 0.5), (-0.25, 0.5, 0.5, 0.5), (0.5, 0, 1, 0.5))


def latch_terms(transistor: Transistor, io: float, swing: float, rex: float, temp_c: float) -> dict:
    """Each a_ij r_i c_j of the latch's T_gate, in seconds, named ROW*COLUMN."""
    if io <= 0 or swing <= 0 or rex < 0:
        raise TimeConstantError("the current and swing must be positive and Rex not negative")
    thermal = BOLTZMANN_OVER_Q * (temp_c + KELVIN)
    resistances = (swing / io, thermal / io, rex, transistor.rbb)
    capacitances = (transistor.cje, transistor.ccbx, transistor.ccbi, transistor.tau_f * io / swing)
    return {f"{row}*{column}": coefficient * resistance * capacitance
            for row, resistance, coefficients in zip(LATCH_ROWS, resistances, LATCH_COEFFICIENTS)
            for column, capacitance, coefficient in zip(LATCH_COLUMNS, capacitances, coefficients)}


@dataclass(frozen=True)
class LatchEstimate:
    transistor: Transistor
    rex: float
    parts: dict

    @property
    def t_gate(self) -> float:
        return sum(self.parts.values())

    @property
    def clock_hz(self) -> float:
        """The document's highest clock, 1 / (2 T_gate)."""
        return 1 / (2 * self.t_gate)


def latch_estimate(hbt_path: Path, corner_path: Path, section: str, temp_c: float, vcs: float, nx: float = 1,
                   io: float = IO, swing: float = SWING) -> LatchEstimate:
    """T_gate of the series-gated latch of cml_dff_1 from one model section at one temperature."""
    transistor = read_transistor(hbt_path, corner_path, section, temp_c, nx, io, swing, vcs)
    try:
        vbic_re, card = swing_rule.read_kit(corner_path, section)
        _, rex = swing_rule.emitter_resistance(card, nx, vbic_re, temp_c)
    except swing_rule.RuleError as error:
        raise TimeConstantError(str(error)) from None
    return LatchEstimate(transistor, rex, latch_terms(transistor, io, swing, rex, temp_c))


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
    parser.add_argument("--latch", action="store_true",
                        help="the latch's T_gate from the document's flip-flop coefficients, beside a clock-to-Q delay")
    args = parser.parse_args(argv)

    try:
        if args.models is None:
            if "PDK_ROOT" not in os.environ:
                raise TimeConstantError("PDK_ROOT is not set and no --models folder was given")
            args.models = Path(os.environ["PDK_ROOT"]) / hbt.KIT_MODELS
        if args.simulated_ps <= 0 or args.fanout < 1 or args.io_ma <= 0 or args.swing_mv <= 0:
            raise TimeConstantError("the simulated delay, fan-out, current and swing must be positive")
        section, temp_c, vcc = corner_setting(args.corner, args.limits)
        if args.latch:
            latch = latch_estimate(args.models / hbt.MODEL_FILE, args.models / hbt.CORNER_LIBRARY, section, temp_c,
                                   vcc, args.nx, args.io_ma * 1e-3, args.swing_mv * 1e-3)
            return report_latch(latch, args, section, temp_c)
        result = estimate(args.models / hbt.MODEL_FILE, args.models / hbt.CORNER_LIBRARY, section, temp_c, vcc,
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


def report_latch(latch: LatchEstimate, args, section: str, temp_c: float) -> int:
    t = latch.transistor
    print(f"latch of npn13G2 Nx={args.nx:g} at {args.corner} ({section}, {temp_c:g} C), Io {args.io_ma:g} mA, "
          f"dV {args.swing_mv:g} mV, Rex {latch.rex:.2f} ohm")
    print(f"  junctions at TNOM {t.tnom_c:g} C: Cje {t.cje * 1e15:.3f} fF, Ccbi {t.ccbi * 1e15:.3f} fF, "
          f"Ccbx {t.ccbx * 1e15:.3f} fF, Rbb {t.rbb:.1f} ohm, tau_f {t.tau_f * 1e12:.3f} ps")
    for name, value in latch.parts.items():
        print(f"  {name:22s} {value * 1e12:7.3f} ps")
    print(f"estimate_ps = {latch.t_gate * 1e12:.3f}")
    print(f"clock_ghz = {latch.clock_hz * 1e-9:.2f}")
    print(f"simulated_ps = {args.simulated_ps:.3f}")
    print(f"ratio = {latch.t_gate * 1e12 / args.simulated_ps:.3f}")
    print("  the document's coefficients leave out wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
