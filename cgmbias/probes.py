"""Probe nets of the core pair, the clock generator and the ready logic"""

# Every net listed here is labelled at the cgm_corepair level, so it keeps its
# name in the flat extraction. Benches reach the pair through these nets only.
PAIR_CELL = "cgm_corepair"
PAIR_PATH = "xdut.xpair"

NETS = (
    "src_a", "gate_n_a", "gate_p_a", "top1_a", "top2_a", "detect_a",
    "src_b", "gate_n_b", "gate_p_b", "top1_b", "top2_b", "detect_b",
)

# plates of core A's array, then core B's
ARRAY_A = ("top1_a", "top2_a")
ARRAY_B = ("top1_b", "top2_b")

# nodes held at zero while the array is measured; gate_n is held too, because
# left floating its varactor can reach the model's cosh limit in a mismatch sample
HELD = ("src_a", "src_b", "gate_n_a", "gate_n_b")

def path(net):
    if net not in NETS:
        raise KeyError(f"{net} is not in the probe table of {PAIR_CELL}")
    return f"{PAIR_PATH}.{net}"


def voltage(net):
    return f"v({path(net)})"


# Devices of core A on the schematic only: an extracted pair renumbers its
# devices, so these paths exist only while cgm_core is simulated from xschem.
CORE_A = "xcore_a"


def device(name, model, quantity):
    """An operating-point quantity of one device of core A's schematic."""
    return f"@m.{PAIR_PATH}.{CORE_A}.x{name}.msky130_fd_pr__{model}[{quantity}]"

# ready logic at the top level: its output pin, the inputs of its one reset,
# and the threshold of its input bridges (benches/ready_cosim.spice)
READY = "v(ready)"
RESET_INPUTS = tuple(f"v(xdut.{net})" for net in ("en_buf", "clock_good", "started_a", "started_b"))
LOGIC_THRESHOLD = 0.81

# clock-loss timers of the clock generator, which a running clock holds at vss
CLOCK_PATH = "xdut.xclock"
CLOCK_TIMERS = ("low_timer", "high_timer")


def clock_path(net):
    return f"{CLOCK_PATH}.{net}"
