# Image check tests
#
# Usage: python test_check_image.py GDS_DIR CASE_DIR WORK_DIR
#
# Runs the check on the built cells, then on damaged copies described
# by the case files. A case says whether the check must pass or fail.

import glob
import os
import shutil
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
CHECK = os.path.join(HERE, "..", "..", "layout", "check_image.py")


def run_check(gds_dir, cell):
    result = subprocess.run([sys.executable, CHECK, gds_dir, cell],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def parse_case(path):
    case = {"edits": []}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "cell" and len(words) == 2:
                case["cell"] = words[1]
            elif words[0] in ("add", "remove") and len(words) == 6:
                layer, datatype = (int(part) for part in words[1].split("/"))
                box = tuple(float(value) for value in words[2:])
                case["edits"].append((words[0], (layer, datatype), box))
            elif words[0] in ("garble", "no_image") and len(words) == 1:
                case["edits"].append((words[0], None, None))
            elif words[0] == "expect" and len(words) == 2 and words[1] in ("pass", "fail"):
                case["expect"] = words[1]
            else:
                raise SystemExit(f"{path}:{number}: cannot read '{line.strip()}'")
    if "cell" not in case or "expect" not in case:
        raise SystemExit(f"{path}: needs a cell and an expect line")
    return case


def apply_case(case, gds_dir, work_dir):
    cell = case["cell"]
    shutil.rmtree(work_dir, ignore_errors=True)
    os.makedirs(work_dir)
    for path in glob.glob(os.path.join(gds_dir, "*.gds")):
        shutil.copy(path, work_dir)
    target = os.path.join(work_dir, f"{cell}.gds")

    for kind, layer, box in case["edits"]:
        if kind == "garble":
            with open(target, "r+b") as handle:
                handle.seek(0)
                handle.write(b"this is not a GDS stream" * 4)
            continue
        if kind == "no_image":
            for path in glob.glob(os.path.join(work_dir, "sr_image_*.gds")):
                os.remove(path)
            continue
        layout = db.Layout()
        layout.read(target)
        top = layout.top_cell()
        index = layout.layer(*layer)
        shape = db.Region(db.DBox(*box).to_itype(layout.dbu))
        if kind == "add":
            top.shapes(index).insert(shape)
        else:
            remaining = db.Region(top.shapes(index)) - shape
            top.shapes(index).clear()
            top.shapes(index).insert(remaining)
        layout.write(target)


def main(arguments):
    gds_dir, case_dir, work_dir = arguments
    failures = 0

    # Built cells
    for path in sorted(glob.glob(os.path.join(gds_dir, "sr_*.gds"))):
        cell = os.path.basename(path)[:-4]
        if cell.startswith("sr_image_"):
            continue
        code, output = run_check(gds_dir, cell)
        status = "pass" if code == 0 else "FAIL"
        print(f"test_check_image: {status} built {cell}")
        if code != 0:
            print(output)
            failures += 1

    # Damaged copies
    for path in sorted(glob.glob(os.path.join(case_dir, "*.txt"))):
        name = os.path.basename(path)[:-4]
        case = parse_case(path)
        apply_case(case, gds_dir, os.path.join(work_dir, name))
        code, output = run_check(os.path.join(work_dir, name), case["cell"])
        outcome = "pass" if code == 0 else "fail"
        status = "pass" if outcome == case["expect"] else "FAIL"
        print(f"test_check_image: {status} case {name}: check gave {outcome}, expected {case['expect']}")
        if status == "FAIL":
            print(output)
            failures += 1

    print(f"test_check_image: {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: test_check_image.py GDS_DIR CASE_DIR WORK_DIR")
    sys.exit(main(sys.argv[1:]))
