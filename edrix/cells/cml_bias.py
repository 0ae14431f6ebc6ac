"""Tail bias for a row: VB from a bandgap-style loop, buffered by a follower."""
import hdl21 as h

from ..netlist import cap_cmim, npn13g2, rppd
from ..sticks import Device, Net, Sticks, Stack, Track, Trunk

# Matched devices are parallel instances, because the kit's npn13G2 mismatch does not shrink with Nx.
REFERENCE_COPIES = 4
REFERENCE_W = 2.0
CORE_W = REFERENCE_W / REFERENCE_COPIES
SUPPLY_SEGMENTS = 4


@h.module
class cml_bias:
    VB = h.Output()
    VCC = h.Inout()
    VEE = h.Inout()
    n2 = h.Signal()
    n3 = h.Signal()
    e2 = h.Signal()
    ctat = h.Signal()
    gate = h.Signal()
    follower = h.Signal()

    # bandgap core: I(r_sense) = dVbe/r_delta + Vbe/r_ctat, flat in temperature
    r_sense = rppd(REFERENCE_W, 16.77)(p=n2, n=VB, b=VEE)
    r_delta = rppd(REFERENCE_W, 5.82)(p=VEE, n=e2, b=VEE)
    r_ctat_1 = rppd(REFERENCE_W, 15.33)(p=VEE, n=ctat, b=VEE)
    r_ctat_2 = rppd(REFERENCE_W, 15.33)(p=n2, n=ctat, b=VEE)

    # error amplifier and its pull-up
    q_amp_diode = npn13g2(1)(c=gate, b=gate, e=n3, bn=VEE)
    r_pullup = rppd(2.0, 7.46)(p=gate, n=VCC, b=VEE)
    # Miller capacitor across the amplifier, so that 2 pF on VB leaves the loop stable
    c_comp = cap_cmim(11.55, 11.55)(p=gate, n=n2)

    # follower with its collector one Vbe below VCC
    q_follower = npn13g2(1)(c=follower, b=gate, e=VB, bn=VEE)
    q_follower_diode = npn13g2(1)(c=VCC, b=VCC, e=follower, bn=VEE)
    r_pulldown = rppd(0.5, 8.77)(p=VEE, n=VB, b=VEE)


# Each q_core has its own feed and drives one q_delta, so the four core pairs stay four devices in the
# extracted netlist, which would otherwise merge parallel copies and lose their averaging.
def reference_copies(module):
    for index in range(1, REFERENCE_COPIES + 1):
        core = h.Signal()
        setattr(module, f"n1_{index}", core)
        setattr(module, f"r_core_{index}", rppd(CORE_W, 9.72)(p=core, n=module.VB, b=module.VEE))
        setattr(module, f"q_core_{index}", npn13g2(1)(c=core, b=core, e=module.VEE, bn=module.VEE))
        setattr(module, f"q_delta_{index}", npn13g2(4)(c=module.n2, b=core, e=module.e2, bn=module.VEE))
        setattr(module, f"q_amp_{index}", npn13g2(1)(c=module.n3, b=module.n2, e=module.VEE, bn=module.VEE))


