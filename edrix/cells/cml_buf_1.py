"""CML buffer at x1 drive: Y = A."""
import hdl21 as h

from ..netlist import npn13g2, rppd
from ..sticks import Device, Net, Sticks, Track, Trunk

SWITCH_NX = 2
LOAD_W, LOAD_L = 2.0, 2.67
TAIL_W, TAIL_L = 2.0, 2.05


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
    q_level = npn13g2(2)(c=common, b=common, e=tail, bn=VEE)
    q_tail = npn13g2(2)(c=tail, b=VB, e=degeneration, bn=VEE)
    r_tail = rppd(TAIL_W, TAIL_L)(p=VEE, n=degeneration, b=VEE)


sticks = Sticks(
    cell="cml_buf_1",
    sites=51,
    devices=(
        Device("q_a", "hbt1", 0.48),
        Device("q_a_n", "hbt1", 8.63),
        Device("r_load_n", "res", 3.36),
        Device("r_load", "res", 11.52),
        Device("q_level", "hbt0", 4.8),
        Device("q_tail", "hbt0", 12.95),
        Device("r_tail", "hbt0", 21.84, y=1.7),
    ),
    nets=(
        Net("A", trunks=(Trunk(2.16, (("q_a", "b"),), pin=True, low=7.6, high=12.4),)),
        Net("A_N", trunks=(Trunk(15.6, (("q_a_n", "b"),), pin=True, low=7.6, high=12.4),)),
        Net("Y_N", trunks=(Trunk(4.56, (("q_a", "c"), ("r_load_n", "p")), pin=True, width=1.4, cuts=5),)),
        Net("Y", trunks=(Trunk(12.72, (("q_a_n", "c"), ("r_load", "p")), pin=True, width=1.4, cuts=5),)),
        Net("common", trunks=(
            Trunk(8.88, (("q_a", "e"), ("q_a_n", "e"), ("q_level", "c")), width=1.4, cuts=5),
            Trunk(6.48, (("q_level", "c"), ("q_level", "b"))),
        )),
        Net("tail", trunks=(Trunk(14.16, (("q_level", "e"), ("q_tail", "c")), width=1.4, cuts=5),)),
        Net("degeneration", trunks=(Trunk(22.8, (("q_tail", "e"), ("r_tail", "n")), width=1.4, cuts=5),)),
        Net("VCC", rail=(("r_load_n", "n"), ("r_load", "n"))),
        Net("VEE", rail=(("r_tail", "p"),)),
    ),
    bias_strap=(("q_tail", "b", 19.92),),
)
