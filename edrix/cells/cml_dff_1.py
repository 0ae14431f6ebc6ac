"""Series-gated CML master-slave flip-flop at x1 drive: Q takes D at the rising edge of CK."""
import hdl21 as h

from ..netlist import cap_cmim, npn13g2, rppd
from ..sticks import Device, Net, Stack, Sticks, Track, Trunk
from .cml_buf_1 import LOAD_L, LOAD_W, SWITCH_NX, TAIL_W, WIDE

# The buffer's 7.16 um degeneration would reach the upper tier, so each latch folds it into two
# segments in series, each with its own heads: 2 * (260 * 3.44 / 3.006 + 70 / 3) ohm, as the buffer's.
TAIL_SEGMENT_L = 3.44
# Neutralising capacitance, about the data pair's Cbc of 1.8 fF to 2.1 fF (DR-20), at the least MIM area
NEUTRAL_W = NEUTRAL_L = 1.15
# The master's loads are 505 ohm, not the buffer's 545 ohm, because the master's data pair sees the master's
# own swing as forward Vbc, plus about 50 mV when its hold pair turns on as a D edge begins (design review
# case 5.1). Its swing still clears the swing rule of the slave's data pair that it drives.
MASTER_LOAD_L = 5.57
# D and D_N each hold about 6.2 fF to VCC. When CK falls, the master's data pair turns on and draws its
# base charge from D and D_N together. The capacitors supply part of it, so that the low level of the
# buffer that drives D dips less and its switch stays under 420 mV of forward Vbc (design review case 5.5).
INPUT_W = INPUT_L = 2.0


def latch(module, prefix, data, data_n, out, out_n, sample, hold, load_l=LOAD_L):
    """One latch: data and hold pairs on a clock pair on one tail; out follows data while sample is high."""
    names = {}

    def signal(name):
        if name not in names:
            names[name] = h.Signal(name=f"{prefix}_{name}")
            setattr(module, f"{prefix}_{name}", names[name])
        return names[name]

    def add(name, device):
        setattr(module, f"{prefix}_{name}", device)

    data_common, hold_common = signal("data_common"), signal("hold_common")
    tail, degeneration, segment = signal("tail"), signal("degeneration"), signal("segment")
    vcc, vee, vb = module.VCC, module.VEE, module.VB

    add("q_data", npn13g2(SWITCH_NX)(c=out_n, b=data, e=data_common, bn=vee))
    add("q_data_n", npn13g2(SWITCH_NX)(c=out, b=data_n, e=data_common, bn=vee))
    add("q_hold", npn13g2(SWITCH_NX)(c=out_n, b=out, e=hold_common, bn=vee))
    add("q_hold_n", npn13g2(SWITCH_NX)(c=out, b=out_n, e=hold_common, bn=vee))
    add("q_sample", npn13g2(SWITCH_NX)(c=data_common, b=sample, e=tail, bn=vee))
    add("q_keep", npn13g2(SWITCH_NX)(c=hold_common, b=hold, e=tail, bn=vee))
    add("q_tail", npn13g2(SWITCH_NX)(c=tail, b=vb, e=degeneration, bn=vee))
    add("r_tail", rppd(TAIL_W, TAIL_SEGMENT_L)(p=vee, n=segment, b=vee))
    add("r_tail_2", rppd(TAIL_W, TAIL_SEGMENT_L)(p=degeneration, n=segment, b=vee))
    add("r_load", rppd(LOAD_W, load_l)(p=out, n=vcc, b=vee))
    add("r_load_n", rppd(LOAD_W, load_l)(p=out_n, n=vcc, b=vee))

    # each data collector also sees the opposite data input, so a data edge while the latch holds cancels
    add("c_neutral", cap_cmim(NEUTRAL_W, NEUTRAL_L)(p=data_n, n=out_n))
    add("c_neutral_n", cap_cmim(NEUTRAL_W, NEUTRAL_L)(p=data, n=out))


