# ----------------------------------------------------------------------
# deck.py               Deck pieces shared by the command benches
# ----------------------------------------------------------------------

from model.fit import TAPS, code_bits

TAP_NAMES = ["c%d" % k for k in range(TAPS)]
CODE_BUSES = TAP_NAMES + ["t", "s"]

SUPPLIES = """
* supplies and bench reference
vvcc   vcc   0 {vdd}
vvdig  vdig  0 {vdig}
vbench bench 0 {vdd}
iiref  bench iref 100u
"""

CONTROL_OHMS = "1k"


def title(name):
    return "%s\n" % name


def includes(header, netlist, *extra):
    lines = [".include %s" % header, ".include %s" % netlist]
    lines += [".include %s" % path for path in extra]
    return "\n".join(lines) + "\n"


def driver(ac=True, diff_dc=0.0, node_p="in_p", node_n="in_n"):
    """Differential driver through 50 ohm per side at VCC - 0.3 V common mode."""
    ac_p = " ac 0.5" if ac else ""
    ac_n = " ac 0.5 180" if ac else ""
    half = diff_dc / 2
    return """
* driver, 50 ohm a side
vsrc_p src_p 0 dc {{vdd-0.3+({half})}}{ac_p}
vsrc_n src_n 0 dc {{vdd-0.3-({half})}}{ac_n}
rsrc_p src_p {p} 50
rsrc_n src_n {n} 50
""".format(half=half, ac_p=ac_p, ac_n=ac_n, p=node_p, n=node_n)


def code_sources(prefix, code):
    """Six DC sources at logic levels holding one sign-magnitude code.

    Each drives its pin through 1 kohm, so a code altered during a
    transient arrives with an edge instead of an ideal step.
    """
    lines = []
    for bit, value in zip(range(5, -1, -1), code_bits(code)):
        level = "{vdig}" if value else "0"
        lines.append("v%s_%d %s_%d_src 0 dc %s" % (prefix, bit, prefix, bit, level))
        lines.append("r%s_%d %s_%d_src %s_%d %s" % (prefix, bit, prefix, bit, prefix, bit, CONTROL_OHMS))
    return "\n".join(lines) + "\n"


def alter_code(prefix, code, vdig):
    """Control lines that set a held code to a new value."""
    lines = []
    for bit, value in zip(range(5, -1, -1), code_bits(code)):
        lines.append("alter v%s_%d dc=%g" % (prefix, bit, vdig if value else 0.0))
    return "\n".join(lines) + "\n"


def code_ports(prefix):
    return " ".join("%s_%d" % (prefix, bit) for bit in range(5, -1, -1))


def core(codes, trim=0, pd="0", swap="0", strobe="0", test=0):
    """Whole core with held codes, its output on the limiting-amplifier load."""
    text = "\n* codes held at logic levels\n"
    for name, code in zip(TAP_NAMES, codes):
        text += code_sources(name, code)
    text += code_sources("t", trim)
    text += code_sources("s", test)
    text += """
* controls, each through 1 kohm
vpd    pd_src     0 dc {pd}
vswap  swap_src   0 dc {swap}
vclk   strobe_src 0 dc {strobe}
rpd    pd_src     pd     {ohms}
rswap  swap_src   swap   {ohms}
rclk   strobe_src strobe {ohms}

xcore in_p in_n out_p out_n iref pd
+ {ports}
+ swap strobe cmp_q vcc vdig 0 equalizer_core
vload vload 0 {{vdd}}
xload out_p out_n vload 0 limamp_load
""".format(pd=pd, swap=swap, strobe=strobe, ohms=CONTROL_OHMS,
           ports="\n+ ".join(code_ports(name) for name in CODE_BUSES))
    return text
