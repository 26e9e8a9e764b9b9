"""Types out cells/hb_reg.spice; edit this script, not its output."""

import netlist
from netlist import write

P = "pfet_01v8"
N = "nfet_01v8"
CAP = "sky130_fd_pr__cap_mim_m3_1"
cfg = dict(miller_units=2, rail_units=4)

def mos(name, d, g, s, b, device, l, w, note, m=1):
    return netlist.mos(name[1:], d, g, s, b, device, l, w, m, note)

LG = 0.5

def inv(name, out, inp, note="long against leakage"):
    return [mos(name + "_p", out, inp, "VDD", "VDD", P, LG, 0.84, note),
            mos(name + "_n", out, inp, "VSS", "VSS", N, LG, 0.42, note)]

def nand(name, out, a, b):
    return [mos(name + "_pa", out, a, "VDD", "VDD", P, LG, 0.84, "long against leakage"),
            mos(name + "_pb", out, b, "VDD", "VDD", P, LG, 0.84, "long against leakage"),
            mos(name + "_na", out, a, name[1:] + "_mid", "VSS", N, LG, 0.84, "doubled for the series pair"),
            mos(name + "_nb", name[1:] + "_mid", b, "VSS", "VSS", N, LG, 0.84, "doubled for the series pair")]

def nor(name, out, a, b):
    return [mos(name + "_pa", name[1:] + "_mid", a, "VDD", "VDD", P, LG, 1.68, "doubled for the series pair"),
            mos(name + "_pb", out, b, name[1:] + "_mid", "VDD", P, LG, 1.68, "doubled for the series pair"),
            mos(name + "_na", out, a, "VSS", "VSS", N, LG, 0.42, "long against leakage"),
            mos(name + "_nb", out, b, "VSS", "VSS", N, LG, 0.42, "long against leakage")]

def latch_output(q, qb):
    """Output side of a latch whose other side qb is set by its own pull-downs: PD clears q,
    and the capacitors pull q low and qb high as the supply rises."""
    return [mos(f"x{q}_pa", f"{q}_mid", "PD", "VDD", "VDD", P, 2, 0.42, "weak pull-up"),
            mos(f"x{q}_pb", q, qb, f"{q}_mid", "VDD", P, 2, 0.42, "weak pull-up"),
            mos(f"x{q}_na", q, "PD", "VSS", "VSS", N, LG, 1, "strong pull-down"),
            mos(f"x{q}_nb", q, qb, "VSS", "VSS", N, LG, 1, "strong pull-down"),
            f"x{q}_hold {qb} VDD {CAP} w=5 l=5 $ 50 ff, outweighs leakage on a 10 us ramp",
            f"x{q}_clear {q} VSS {CAP} w=5 l=5 $ 50 ff"]

L = [".subckt hb_reg VDD VSS PD SSEN RAISE VBP VBN VNREF VSN VSNS READY", ""]
L += ["* control logic, long devices against leakage at ff, 70 c"]
L += inv("xpd_inv", "pd_b", "PD")
L += inv("xssen_inv", "ssen_b", "SSEN")
L += inv("xraise_inv", "raise_b", "RAISE")
L += nand("xoff", "off", "pd_b", "SSEN")
L += inv("xoff_inv", "off_b", "off")
L += [""]
L += ["* vsn tie, on under pd, without ssen, and until armed"]
L += nor("xunarmed", "unarmed", "armed", "q")
L += inv("xrelease", "release", "unarmed")
L += nand("xtie_logic", "tie", "release", "off_b")
L += [""]
L += ["* tail lift while raise is high after ready"]
L += nand("xlift", "lift_b", "RAISE", "q")
L += [""]
L += ["* preset while raise is high before ready"]
L += nor("xpreset", "preset", "raise_b", "q")
L += inv("xpreset_inv", "preset_b", "preset")
L += [""]
L += ["* holdup"]
L += [mos("xhold_switch", "hold_src", "off", "VDD", "VDD", P, 0.15, 2, "drops under a millivolt at 6 ua"),
      mos("xhold", "VSN", "VBP", "hold_src", "VDD", P, 2, 2, "two bias units, 2 ua", m=2),
      mos("xhold_extra_switch", "extra_src", "preset_b", "hold_src", "VDD", P, 0.15, 2, "switch, small drop at 4 ua"),
      mos("xhold_extra", "VSN", "VBP", "extra_src", "VDD", P, 2, 2, "triples the holdup while vsn charges", m=4)]
