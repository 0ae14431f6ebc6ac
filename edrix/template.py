"""The row template: site, rails, tracks, tiers, pin levels and corners."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

SITE_NAME = "cml_site"
SITE_WIDTH = 0.48
METAL1_PITCH = 0.42
METAL1_OFFSET = 0.21
METAL1_TRACKS = 54
ROW_HEIGHT = round(METAL1_PITCH * METAL1_TRACKS, 3)
METAL2_PITCH = 0.48
METAL2_OFFSET = 0.24

# Rail bands are centred on the row boundary, so half of each lies in the neighbouring row.
RAIL_BAND = 2.0
RAIL_VIA_ROWS = (-0.72, -0.24, 0.24, 0.72)

VB_TRACK = 5
VB_WIDTH = 0.2

# HBT tiers: origin of the npn13G2 PCell, whose base bar is centred 1.14 um below it
HBT_BASE_BAR_Y = -1.14
HBT_TIER_PITCH = 6.71
RESISTOR_TIER_BOTTOM = 14.4

GRID = 0.005


def metal1_track(index: int) -> float:
    return round(METAL1_OFFSET + METAL1_PITCH * index, 3)


def metal2_track(index: int) -> float:
    return round(METAL2_OFFSET + METAL2_PITCH * index, 3)


def on_metal2_track(x: float) -> bool:
    steps = (x - METAL2_OFFSET) / METAL2_PITCH
    return abs(steps - round(steps)) < 1e-6


def on_metal1_track(y: float) -> bool:
    steps = (y - METAL1_OFFSET) / METAL1_PITCH
    return abs(steps - round(steps)) < 1e-6


def vb_rail_y() -> float:
    return metal1_track(VB_TRACK)


def hbt_tier_y(tier: int) -> float:
    return round(vb_rail_y() - HBT_BASE_BAR_Y + tier * HBT_TIER_PITCH, 3)


def sites_for(width: float) -> int:
    return int(-(-round(width / SITE_WIDTH, 6) // 1))


# Pin levels
# A: high VCC, low VCC - swing.  B: one Vbe lower.  cmos: 0 to vdd_core.
# analog, bias and supply pins carry no logic level.
SIGNAL_PAIRS = {
    "cml_buf_1": {"A": "A", "Y": "A"},
    "cml_ef_1": {"A": "A", "Y": "B"},
    "cml_dff_1": {"D": "A", "CK": "B", "Q": "A"},
    "cml_and2_1": {"A": "A", "B": "B", "Y": "A"},
    "cml_xor2_1": {"A": "A", "B": "B", "Y": "A"},
    "cml_div2_2": {"CK": "B", "Q": "A"},
    "cml_e2cl_dff_1": {"D": "A", "CK": "B", "Q": "A"},
    "cml_ser2_1": {"D0": "A", "D1": "A", "CK": "B", "Y": "A"},
}
OTHER_PINS = {
    "cml_bias": {"VB": "bias"},
    "cml_term_100": {"P": "analog", "N": "analog", "CT": "analog"},
    "cml_in_cmos": {"A": "cmos", "Y": "A", "Y_N": "A", "VDD": "supply"},
    "cml_fill_N": {},
}
OUTPUTS = {"Y", "Y_N", "Q", "Q_N"}

# input capacitance of one x1 clock pair, the load of a B-level output: 6.8 fF at tt and 7.7 fF at ss
# (clock_pair_ff of the ringing bench)
CLOCK_PAIR_PF = 0.007


def pin_levels(cell: str) -> dict[str, str]:
    """Every pin of a planned cell with its level."""
    if cell in SIGNAL_PAIRS:
        levels = {}
        for pin, level in SIGNAL_PAIRS[cell].items():
            levels[pin] = level
            levels[pin + "_N"] = level
        levels["VB"] = "bias"
    elif cell in OTHER_PINS:
        levels = dict(OTHER_PINS[cell])
        if cell not in ("cml_bias", "cml_term_100"):
            levels["VB"] = "bias"
    else:
        raise KeyError(f"{cell} is not a planned cell")
    levels["VCC"] = "supply"
    levels["VEE"] = "supply"
    return levels


def pin_direction(cell: str, pin: str) -> str:
    if pin in ("VCC", "VEE", "VDD"):
        return "INOUT"
    if pin == "VB":
        return "OUTPUT" if cell == "cml_bias" else "INPUT"
    if cell == "cml_term_100":
        return "INOUT"
    return "OUTPUT" if pin in OUTPUTS else "INPUT"


def pin_use(pin: str) -> str:
    return {"VCC": "POWER", "VDD": "POWER", "VEE": "GROUND", "VB": "ANALOG"}.get(pin, "SIGNAL")


# Electrical standard
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "cml.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    vcc: float
    temp: float
    vdd_core: float


def corners(limits: Path = LIMITS) -> tuple[Corner, ...]:
    """The library's corners as the locked specification gives them."""
    with open(limits, "rb") as file:
        entries = tomllib.load(file)["corner"]
    return tuple(
        Corner(
            name=entry["name"],
            process=entry["process"],
            res=entry.get("res", "typ"),
            cap=entry.get("cap", "typ"),
            hbt=entry.get("hbt", "typ"),
            vcc=float(entry["vdd"]),
            temp=float(entry["temp"]),
            vdd_core=float(entry["params"]["vdd_core"]),
        )
        for entry in entries
    )
