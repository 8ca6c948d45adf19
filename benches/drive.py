#!/usr/bin/env python3
# hatsense whole-macro drivers

import argparse
import sys

PERIOD = 1e-6
EDGE = 1e-9
# first rising clock edge, after the supply ramp
FIRST_EDGE = 2e-6
# rst_int and chop move this long after a rising clock edge, like hs_decim's flops
LOGIC_DELAY = 0.5e-9
# breakpoints every GRID_STEP for GRID_SPAN after each clock edge, and every
# two steps from there to GRID_SPAN_DECISION after a rising edge. The longer
# span covers the quantizer's decision, which the drawn quantizer takes 33 ns
# to 38 ns after the edge at tt and up to 55 ns at slow_cold.
GRID_STEP = 0.5e-9
GRID_SPAN = 24e-9
GRID_SPAN_DECISION = 64e-9


def clock_edges(cycles, first=FIRST_EDGE):
    """Rising and falling edge start times of every clock cycle."""
    edges = []
    for cycle in range(cycles):
        rise = first + cycle * PERIOD
        edges.append((rise, True))
        edges.append((rise + PERIOD / 2, False))
    return edges


def clock_points(cycles, first=FIRST_EDGE):
    """Every corner of the clock, so that no edge loses its breakpoint."""
    points = [(0.0, 0.0)]
    for start, rising in clock_edges(cycles, first):
        low, high = (0.0, 1.0) if rising else (1.0, 0.0)
        points.append((start, low))
        points.append((start + EDGE, high))
    return points


def step_points(cycle_high_from, cycle_low_from, start_high):
    """A logic level that steps at the given cycles, LOGIC_DELAY after the edge."""
    points = [(0.0, 1.0 if start_high else 0.0)]
    for cycle, level in ((cycle_high_from, 1.0), (cycle_low_from, 0.0)):
        if cycle is None:
            continue
        start = FIRST_EDGE + cycle * PERIOD + LOGIC_DELAY
        points.append((start, 1.0 - level))
        points.append((start + EDGE, level))
    return sorted(points)


def grid_points(cycles, first=FIRST_EDGE, offset=0.0, step=GRID_STEP, dense=()):
    """Breakpoints after each clock edge, alternating 0 and 1 mV, moved late by offset.

    A step of zero gives no breakpoints after the edges. Each entry of dense,
    (centre, half width, step), adds breakpoints around one time as well.
    """
    times = set()
    if step:
        near = int(round(GRID_SPAN / step))
        far = int(round((GRID_SPAN_DECISION - GRID_SPAN) / (2 * step)))
        for start, rising in clock_edges(cycles, first):
            times.update(round(start + offset + index * step, 15) for index in range(near + 1))
            if rising:
                times.update(round(start + offset + GRID_SPAN + index * 2 * step, 15)
                             for index in range(1, far + 1))
    for centre, half_width, dense_step in dense:
        count = int(round(2 * half_width / dense_step))
        times.update(round(centre - half_width + index * dense_step, 15)
                     for index in range(count + 1))
    points = [(0.0, 0.0)]
    level = 0.0
    for time in sorted(moment for moment in times if moment > 0):
        level = 1e-3 - level
        points.append((time, level))
    return points


def level_at(points, time):
    """Value of a PWL list at a time, held after its last point."""
    before = points[0]
    for point in points:
        if point[0] > time:
            span = point[0] - before[0]
            fraction = (time - before[0]) / span if span > 0 else 1.0
            return before[1] + fraction * (point[1] - before[1])
        before = point
    return before[1]


def window(points, start, stop):
    """The part of a PWL list from start to stop, shifted to begin at zero."""
    inside = [(time - start, value) for time, value in points if start < time < stop]
    return ([(0.0, level_at(points, start))] + inside
            + [(stop - start, level_at(points, stop))])


