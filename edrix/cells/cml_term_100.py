"""100 ohm differential termination, its centre tap decoupled to VEE."""
import hdl21 as h

from ..netlist import cap_cmim, rppd
from ..sticks import Device, Net, Stack, Sticks, Track, Trunk

# 50 ohm a side: 260 ohm/sq over 1.655 um by 10 um, plus two 3.5 ohm heads (35 ohm um each)
HALF_W, HALF_L = 10.0, 1.655
# 1.2 pF keeps the common-mode impedance at 10 GHz under 35 ohm with both halves hot at ss
CAP_W, CAP_L = 40.0, 20.0


@h.module
class cml_term_100:
    P = h.Inout()
    N = h.Inout()
    CT = h.Inout()
    VCC = h.Inout()
    VEE = h.Inout()

    r_p = rppd(HALF_W, HALF_L)(p=P, n=CT, b=VEE)
    r_n = rppd(HALF_W, HALF_L)(p=N, n=CT, b=VEE)
    c_tap = cap_cmim(CAP_W, CAP_L)(p=CT, n=VEE)


RESISTOR_Y = 8.0
CT_TRUNK = 11.76
STACK_TRUNK = 42.96
CT_TRACK = 12.39
# P and N carry the line current, 4 mA for a 400 mV differential amplitude. Each trunk covers its
# resistor's head with one row of cuts, so that the current rises straight from the head.
LINE_WIDTH = 9.6
LINE_CUTS = 23
P_TRUNK, N_TRUNK = 6.0, 17.04
# the same current crosses from one head to the other, through 8.4 um of Metal1 over the heads
LINK_HEIGHT = 8.4
VEE_STACKS = (2.16, 7.92, 13.68, 19.44, 25.2, 30.96, 36.72, 40.56)

ct_trunks = (
    Trunk(CT_TRUNK, (("r_p", "n"),), pin=True, width=1.0, cuts=2),
    Trunk(STACK_TRUNK, (), width=1.0),
)

sticks = Sticks(
    cell="cml_term_100",
    sites=94,
    devices=(
        Device("r_p", "res", 1.0, y=RESISTOR_Y),
        Device("r_n", "res", 12.0, y=RESISTOR_Y),
        Device("c_tap", "res", 0.5, y=1.34),
    ),
    nets=(
        Net("P", trunks=(Trunk(P_TRUNK, (("r_p", "p"),), pin=True, width=LINE_WIDTH, cuts=LINE_CUTS, low=3.0),)),
        Net("N", trunks=(Trunk(N_TRUNK, (("r_n", "p"),), pin=True, width=LINE_WIDTH, cuts=LINE_CUTS, low=3.0),)),
        Net("CT", trunks=ct_trunks,
            tracks=(Track(CT_TRACK, (CT_TRUNK, STACK_TRUNK), layer="Metal3", width=1.0),),
            links=((("r_p", "n"), ("r_n", "n")),), link_height=LINK_HEIGHT,
            stacks=(Stack(STACK_TRUNK, CT_TRACK, ("c_tap", "p")),)),
        Net("VEE", stacks=tuple(Stack(x, 0.5, ("c_tap", "n")) for x in VEE_STACKS)),
    ),
)