def build():
    module = h.Module(name="cml_dff_1")
    for name in ("D", "D_N", "CK", "CK_N"):
        setattr(module, name, h.Input(name=name))
    module.Q = h.Output(name="Q")
    module.Q_N = h.Output(name="Q_N")
    module.VB = h.Input(name="VB")
    module.VCC = h.Inout(name="VCC")
    module.VEE = h.Inout(name="VEE")
    module.stored = h.Signal(name="stored")
    module.stored_n = h.Signal(name="stored_n")

    # master follows D while CK is low, slave follows the master while CK is high
    latch(module, "master", module.D, module.D_N, module.stored, module.stored_n, module.CK_N, module.CK,
          MASTER_LOAD_L)
    module.c_input = cap_cmim(INPUT_W, INPUT_L)(p=module.D, n=module.VCC)
    module.c_input_n = cap_cmim(INPUT_W, INPUT_L)(p=module.D_N, n=module.VCC)
    latch(module, "slave", module.stored, module.stored_n, module.Q, module.Q_N, module.CK, module.CK_N)
    return module


cml_dff_1 = build()


# Each latch has four columns of npn13G2 at 6.24 um (13 Metal2 tracks), so every column's centre lies on a
# track: data, data_n, hold and hold_n above; sample, keep and tail below, with the two degeneration
# segments beside the tail. A trunk over a collector bar carries the collector's current, and every wire
# of 0.7 mA is a 1.0 um trunk or a 0.8 um Metal3 track with four cuts, reached through Metal1 grown for its share.
PITCH = 6.24
SLAVE_SHIFT = 27.36
FIRST_COLUMN = 3.6
HBT_HALF = 3.35
LOAD_HALF = 1.7
SEGMENT_Y = 2.1

# Metal3 tracks
TAIL_TRACK = 5.25
HOLD_TRACK = 6.51
CLOCK_N_TRACK = 7.35
CLOCK_TRACK = 1.47
OUT_N_TRACK = 12.39
OUT_TRACK = 13.65
STORED_LINK = 14.49
STORED_N_LINK = 15.33

# neutralising capacitors: centres of c_neutral_n over the data_n column, c_neutral over the hold column
NEUTRAL_N_Y = 16.42
NEUTRAL_Y = 19.72
PIN_LOW = 8.4

# input capacitors: c_input right of the D trunk, c_input_n left of the D_N trunk on its tab to c_neutral,
# each lower plate reaching the VCC rail by a stack
INPUT_X, INPUT_Y = 4.56, 12.0
INPUT_N_X, INPUT_N_Y = 8.4, NEUTRAL_Y
VCC_STACK_Y = 22.18


