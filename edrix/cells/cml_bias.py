"""Tail bias for a row: VB from a bandgap-style loop, buffered by a follower."""
import hdl21 as h

from ..netlist import cap_cmim, npn13g2, rppd
from ..sticks import Device, Net, Sticks, Stack, Track, Trunk

# Every rppd but the pull-up is 0.5 um wide, so the long ones fold into few columns.
CORE_W = 0.5
SUPPLY_SEGMENTS = 6


@h.module
class cml_bias:
    VB = h.Output()
    VCC = h.Inout()
    VEE = h.Inout()
    n1 = h.Signal()
    n2 = h.Signal()
    n3 = h.Signal()
    e2 = h.Signal()
    gate = h.Signal()
    follower = h.Signal()

    # bandgap core: I(r_sense) = dVbe/r_delta + Vbe/r_ctat, flat in temperature
    q_core = npn13g2(1)(c=n1, b=n1, e=VEE, bn=VEE)
    q_delta = npn13g2(2)(c=n2, b=n1, e=e2, bn=VEE)
    r_core = rppd(CORE_W, 4.71)(p=n1, n=VB, b=VEE)
    r_sense = rppd(CORE_W, 5.53)(p=n2, n=VB, b=VEE)
    r_delta = rppd(CORE_W, 2.79)(p=VEE, n=e2, b=VEE)
    r_ctat = rppd(CORE_W, 15.29)(p=VEE, n=n2, b=VEE)

    # error amplifier and its pull-up
    q_amp = npn13g2(1)(c=n3, b=n2, e=VEE, bn=VEE)
    q_amp_diode = npn13g2(1)(c=gate, b=gate, e=n3, bn=VEE)
    r_pullup = rppd(2.0, 15.2)(p=gate, n=VCC, b=VEE)
    c_comp = cap_cmim(19.5, 20.0)(p=gate, n=VEE)

    # follower with its collector one Vbe below VCC
    q_follower = npn13g2(1)(c=follower, b=gate, e=VB, bn=VEE)
    q_follower_diode = npn13g2(1)(c=VCC, b=VCC, e=follower, bn=VEE)
    r_pulldown = rppd(CORE_W, 8.77)(p=VEE, n=VB, b=VEE)


