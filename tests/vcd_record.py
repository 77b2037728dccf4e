# ----------------------------------------------------------------------
# vcd_record.py  Counter records in ngspice's eprvcd form, for tests
# ----------------------------------------------------------------------

PERIOD = 10_000_000          # clock period in fs


def record(bits, frame_cycles=None, lead=20, tail=4, sdo_override=None):
    """VCD text of a counter shifting out `bits`, one a clock, after `lead` idle cycles.

    sdo and frame change a little after each rising clock edge, as the
    counter's do. frame stays high for frame_cycles (len(bits) unless given).
    """
    frame_cycles = len(bits) if frame_cycles is None else frame_cycles
    lines = [
        "$date today $end", "$version ngspice 45 $end", "$timescale 1 fs $end",
        "$var wire 1 ! counter_clk $end", "$var wire 1 \" counter_sdo $end",
        "$var wire 1 # counter_frame $end", "$enddefinitions $end",
        "$dumpvars", "0!", "0\"", "0#", "$end",
    ]
    for cycle in range(lead + max(len(bits), frame_cycles) + tail):
        rise = cycle * PERIOD + PERIOD // 2
        lines += [f"#{rise}", "1!", f"#{rise + 2000}"]
        index = cycle - lead
        lines.append("1#" if 0 <= index < frame_cycles else "0#")
        value = bits[index] if 0 <= index < len(bits) else "0"
        if sdo_override and index in sdo_override:
            value = sdo_override[index]
        lines.append(f"{value}\"")
        lines += [f"#{rise + PERIOD // 2}", "0!"]
    return "\n".join(lines) + "\n"