def latch_sticks(prefix, shift, data, data_n, out, out_n, sample, hold):
    def x(value):
        return round(value + shift, 2)

    o0, o1, o2, o3 = (x(FIRST_COLUMN + column * PITCH) for column in range(4))
    name = {device: f"{prefix}_{device}" for device in (
        "q_data", "q_data_n", "q_hold", "q_hold_n", "q_sample", "q_keep", "q_tail",
        "r_tail", "r_tail_2", "r_load", "r_load_n", "c_neutral", "c_neutral_n")}
    neutral_half = NEUTRAL_W / 2
    devices = (
        Device(name["q_data"], "hbt1", round(o0 - HBT_HALF, 3)),
        Device(name["q_data_n"], "hbt1", round(o1 - HBT_HALF, 3)),
        Device(name["q_hold"], "hbt1", round(o2 - HBT_HALF, 3)),
        Device(name["q_hold_n"], "hbt1", round(o3 - HBT_HALF, 3)),
        Device(name["q_sample"], "hbt0", round(o0 - HBT_HALF, 3)),
        Device(name["q_keep"], "hbt0", round(o1 - HBT_HALF, 3)),
        Device(name["q_tail"], "hbt0", round(o2 - HBT_HALF, 3)),
        # segments 0.31 um right of the tail's PCell and 0.42 um apart, for the SalBlock spacing
        Device(name["r_tail_2"], "hbt0", round(o2 + HBT_HALF + 0.31, 3), y=SEGMENT_Y),
        Device(name["r_tail"], "hbt0", round(o2 + HBT_HALF + 0.31 + 3.4 + 0.42, 3), y=SEGMENT_Y),
        Device(name["r_load_n"], "res", round(o0 - LOAD_HALF, 3)),
        Device(name["r_load"], "res", round(o1 - LOAD_HALF, 3)),
        Device(name["c_neutral_n"], "res", round(o1 - neutral_half - 0.6, 3), y=round(NEUTRAL_N_Y - neutral_half, 3)),
        Device(name["c_neutral"], "res", round(o2 - neutral_half - 0.6, 3), y=round(NEUTRAL_Y - neutral_half, 3)),
    )

    data_x, data_n_x = round(o0 - 1.44, 2), round(o1 + 1.44, 2)
    hold_left, hold_right = round(o1 + 2.88, 2), round(o3 + 1.92, 2)
    tail_left = round(o0 + 3.36, 2)
    base_x, base_n_x = round(o2 + 1.44, 2), round(o3 - 1.44, 2)
    degeneration_x = round(o0 + 17.76, 2)
    sample_x, hold_clock_x = round(o0 - 1.92, 2), round(o1 + 3.84, 2)

    nets = {
        data: [Trunk(data_x, ((name["q_data"], "b"),), low=PIN_LOW, high=NEUTRAL_N_Y)],
        data_n: [Trunk(data_n_x, ((name["q_data_n"], "b"),), low=PIN_LOW, high=NEUTRAL_Y)],
        out_n: [Trunk(o0, ((name["q_data"], "c"), (name["r_load_n"], "p")), **WIDE),
                Trunk(o2, ((name["q_hold"], "c"),), high=NEUTRAL_Y, **WIDE),
                Trunk(base_n_x, ((name["q_hold_n"], "b"),))],
        out: [Trunk(o1, ((name["q_data_n"], "c"), (name["r_load"], "p")), high=NEUTRAL_N_Y, **WIDE),
              Trunk(base_x, ((name["q_hold"], "b"),)),
              Trunk(o3, ((name["q_hold_n"], "c"),), **WIDE)],
        sample: [Trunk(sample_x, ((name["q_sample"], "b"),))],
        hold: [Trunk(hold_clock_x, ((name["q_keep"], "b"),))],
    }
    tracks = {
        out_n: [Track(OUT_N_TRACK, (o0, o2, base_n_x), layer="Metal3", width=0.8)],
        out: [Track(OUT_TRACK, (o1, base_x, o3), layer="Metal3", width=0.8)],
    }
    stacks = {
        data: [Stack(data_x, NEUTRAL_N_Y, (name["c_neutral_n"], "p"))],
        data_n: [Stack(data_n_x, NEUTRAL_Y, (name["c_neutral"], "p"))],
        out: [Stack(o1, NEUTRAL_N_Y, (name["c_neutral_n"], "n"))],
        out_n: [Stack(o2, NEUTRAL_Y, (name["c_neutral"], "n"))],
    }
    inner = (
        Net(f"{prefix}_data_common",
            trunks=(Trunk(o0, ((name["q_sample"], "c"), (name["q_data"], "e"), (name["q_data_n"], "e")), **WIDE),)),
        Net(f"{prefix}_hold_common",
            trunks=(Trunk(o1, ((name["q_keep"], "c"),), **WIDE),
                    Trunk(hold_left, ((name["q_hold"], "e"),), **WIDE),
                    Trunk(hold_right, ((name["q_hold_n"], "e"),), **WIDE)),
            tracks=(Track(HOLD_TRACK, (o1, hold_left, hold_right), layer="Metal3", width=0.8),)),
        Net(f"{prefix}_tail",
            trunks=(Trunk(tail_left, ((name["q_sample"], "e"), (name["q_keep"], "e")), **WIDE),
                    Trunk(o2, ((name["q_tail"], "c"),), **WIDE)),
            tracks=(Track(TAIL_TRACK, (tail_left, o2), layer="Metal3", width=0.8),)),
        Net(f"{prefix}_degeneration",
            trunks=(Trunk(degeneration_x, ((name["q_tail"], "e"), (name["r_tail_2"], "p")), **WIDE),)),
        Net(f"{prefix}_segment", links=(((name["r_tail"], "n"), (name["r_tail_2"], "n")),), link_height=1.5),
    )
    rails = {"VCC": [(name["r_load"], "n"), (name["r_load_n"], "n")], "VEE": [(name["r_tail"], "p")]}
    return devices, nets, tracks, stacks, inner, rails, (name["q_tail"], "b", round(o2 + 1.92, 2))