# r_supply cancels the part of q_amp's Vbe that follows VCC through r_pullup
def supply_segments(module):
    for index in range(1, SUPPLY_SEGMENTS):
        setattr(module, f"supply_{index}", h.Signal())
    nodes = [module.VCC, *[getattr(module, f"supply_{index}") for index in range(1, SUPPLY_SEGMENTS)], module.n2]
    for index in range(SUPPLY_SEGMENTS):
        top, bottom = (nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
        segment = rppd(CORE_W, 16.61)(p=bottom, n=top, b=module.VEE)
        setattr(module, f"r_supply_{index + 1}", segment)


supply_segments(cml_bias)

RESISTOR_Y = 1.8


def column(track: float) -> float:
    """Left edge of a 0.5 um rppd whose heads are centred on a Metal2 track."""
    return round(track - 0.45, 3)


supply_tracks = (6.96, 8.4, 9.84, 11.28, 12.72, 14.16)

devices = [
    Device("r_core", "res", column(1.2), y=RESISTOR_Y),
    Device("r_sense", "res", column(2.64), y=RESISTOR_Y),
    Device("r_pulldown", "res", column(4.08), y=RESISTOR_Y),
    Device("r_ctat", "res", column(5.52), y=RESISTOR_Y),
    Device("r_pullup", "res", 15.36, y=2.3),
    Device("c_comp", "res", 0.3, y=0.3),
    Device("q_amp", "hbt0", 20.16),
    Device("q_core", "hbt0", 26.46),
    Device("q_delta", "hbt0", 32.76),
    Device("r_delta", "hbt0", column(42.48), y=RESISTOR_Y),
    Device("q_amp_diode", "hbt1", 20.16),
    Device("q_follower", "hbt1", 26.46),
    Device("q_follower_diode", "hbt1", 32.76),
]
devices += [
    Device(f"r_supply_{index + 1}", "res", column(track), y=RESISTOR_Y)
    for index, track in enumerate(supply_tracks)
]

supply_links = tuple(
    ((f"r_supply_{index + 1}", "p" if index % 2 == 0 else "n"), (f"r_supply_{index + 2}", "p" if index % 2 == 0 else "n"))
    for index in range(SUPPLY_SEGMENTS - 1)
)

N1_TRACK = 5.25
N2_TRACK = 6.09
VB_BUS = 6.93
GATE_BUS = 8.19
RAIL = 2.31

sticks = Sticks(
    cell="cml_bias",
    sites=90,
    devices=tuple(devices),
    nets=(
        Net("VB", trunks=(
            Trunk(1.2, (("r_core", "n"),), cuts=2),
            Trunk(2.64, (("r_sense", "n"),), cuts=2),
            Trunk(4.08, (("r_pulldown", "n"),), cuts=2),
            Trunk(27.6, (("q_follower", "e"),), width=1.0, low=RAIL - 0.2),
        ), tracks=(Track(VB_BUS, (1.2, 2.64, 4.08, 27.6), layer="Metal3", width=0.7),)),
        Net("n1", trunks=(
            Trunk(1.2, (("r_core", "p"),)),
            Trunk(31.44, (("q_core", "b"), ("q_core", "c"), ("q_delta", "b"))),
        ), tracks=(Track(N1_TRACK, (1.2, 31.44), width=0.3),)),
        Net("n2", trunks=(
            Trunk(2.64, (("r_sense", "p"),)),
            Trunk(5.52, (("r_ctat", "n"),)),
            Trunk(14.16, (("r_supply_6", "n"),)),
            Trunk(21.84, (("q_amp", "b"),)),
            Trunk(36.72, (("q_delta", "c"),)),
        ), tracks=(Track(N2_TRACK, (2.64, 5.52, 14.16, 21.84, 36.72), width=0.3),)),
        Net("n3", trunks=(Trunk(23.28, (("q_amp", "c"), ("q_amp_diode", "e")), width=1.4, cuts=3),)),
        Net("e2", trunks=(Trunk(42.48, (("q_delta", "e"), ("r_delta", "n"))),)),
        Net("gate", trunks=(
            Trunk(16.56, (("r_pullup", "p"),), width=1.0, cuts=4),
            Trunk(21.84, (("q_amp_diode", "b"), ("q_amp_diode", "c")), width=0.6, cuts=3),
            Trunk(26.16, (("q_amp_diode", "b"), ("q_follower", "b")), low=8.0, high=9.6),
        ), tracks=(Track(GATE_BUS, (16.56, 21.84), layer="Metal3", width=0.7),),
            stacks=(Stack(21.84, GATE_BUS, ("c_comp", "p")),)),
        Net("follower", trunks=(Trunk(31.92, (("q_follower", "c"), ("q_follower_diode", "e")), width=1.0, cuts=4),)),
        Net("VCC", trunks=(Trunk(37.68, (("q_follower_diode", "b"), ("q_follower_diode", "c"))),),
            rail=(("q_follower_diode", "c"), ("r_pullup", "n"), ("r_supply_1", "n"))),
        Net("VEE", rail=(("q_amp", "e"), ("q_core", "e"), ("r_delta", "p"), ("r_ctat", "p"), ("r_pulldown", "p")),
            stacks=tuple(Stack(x, 0.61, ("c_comp", "n")) for x in (2.16, 6.96, 11.76, 16.56))),
        *(Net(f"supply_{index + 1}", links=(link,)) for index, link in enumerate(supply_links)),
    ),
    bias_strap=(("q_follower", "e", 27.6),),
)
