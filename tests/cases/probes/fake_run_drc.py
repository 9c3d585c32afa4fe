# ==============================================================
#  fake_run_drc.py  Stand-in for the kit's run_drc.py in tests
# ==============================================================

import argparse
import os
import shutil
import sys
from xml.etree import ElementTree

parser = argparse.ArgumentParser()
parser.add_argument("--path")
parser.add_argument("--topcell")
parser.add_argument("--run_dir")
parser.add_argument("--mp")
parser.add_argument("--no_density", action="store_true")
args = parser.parse_args()

# behaviour set by the test
code    = int(os.environ.get("LUGS_FAKE_EXIT", "1"))
report  = os.environ.get("LUGS_FAKE_REPORT", "")
verdict = os.environ.get("LUGS_FAKE_VERDICT", "violations")
log     = os.environ.get("LUGS_FAKE_LOG", "complete")
failure = os.environ.get("LUGS_FAKE_PART_FAILS", "")

# --------------------------------------------------------------
#  Run folder
# --------------------------------------------------------------

os.makedirs(args.run_dir, exist_ok=True)
stem = os.path.splitext(os.path.basename(args.path))[0]
if log != "none":
    with open(os.path.join(args.run_dir, f"{stem}_{args.topcell}_sg13g2_maximal.log"), "w") as handle:
        handle.write("Executing rule M1.d\n")
        if log == "complete":
            handle.write("KLayout DRC run for maximum ruleSet completed in 0.1 seconds\n")
if report:
    shutil.copy(report, os.path.join(args.run_dir, f"{stem}_{args.topcell}_full.lyrdb"))

# --------------------------------------------------------------
#  Log lines as run_drc.py writes them
# --------------------------------------------------------------

if failure:
    print("sg13g2_maximal generated an exception: Command 'klayout -b' returned non-zero exit status 1.",
          file=sys.stderr)
if verdict == "violations":
    claimed = set()
    if report:
        root = ElementTree.parse(report).getroot()
        claimed = {item.find("category").text.replace("'", "") for item in root.iter("item")}
    claimed |= set(filter(None, os.environ.get("LUGS_FAKE_CLAIM", "").split(",")))
    print("ERROR   | --- KLayout DRC Check Failed: Violations were detected in the layout. ---", file=sys.stderr)
    print(f"ERROR   | Violated rules are : {claimed}", file=sys.stderr)
elif verdict == "clean":
    print("INFO    | --- KLayout DRC Check Passed: No DRC violations detected in the layout. ---", file=sys.stderr)
sys.exit(code)
