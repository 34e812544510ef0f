# Deliberate test bug: a tap load on a copy of the routed GDS

import sys

import klayout.db as db

METAL4 = (50, 0)


def say(text):
    print(f"load tap: {text}", flush=True)


def high_run(dump_path):
    """Box of ring B's tap run on Metal4 that lies highest, in dbu."""
    with open(dump_path) as dump:
        lines = dump.read().splitlines()
    if not lines or not lines[0].startswith("template dump "):
        raise ValueError(f"{dump_path} is not a template dump")
    runs = []
    for line in lines:
        words = line.split()
        if words[:4] != ["shape", "ring_b_tap", "special", "Metal4"] or words[-1] != "wire":
            continue
        x1, y1, x2, y2 = (int(word) for word in words[4:8])
        if x2 - x1 > y2 - y1:
            runs.append((y2, x1, y1, x2))
    if not runs:
        raise ValueError(f"{dump_path} has no horizontal Metal4 wire of ring_b_tap")
    top, x1, y1, x2 = max(runs)
    return x1, y1, x2, top


def main(arguments):
    """Draw one unconnected Metal4 wire beside ring B's tap.

    Run as $PYTHON_EXE tests/rings/load_tap.py BLOCK.gds DUMP.txt OUT.gds,
    for tests/rings/test_ring_layout_fault.tcl only. The wire is 2 um long,
    0.30 um above the left end of the high run of ring B's tap, the
    highest horizontal Metal4 wire of ring_b_tap in the template dump, so
    that ring B's tap carries more capacitance than ring A's.
    """
    if len(arguments) != 3:
        raise ValueError("usage: load_tap.py BLOCK.gds DUMP.txt OUT.gds")
    source, dump_path, target = arguments
    x1, y1, x2, y2 = high_run(dump_path)

    # Wire 0.30 um above the run's left end, in nm of the dump
    x2 = x1 + 2000
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    scale = 0.001 / layout.dbu
    box = db.Box(round(x1 * scale), round((y2 + 300) * scale), round(x2 * scale), round((y2 + 500) * scale))
    top.shapes(layout.layer(*METAL4)).insert(box)
    layout.write(target)
    say(f"Metal4 {x1 / 1000:.3f} {(y2 + 300) / 1000:.3f} {x2 / 1000:.3f} {(y2 + 500) / 1000:.3f} um beside ring B's tap, in {target}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as problem:
        print(f"load tap: cannot run: {problem}", flush=True)
        sys.exit(2)
