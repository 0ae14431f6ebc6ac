"""Emitter-follower level shifter at x1: A level in, B level out, one Vbe down."""
import hdl21 as h

from ..netlist import cap_cmim, npn13g2, rppd
from ..sticks import Device, Net, Stack, Sticks, Track, Trunk
from .cml_buf_1 import WIDE

FOLLOWER_NX = 1
# The level resistor drops about 0.8 V above the source, so the source stays under 1.6 V of Vce when hot
# and under 420 mV of forward Vbc when cold (architecture, Headroom and breakdown budget).
LEVEL_W, LEVEL_L = 1.3, 5.5
SOURCE_W, SOURCE_L = 3.0, 7.16
# The follower's own input is about 2.4 fF, so an x1 buffer that drives only this cell undershoots its low
# level after a fast edge, past the forward Vbc limit. The smallest MIM across the inputs damps it as a
# buffer's input would (design review case 5.4).
DAMP_W = DAMP_L = 1.15


@h.module
class cml_ef_1:
    A = h.Input()
    A_N = h.Input()
    Y = h.Output()
    Y_N = h.Output()
    VB = h.Input()
    VCC = h.Inout()
    VEE = h.Inout()
    level = h.Signal()
    level_n = h.Signal()
    degeneration = h.Signal()
    degeneration_n = h.Signal()

    q_follower = npn13g2(FOLLOWER_NX)(c=VCC, b=A, e=Y, bn=VEE)
    r_level = rppd(LEVEL_W, LEVEL_L)(p=Y, n=level, b=VEE)
    q_source = npn13g2(1)(c=level, b=VB, e=degeneration, bn=VEE)
    r_source = rppd(SOURCE_W, SOURCE_L)(p=VEE, n=degeneration, b=VEE)

    q_follower_n = npn13g2(FOLLOWER_NX)(c=VCC, b=A_N, e=Y_N, bn=VEE)
    r_level_n = rppd(LEVEL_W, LEVEL_L)(p=Y_N, n=level_n, b=VEE)
    q_source_n = npn13g2(1)(c=level_n, b=VB, e=degeneration_n, bn=VEE)
    r_source_n = rppd(SOURCE_W, SOURCE_L)(p=VEE, n=degeneration_n, b=VEE)

    c_damp = cap_cmim(DAMP_W, DAMP_L)(p=A, n=A_N)


# Each half is a column of follower over source, with its level resistor above the follower and its
# source resistor beside the source. The second half repeats the first 23 sites to the right.
HALF = 11.04
# c_damp lies on Metal5 and TopMetal1 midway between the input trunks, each reaching it by a via stack
DAMP_X, DAMP_Y = 7.68, 10.0
DAMP_ENCLOSURE = 0.6


def half(suffix: str, shift: float):
    def x(value: float) -> float:
        return round(value + shift, 2)

    names = {name: name + suffix for name in ("q_follower", "r_level", "q_source", "r_source")}
    devices = (
        Device(names["q_follower"], "hbt1", x(0.48)),
        Device(names["q_source"], "hbt0", x(0.48)),
        Device(names["r_level"], "res", x(5.16)),
        Device(names["r_source"], "hbt0", x(7.6), y=1.7),
    )
    level, degeneration = "level" + suffix, "degeneration" + suffix
    signal_in, signal_out = ("A", "Y") if not suffix else ("A_N", "Y_N")
    nets = (
        Net(signal_in, trunks=(Trunk(x(2.16), ((names["q_follower"], "b"),), pin=True, low=7.6, high=12.4),),
            stacks=(Stack(x(2.16), DAMP_Y, ("c_damp", "n" if suffix else "p")),)),
        Net(signal_out, trunks=(Trunk(x(6.0), ((names["q_follower"], "e"), (names["r_level"], "p")),
                                      pin=True, **WIDE),)),
        # The level net's trunks cover most of the source's collector bar and of the resistor head, so that
        # no thin Metal1 carries the 0.7 mA, and the net jogs round the follower's emitter on Metal3. The
        # source's trunk lands on Metal1 grown above the bar, so that it ends 0.25 um clear of the emitter's
        # 1.85 um Metal2 below it, which M2.e wants 0.24 um from a wide line.
        Net(level, trunks=(
            Trunk(x(3.6), ((names["q_source"], "c"),), width=1.8, cuts=4, landing=1.5),
            Trunk(x(7.44), (), width=0.8),
            Trunk(x(6.0), ((names["r_level"], "n"),), width=1.4, cuts=4),
        ), tracks=(
            Track(6.09, (x(3.6), x(7.44)), layer="Metal3", width=0.8),
            Track(17.85, (x(6.0), x(7.44)), layer="Metal3", width=0.8),
        )),
        Net(degeneration, trunks=(Trunk(x(9.36), ((names["q_source"], "e"), (names["r_source"], "n")),
                                        **WIDE),)),
    )
    return devices, nets, ((names["q_source"], "b", x(5.52)),), names


_devices, _nets, _strap, _names = half("", 0.0)
_devices_n, _nets_n, _strap_n, _names_n = half("_n", HALF)

sticks = Sticks(
    cell="cml_ef_1",
    sites=47,
    devices=_devices + _devices_n + (
        Device("c_damp", "res", round(DAMP_X - DAMP_W / 2 - DAMP_ENCLOSURE, 3), y=round(DAMP_Y - DAMP_W / 2, 3)),
    ),
    nets=_nets + _nets_n + (
        Net("VCC", rail=((_names["q_follower"], "c"), (_names_n["q_follower"], "c"))),
        Net("VEE", rail=((_names["r_source"], "p"), (_names_n["r_source"], "p"))),
    ),
    bias_strap=_strap + _strap_n,
)