def dff_sticks():
    master = latch_sticks("master", 0.0, "D", "D_N", "stored", "stored_n", "CK_N", "CK")
    slave = latch_sticks("slave", SLAVE_SHIFT, "stored", "stored_n", "Q", "Q_N", "CK", "CK_N")
    input_half = INPUT_W / 2
    inputs = tuple(Device(name, "res", round(x - input_half - 0.6, 3), y=round(y - input_half, 3))
                   for name, x, y in (("c_input", INPUT_X, INPUT_Y), ("c_input_n", INPUT_N_X, INPUT_N_Y)))
    devices = master[0] + slave[0] + inputs
    trunks, tracks, stacks, rails = {}, {}, {}, {}
    for part in (master, slave):
        for table, found in ((trunks, part[1]), (tracks, part[2]), (stacks, part[3]), (rails, part[5])):
            for net, items in found.items():
                table.setdefault(net, []).extend(items)

    # pins
    def pin(net, x, **changes):
        trunks[net] = [Trunk(**{**trunk.__dict__, "pin": True, **changes}) if trunk.x == x else trunk
                       for trunk in trunks[net]]

    pin("D", 2.16)
    pin("D_N", 11.28)
    pin("Q_N", round(FIRST_COLUMN + SLAVE_SHIFT, 2))
    pin("Q", round(FIRST_COLUMN + PITCH + SLAVE_SHIFT, 2))
    pin("CK_N", 1.68, high=8.0)
    pin("CK", 13.68, low=CLOCK_TRACK, high=8.2)

    # the master's outputs reach the slave's data pair above the slave's own tracks
    hold_column, hold_n_column = round(FIRST_COLUMN + 2 * PITCH, 2), round(FIRST_COLUMN + 3 * PITCH, 2)
    slave_data, slave_data_n = round(2.16 + SLAVE_SHIFT, 2), round(11.28 + SLAVE_SHIFT, 2)
    tracks["stored"].append(Track(STORED_LINK, (hold_n_column, slave_data), layer="Metal3"))
    tracks["stored_n"].append(Track(STORED_N_LINK, (hold_column, slave_data_n), layer="Metal3"))
    trunks["stored"] = [Trunk(**{**trunk.__dict__, "high": STORED_LINK}) if trunk.x == hold_n_column else trunk
                        for trunk in trunks["stored"]]
    tracks["CK"] = [Track(CLOCK_TRACK, (13.68, round(1.68 + SLAVE_SHIFT, 2)), layer="Metal3")]
    trunks["CK"] = [Trunk(**{**trunk.__dict__, "low": CLOCK_TRACK}) for trunk in trunks["CK"]]
    tracks["CK_N"] = [Track(CLOCK_N_TRACK, (1.68, round(13.68 + SLAVE_SHIFT, 2)), layer="Metal3")]
    stacks["D"].append(Stack(2.16, INPUT_Y, ("c_input", "p")))
    stacks["D_N"].append(Stack(11.28, INPUT_N_Y, ("c_input_n", "p")))
    stacks["VCC"] = [Stack(INPUT_X, VCC_STACK_Y, ("c_input", "n")), Stack(INPUT_N_X, VCC_STACK_Y, ("c_input_n", "n"))]

    nets = [Net(net, trunks=tuple(trunks[net]), tracks=tuple(tracks.get(net, ())), stacks=tuple(stacks.get(net, ())))
            for net in trunks]
    nets += list(master[4] + slave[4])
    nets += [Net(net, rail=tuple(terminals), stacks=tuple(stacks.get(net, ()))) for net, terminals in rails.items()]
    return Sticks(cell="cml_dff_1", sites=114, devices=devices, nets=tuple(nets), bias_strap=(master[6], slave[6]))


sticks = dff_sticks()