L += [""]
L += ["* ota tail"]
L += [mos("xtail_switch", "tail_src", "off", "VDD", "VDD", P, 0.15, 2, "wide to keep the tail in saturation at 1.62 v"),
      mos("xtail_1", "tail_1", "VBP", "tail_src", "VDD", P, 2, 2, "two strings of five units give 0.4 im", m=2)]
for i in range(2, 6):
    L += [mos(f"xtail_{i}", "tail" if i == 5 else f"tail_{i}", "VBP", f"tail_{i-1}", "VDD", P, 2, 2, "tail stack", m=2)]
L += [mos("xlift_switch", "lift_src", "lift_b", "tail_src", "VDD", P, 0.15, 1, "switch"),
      mos("xlift_top", "lift_stack", "VBP", "lift_src", "VDD", P, 2, 2, "two series units raise the tail by im/2"),
      mos("xlift_bottom", "tail", "VBP", "lift_stack", "VDD", P, 2, 2, "second series unit")]
L += [""]
L += ["* ota"]
L += [mos("xin_sense", "mirror", "VSNS", "tail", "VDD", P + "_lvt", 4, 8, "weak inversion, long for output resistance", m=2),
      mos("xin_ref", "shunt_gate", "VNREF", "tail", "VDD", P + "_lvt", 4, 8, "matched to xin_sense", m=2),
      mos("xload_diode", "mirror", "mirror", "VSS", "VSS", N, 4, 1, "long for output resistance", m=2),
      mos("xload_out", "shunt_gate", "mirror", "VSS", "VSS", N, 4, 1, "matched to xload_diode", m=2)]
L += [""]
L += ["* shunt"]
L += [mos("xshunt", "VSN", "shunt_gate", "VSS", "VSS", N, 0.5, 5, "weak inversion up to 12 ua", m=8),
      mos("xshunt_clamp", "shunt_gate", "off", "VSS", "VSS", N, 0.15, 0.42, "minimum, no current to carry"),
      mos("xtie", "VSN", "tie", "VSS", "VSS", N, 0.15, 10, "wide, about 60 ohm when on")]
L += [""]
L += ["* shunt gate preset, a diode copy of the shunt at the normal holdup"]
L += [mos("xcopy_switch", "copy_src", "preset_b", "VDD", "VDD", P, 0.15, 2, "switch"),
      mos("xcopy_source", "copy", "VBP", "copy_src", "VDD", P, 2, 2, "matched to xhold", m=2),
      mos("xcopy", "copy", "copy", "VSS", "VSS", N, 0.5, 5, "matched to xshunt", m=8),
      mos("xpreset", "copy", "preset", "shunt_gate", "VSS", N, 0.15, 1, "switch")]
L += [""]
L += ["* compensation in 1 pf units"]
w = 22.2
for i in range(1, cfg["miller_units"] + 1):
    L += [f"xmiller_{i} shunt_gate VSN {CAP} w={w:g} l={w:g} $ " + ("miller unit" if i > 1 else f"{cfg['miller_units']} pf puts the unity gain near 0.26 mhz")]
for i in range(1, cfg["rail_units"] + 1):
    L += [f"xrail_{i} VSN VSS {CAP} w={w:g} l={w:g} $ " + ("rail unit" if i > 1 else f"{cfg['rail_units']} pf on vsn")]
L += [""]
L += ["* ready comparator, an unbalanced pair that trips about 50 mv below vnref"]
L += [mos("xcomp_source", "comp_sw", "VBP", "VDD", "VDD", P, 2, 2, "bias unit, im"),
      mos("xcomp_switch", "comp_tail", "q", "comp_sw", "VDD", P, 0.15, 1, "off once ready is set"),
      mos("xcomp_sense", "comp_mirror", "VSN", "comp_tail", "VDD", P + "_lvt", 1, 4, "lvt keeps the tail in saturation at 1.62 v"),
      mos("xcomp_ref", "comp_out", "VNREF", "comp_tail", "VDD", P + "_lvt", 1, 4, "four units, n vt ln 4 of offset", m=4),
      mos("xcomp_diode", "comp_mirror", "comp_mirror", "VSS", "VSS", N, 2, 1, "mirror"),
      mos("xcomp_load", "comp_out", "comp_mirror", "VSS", "VSS", N, 2, 1, "matched to xcomp_diode"),
      mos("xcomp_clear", "comp_out", "q", "VSS", "VSS", N, 0.15, 0.42, "minimum, holds the second stage off after ready"),
      mos("xgain", "set_b", "comp_out", "VSS", "VSS", N, 1, 1, "second stage"),
      mos("xgain_load", "set_b", "VBP", "VDD", "VDD", P, 2, 2, "bias unit, carries current only while tripping"),
      mos("xgain_hold", "set_b", "pd_b", "VDD", "VDD", P, LG, 0.42, "holds set_b high under pd")]
