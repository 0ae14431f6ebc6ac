"""CML buffer at x1 drive: Y = A."""
import hdl21 as h

from ..netlist import npn13g2, rppd
from ..sticks import Device, Net, Sticks, Track, Trunk

SWITCH_NX = 1
LOAD_W, LOAD_L = 3.0, 6.03
TAIL_W, TAIL_L = 3.0, 7.16
# A trunk of 0.7 mA: 1.0 um of Metal2 with four cuts. 1.5 um of Metal1 would carry the whole 0.7 mA under
# half of the kit's 1 mA/um, and each bar grows to that height times the share that runs along it.
WIDE = dict(width=1.0, cuts=4, landing=1.5)


@h.module
class cml_buf_1:
    A = h.Input()
    A_N = h.Input()
    Y = h.Output()
    Y_N = h.Output()
    VB = h.Input()
    VCC = h.Inout()
    VEE = h.Inout()
    common = h.Signal()
    tail = h.Signal()
    degeneration = h.Signal()

    q_a = npn13g2(SWITCH_NX)(c=Y_N, b=A, e=common, bn=VEE)
    q_a_n = npn13g2(SWITCH_NX)(c=Y, b=A_N, e=common, bn=VEE)
    r_load_n = rppd(LOAD_W, LOAD_L)(p=Y_N, n=VCC, b=VEE)
    r_load = rppd(LOAD_W, LOAD_L)(p=Y, n=VCC, b=VEE)

    # level diode keeps the tail two Vbe below VCC
    q_level = npn13g2(SWITCH_NX)(c=common, b=common, e=tail, bn=VEE)
    q_tail = npn13g2(SWITCH_NX)(c=tail, b=VB, e=degeneration, bn=VEE)
    r_tail = rppd(TAIL_W, TAIL_L)(p=VEE, n=degeneration, b=VEE)


sticks = Sticks(
    cell="cml_buf_1",
    sites=44,
    devices=(
        Device("q_a", "hbt1", 0.48),
        Device("q_a_n", "hbt1", 6.78),
        Device("r_load_n", "res", 2.38),
        Device("r_load", "res", 8.62),
        Device("q_level", "hbt0", 4.09),
        Device("q_tail", "hbt0", 10.39),
        Device("r_tail", "hbt0", 17.47, y=1.7),
    ),
    nets=(
        Net("A", trunks=(Trunk(2.16, (("q_a", "b"),), pin=True, low=7.6, high=12.4),)),
        Net("A_N", trunks=(Trunk(11.76, (("q_a_n", "b"),), pin=True, low=7.6, high=12.4),)),
        Net("Y_N", trunks=(Trunk(4.08, (("q_a", "c"), ("r_load_n", "p")), pin=True, **WIDE),)),
        Net("Y", trunks=(Trunk(10.32, (("q_a_n", "c"), ("r_load", "p")), pin=True, **WIDE),)),
        Net("common", trunks=(
            Trunk(6.96, (("q_a", "e"), ("q_a_n", "e"), ("q_level", "c")), **WIDE),
            Trunk(6.0, (("q_level", "c"), ("q_level", "b"))),
        )),
        Net("tail", trunks=(Trunk(9.84, (("q_level", "e"), ("q_tail", "c")), **WIDE),)),
        Net("degeneration", trunks=(Trunk(18.96, (("q_tail", "e"), ("r_tail", "n")), **WIDE),)),
        Net("VCC", rail=(("r_load_n", "n"), ("r_load", "n"))),
        Net("VEE", rail=(("r_tail", "p"),)),
    ),
    bias_strap=(("q_tail", "b", 15.6),),
)