# r_supply cancels the part of q_amp's Vbe that follows VCC through r_pullup
def supply_segments(module):
    for index in range(1, SUPPLY_SEGMENTS):
        setattr(module, f"supply_{index}", h.Signal())
    nodes = [module.VCC, *[getattr(module, f"supply_{index}") for index in range(1, SUPPLY_SEGMENTS)], module.n2]
    for index in range(SUPPLY_SEGMENTS):
        top, bottom = (nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
        segment = rppd(0.5, 14.45)(p=bottom, n=top, b=module.VEE)
        setattr(module, f"r_supply_{index + 1}", segment)


reference_copies(cml_bias)
supply_segments(cml_bias)

RESISTOR_Y = 1.8


def column(track: float, width: float = REFERENCE_W) -> float:
    """Left edge of an rppd whose heads are centred on a Metal2 track."""
    return round(track - width / 2 - 0.2, 3)


# resistor columns on the left, HBTs on both tiers to the right
CTAT_1, CTAT_2, SENSE, DELTA, PULLDOWN = 1.68, 4.56, 7.44, 16.56, 18.96
CORE_COLUMNS = (9.84, 11.28, 12.72, 14.16)
SUPPLY_TRACKS = (20.4, 21.84, 23.28, 24.72)
LOWER = 29.52
LOWER_PITCH = 6.24
UPPER_PITCH = 11.52
HALF_PCELL = 3.35

lower_names = [f"q_core_{index}" for index in range(1, 5)] + [f"q_amp_{index}" for index in range(1, 5)] + ["q_amp_diode"]
lower = {name: round(LOWER + LOWER_PITCH * index, 2) for index, name in enumerate(lower_names)}
upper = {f"q_delta_{index + 1}": round(LOWER + UPPER_PITCH * index, 2) for index in range(4)}
upper["q_follower_diode"] = round(LOWER + UPPER_PITCH * 4, 2)
upper["q_follower"] = round(upper["q_follower_diode"] + LOWER_PITCH, 2)

devices = [
    Device("r_ctat_1", "res", column(CTAT_1), y=RESISTOR_Y),
    Device("r_ctat_2", "res", column(CTAT_2), y=RESISTOR_Y),
    Device("r_sense", "res", column(SENSE), y=RESISTOR_Y),
    Device("r_delta", "res", column(DELTA), y=RESISTOR_Y),
    Device("r_pullup", "res", column(DELTA), y=13.5),
    Device("r_pulldown", "res", column(PULLDOWN, 0.5), y=RESISTOR_Y),
    Device("c_comp", "res", 0.3, y=2.0),
]
devices += [Device(f"r_core_{index + 1}", "res", column(track, CORE_W), y=RESISTOR_Y)
            for index, track in enumerate(CORE_COLUMNS)]
devices += [Device(f"r_supply_{index + 1}", "res", column(track, 0.5), y=RESISTOR_Y) for index, track in enumerate(SUPPLY_TRACKS)]
devices += [Device(name, "hbt0", round(centre - HALF_PCELL, 2)) for name, centre in lower.items()]
devices += [Device(name, "hbt1", round(centre - HALF_PCELL, 2)) for name, centre in upper.items()]

supply_links = tuple(
    ((f"r_supply_{index + 1}", "p" if index % 2 == 0 else "n"), (f"r_supply_{index + 2}", "p" if index % 2 == 0 else "n"))
    for index in range(SUPPLY_SEGMENTS - 1)
)

N3_TRACK = 4.83
N2_TRACK = 6.93
VB_BUS = 10.29
GATE_BUS = 8.19
E2_TRACK = 13.23
RAIL = 2.31
COMP_STACK = 25.68

# The upper tier's emitter Metal2 leaves room for few trunks, so n1_1 and n1_2 cross it at a base column and
# beside q_core_2, and n1_4 runs under the lower tier, clear of the VEE rail band.
N1_TRACKS = (11.55, 12.39, 6.09, 1.47)
CORE_SIDES = (-1.44, 1.44, -1.44, -1.44)
# q_delta_4 takes its base at the bar's far end, clear of q_amp_2's collector trunk
DELTA_BASES = (-1.44, -1.44, -1.44, 6.24)


def offset(name: str, shift: float) -> float:
    return round((lower | upper)[name] + shift, 2)


core = [f"q_core_{index}" for index in range(1, 5)]
amp = [f"q_amp_{index}" for index in range(1, 5)]
delta = [f"q_delta_{index}" for index in range(1, 5)]

# Wires are sized for half the kit's current density limits at the currents of the wiring check: the
# amplifier's pull-up and diode carry up to 1.43 mA, the follower 0.96 mA, each q_amp 0.36 mA.
SENSE_FEED = dict(width=0.8, cuts=2, landing=0.5)
n2_trunks = [Trunk(CTAT_2 - 0.48, (("r_ctat_2", "p"),), **SENSE_FEED),
             Trunk(SENSE - 0.48, (("r_sense", "p"),), **SENSE_FEED),
             Trunk(SUPPLY_TRACKS[-1], (("r_supply_4", "n"),))]
n2_trunks += [Trunk(offset(name, -1.44), ((name, "b"),)) for name in amp]


def join(trunks, name, terminal, x):
    """Add a terminal to the trunk at x, or a new trunk there."""
    for index, trunk in enumerate(trunks):
        if abs(trunk.x - x) < 1e-6:
            trunks[index] = Trunk(x, trunk.terminals + ((name, terminal),), width=trunk.width, cuts=trunk.cuts)
            return
    trunks.append(Trunk(x, ((name, terminal),)))


n1_trunks = []
for index, name in enumerate(delta):
    # the stub down to the lowest track would fall short of Metal2's minimum area
    high = RAIL + 0.5 if N1_TRACKS[index] < RESISTOR_Y else None
    trunks = [Trunk(CORE_COLUMNS[index] - 0.48, ((f"r_core_{index + 1}", "p"),), high=high),
              Trunk(offset(core[index], CORE_SIDES[index]), ((core[index], "b"), (core[index], "c")))]
    join(trunks, name, "b", offset(name, DELTA_BASES[index]))
    n1_trunks.append(trunks)
    join(n2_trunks, name, "c", offset(name, 7.2))

n3_trunks = [Trunk(offset(name, 1.44), ((name, "c"),), width=0.4, cuts=2, landing=0.8) for name in amp]
n3_trunks.append(Trunk(offset("q_amp_diode", 2.4), (("q_amp_diode", "e"),), width=1.5))
e2_trunks = [Trunk(DELTA + 0.96, (("r_delta", "n"),))]
e2_trunks += [Trunk(offset(name, 2.88), ((name, "e"),)) for name in delta]
vb_trunks = [
    Trunk(SENSE + 0.48, (("r_sense", "n"),), width=0.3, cuts=2, landing=0.5),
    *(Trunk(track + 0.48, ((f"r_core_{index + 1}", "n"),)) for index, track in enumerate(CORE_COLUMNS)),
    Trunk(PULLDOWN, (("r_pulldown", "n"),), low=RAIL - 0.2, width=0.4, cuts=2),
    Trunk(upper["q_follower"], (("q_follower", "e"),), width=1.4),
]
gate_trunks = [
    Trunk(DELTA - 0.48, (("r_pullup", "p"),), width=1.6, cuts=8, landing=3.0),
    Trunk(COMP_STACK, ()),
    Trunk(offset("q_amp_diode", 0.48), (("q_amp_diode", "c"), ("q_follower", "b")), width=1.6, cuts=8, landing=3.0),
]
diode_link = Trunk(offset("q_amp_diode", -1.44), (("q_amp_diode", "b"), ("q_amp_diode", "c")))


def track(y, trunks, **options):
    return Track(y, tuple(sorted({trunk.x for trunk in trunks})), layer="Metal3", **options)


sticks = Sticks(
    cell="cml_bias",
    sites=178,
    devices=tuple(devices),
    nets=(
        Net("VB", trunks=tuple(vb_trunks), tracks=(track(VB_BUS, vb_trunks, width=1.0),)),
        *(Net(f"n1_{index + 1}", trunks=tuple(trunks), tracks=(track(N1_TRACKS[index], trunks, width=0.3),))
          for index, trunks in enumerate(n1_trunks)),
        Net("n2", trunks=tuple(n2_trunks), tracks=(track(N2_TRACK, n2_trunks, width=0.3),),
            stacks=(Stack(CTAT_2 - 0.48, 4.5, ("c_comp", "n")),)),
        Net("n3", trunks=tuple(n3_trunks), tracks=(track(N3_TRACK, n3_trunks, width=1.6),)),
        Net("e2", trunks=tuple(e2_trunks), tracks=(track(E2_TRACK, e2_trunks, width=0.3),)),
        Net("ctat", links=((("r_ctat_1", "n"), ("r_ctat_2", "n")),), link_height=0.5),
        Net("gate", trunks=(*gate_trunks, diode_link), tracks=(track(GATE_BUS, gate_trunks, width=1.5),),
            stacks=(Stack(COMP_STACK, GATE_BUS, ("c_comp", "p")),)),
        Net("follower", trunks=(
            Trunk(offset("q_follower_diode", 2.88), (("q_follower", "c"), ("q_follower_diode", "e")), width=1.2, cuts=6,
                  landing=2.0),
        )),
        Net("VCC", trunks=(Trunk(offset("q_follower_diode", -1.44), (("q_follower_diode", "b"), ("q_follower_diode", "c"))),),
            rail=(("q_follower_diode", "c"), ("r_pullup", "n"), ("r_supply_1", "n")),
            strap_widths=((("q_follower_diode", "c"), 2.2), (("r_pullup", "n"), 3.0))),
        Net("VEE", rail=tuple((name, "e") for name in core + amp) + (("r_delta", "p"), ("r_ctat_1", "p"),
                                                                      ("r_pulldown", "p")),
            strap_widths=((("r_pulldown", "p"), 0.8),)),
        *(Net(f"supply_{index + 1}", links=(link,)) for index, link in enumerate(supply_links)),
    ),
    bias_strap=(("r_pulldown", "n", PULLDOWN),),
)