L += [""]
L += ["* arming",
      "* vsn and vnref both start at vss, where the comparator already reads tripped. vsn is",
      "* therefore held at vss until the sense side carries 2/3 of the tail, which happens once",
      "* vnref is about 80 mv up, and ready can set only after that."]
L += [mos("xarm_copy", "arm_b", "comp_mirror", "VSS", "VSS", N, 2, 1, "copy of the sense side current"),
      mos("xarm_top", "arm_1", "VBP", "VDD", "VDD", P, 2, 2, "two strings of three units give 2/3 of the tail", m=2),
      mos("xarm_middle", "arm_2", "VBP", "arm_1", "VDD", P, 2, 2, "series unit", m=2),
      mos("xarm_bottom", "arm_b", "VBP", "arm_2", "VDD", P, 2, 2, "series unit", m=2),
      mos("xarm_hold", "arm_b", "pd_b", "VDD", "VDD", P, LG, 0.42, "holds arm_b high under pd")]
L += [""]
L += ["* enable, charged by im/2 once im flows, so that the comparator has settled before",
      "* either latch can be set"]
L += [mos("xenable_1", "enable_1", "VBP", "VDD", "VDD", P, 2, 2, "two series units give im/2"),
      mos("xenable_2", "enable", "VBP", "enable_1", "VDD", P, 2, 2, "series unit"),
      mos("xenable_clear", "enable", "PD", "VSS", "VSS", N, 0.15, 0.42, "minimum, no current to carry"),
      f"xenable_cap enable VSS {CAP} w=5 l=5 $ 50 ff, about 0.1 us at im/2"]
L += [""]
L += ["* arm latch, cleared by pd and on power-up",
      "* both latches are set only through an nfet on enable, and their capacitors hold them",
      "* cleared while the supply is too low for the logic"]
L += inv("xarm_request", "arm_request", "arm_b")
L += [mos("xarmedb_pa", "armedb_mid", "arm_request", "VDD", "VDD", P, LG, 2, "strong pull-up"),
      mos("xarmedb_pb", "armed_b", "armed", "armedb_mid", "VDD", P, LG, 2, "strong pull-up"),
      mos("xarmedb_na", "armedb_low", "arm_request", "VSS", "VSS", N, LG, 2, "sets the latch"),
      mos("xarmedb_enable", "armed_b", "enable", "armedb_low", "VSS", N, LG, 2, "sets the latch"),
      mos("xarmedb_nb", "armed_b", "armed", "VSS", "VSS", N, 1, 0.42, "weak pull-down")]
L += latch_output("armed", "armed_b")
L += [""]
L += ["* go is high once armed and tripped"]
L += nor("xgo", "go", "set_b", "armed_b")
L += [""]
L += ["* ready latch, set by go or at once without ssen, cleared by pd and on power-up"]
L += [mos("xqb_pa", "qb_1", "go", "VDD", "VDD", P, LG, 3, "strong pull-up"),
      mos("xqb_pb", "qb_2", "ssen_b", "qb_1", "VDD", P, LG, 3, "strong pull-up"),
      mos("xqb_pc", "q_b", "q", "qb_2", "VDD", P, LG, 3, "strong pull-up"),
      mos("xqb_na", "qb_low", "go", "VSS", "VSS", N, LG, 2, "sets the latch"),
      mos("xqb_enable", "q_b", "enable", "qb_low", "VSS", N, LG, 2, "sets the latch"),
      mos("xqb_nb", "q_b", "ssen_b", "VSS", "VSS", N, 1, 0.42, "weak pull-down"),
      mos("xqb_nc", "q_b", "q", "VSS", "VSS", N, 1, 0.42, "weak pull-down")]
L += latch_output("q", "q_b")
L += [""]
L += ["* output buffer"]
L += inv("xready_inv", "ready_b", "q")
L += [mos("xready_p", "READY", "ready_b", "VDD", "VDD", P, LG, 2, "drives the wire to the master"),
      mos("xready_n", "READY", "ready_b", "VSS", "VSS", N, LG, 1, "drives the wire to the master")]
L += [""]
L += ["* wire loads",
      "cw_shunt_gate shunt_gate VSS 5f",
      "cw_copy copy VSS 2f",
      ".ends hb_reg"]
write(__file__, L)