def pwl(name, plus, minus, points, scale):
    """One PWL source, four points a line."""
    words = []
    for time, value in points:
        if scale and value:
            text = f"{{{scale}}}" if value == 1 else f"{{{scale}*{value:g}}}"
        else:
            text = f"{value:g}"
        words.append(f"{time * 1e9:.4f}n {text}")
    lines = [f"{name} {plus} {minus} PWL("]
    for index in range(0, len(words), 4):
        lines.append("+ " + " ".join(words[index:index + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def subcircuit(cycles, settle, flip, start=0.0, stop=None, grid_offset=0.0, grid_step=GRID_STEP,
               dense=()):
    """The driver subcircuit of one run, or of the part of it from start to stop."""
    # The conversion's own cycle 0 keeps rst_int high, as after hs_decim's wait
    total = settle + cycles
    if stop is None:
        stop = FIRST_EDGE + total * PERIOD
    reset = step_points(None, settle + 1, True)
    chop = step_points(settle + flip if flip is not None else None, None, False)
    sources = [("vclk", "clk_src", clock_points(total), "vdd"),
               ("vrst", "rst_src", reset, "vdd"),
               ("vchop", "chop_src", chop, "vdd"),
               ("vgrid", "grid", grid_points(total, offset=grid_offset, step=grid_step, dense=dense),
                None)]
    out = [
        f"* hatsense drivers, {settle} settling cycles and {cycles} converting cycles,"
        f" {start * 1e6:g} us to {stop * 1e6:g} us",
        "* Written by benches/drive.py, do not edit.",
        "",
        ".subckt macro_drive VDD VSS clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0",
    ]
    for name, node, points, scale in sources:
        if name == "vgrid":
            out += ["", "* breakpoint grid, tied to nothing but its resistor"]
        out.append(pwl(name, node, "VSS", window(points, start, stop), scale))
    out += [
        "rgrid grid VSS 1meg",
        "",
        "* source impedance and real edges",
        "xrclk clk_src clk_r VSS rppd w=0.5u l=1.8u m=1 b=0",
        "xrrst rst_src rst_r VSS rppd w=0.5u l=1.8u m=1 b=0",
        "xrchop chop_src chop_r VSS rppd w=0.5u l=1.8u m=1 b=0",
        "xclk1 clk_b clk_r VDD VSS sg13g2_inv_1",
        "xclk2 clk clk_b VDD VSS sg13g2_inv_2",
        "xrst1 rst_b rst_r VDD VSS sg13g2_inv_1",
        "xrst2 rst_int rst_b VDD VSS sg13g2_inv_1",
        "xchop1 chop_b chop_r VDD VSS sg13g2_inv_1",
        "xchop2 chop chop_b VDD VSS sg13g2_inv_1",
        "",
        "* trim code 32",
        "xtie5 trim5 VDD VSS sg13g2_tiehi",
    ]
    for bit in range(4, -1, -1):
        out.append(f"xtie{bit} trim{bit} VDD VSS sg13g2_tielo")
    out.append(".ends macro_drive")
    return "\n".join(out) + "\n"


# Decisions of the stand-in quantizer: an output rises this long after the
# rising clock edge, like the drawn quantizer at slow_cold, and falls this long
# after the falling edge, once ph2 has reset the real one
DECISION_DELAY = 45e-9
DECISION_RESET = 12e-9


def decision_points(decisions, wanted):
    """Level of one stand-in quantizer output, high in the cycles whose decision is wanted."""
    points = [(0.0, 0.0)]
    for cycle, decision in enumerate(decisions):
        if decision != wanted:
            continue
        rise = FIRST_EDGE + cycle * PERIOD + DECISION_DELAY
        fall = FIRST_EDGE + (cycle + 0.5) * PERIOD + DECISION_RESET
        points += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
    return points


def forced_quantizer(decisions, start=0.0, stop=None):
    """A stand-in for hs_quant whose decision in each cycle is given, 1 for vint above vq.

    Its outputs come from kit inverters through a kit resistor, and its clock
    input carries about the clock load of the drawn quantizer.
    """
    if stop is None:
        stop = FIRST_EDGE + len(decisions) * PERIOD
    out = [
        f"* hatsense stand-in quantizer, {len(decisions)} decisions, {start * 1e6:g} us to {stop * 1e6:g} us",
        "* Written by benches/drive.py, do not edit.",
        "",
        ".subckt forced_quant VDD VSS vbp vint vq clk_q qa qb",
        pwl("vqa", "qa_src", "VSS", window(decision_points(decisions, 1), start, stop), "vdd"),
        pwl("vqb", "qb_src", "VSS", window(decision_points(decisions, 0), start, stop), "vdd"),
        "xrqa qa_src qa_r VSS rppd w=0.5u l=1.8u m=1 b=0",
        "xrqb qb_src qb_r VSS rppd w=0.5u l=1.8u m=1 b=0",
        "xqa1 qa_b qa_r VDD VSS sg13g2_inv_1",
        "xqa2 qa qa_b VDD VSS sg13g2_inv_1",
        "xqb1 qb_b qb_r VDD VSS sg13g2_inv_1",
        "xqb2 qb qb_b VDD VSS sg13g2_inv_1",
        "cclkq clk_q VSS 10f",
        ".ends forced_quant",
    ]
    return "\n".join(out) + "\n"


def clock_subcircuit(cycles, first):
    """A clock alone, for block benches that drive their other inputs."""
    out = [
        f"* hatsense clock, {cycles} cycles from {first * 1e6:g} us",
        "* Written by benches/drive.py, do not edit.",
        "",
        ".subckt clock_drive VDD VSS clk",
        pwl("vclk", "clk_src", "VSS", clock_points(cycles, first), "vdd"),
        "",
        "* breakpoint grid, tied to nothing but its resistor",
        pwl("vgrid", "grid", "VSS", grid_points(cycles, first), None),
        "rgrid grid VSS 1meg",
        "",
        "* source impedance and real edges",
        "xrclk clk_src clk_r VSS rppd w=0.5u l=1.8u m=1 b=0",
        "xclk1 clk_b clk_r VDD VSS sg13g2_inv_1",
        "xclk2 clk clk_b VDD VSS sg13g2_inv_2",
        ".ends clock_drive",
    ]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the drivers of a whole-macro transient.")
    parser.add_argument("--cycles", type=int, required=True, help="converting cycles")
    parser.add_argument("--settle", type=int, default=4,
                        help="cycles with the integrator held in reset before the conversion")
    parser.add_argument("--flip", type=int, help="converting cycle at which chop rises")
    parser.add_argument("--clock-only", action="store_true",
                        help="write the clock alone, its first edge at --first-edge")
    parser.add_argument("--first-edge", type=float, default=FIRST_EDGE * 1e6, help="us")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.cycles < 1 or args.settle < 0:
        parser.error("cycles must be positive and settle not negative")
    if args.flip is not None and not 0 < args.flip < args.cycles:
        parser.error("flip must lie inside the conversion")
    if args.clock_only:
        text = clock_subcircuit(args.cycles, args.first_edge * 1e-6)
    else:
        text = subcircuit(args.cycles, args.settle, args.flip)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"drive: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
