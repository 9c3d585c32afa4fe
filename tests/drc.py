# ==============================================================
#  drc.py  Runs the kit's KLayout DRC and reads its markers
# ==============================================================

import glob
import os
import subprocess
import sys

RUN_DRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")


class DrcError(RuntimeError):
    pass


def run(gds, top, folder, cores=2):
    command = [sys.executable, RUN_DRC, f"--path={gds}", f"--topcell={top}", f"--run_dir={folder}",
               "--no_density", f"--mp={cores}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=1200)
    if result.returncode != 0:
        raise DrcError(f"run_drc.py exited {result.returncode}: {result.stderr[-2000:]}")
    return markers(folder)


def markers(folder):
    import klayout.rdb as rdb
    reports = glob.glob(os.path.join(folder, "*_full.lyrdb"))
    if len(reports) != 1:
        raise DrcError(f"{folder} holds {len(reports)} full DRC reports, not one")
    database = rdb.ReportDatabase()
    database.load(reports[0])
    if database.num_items() and not any(True for _ in database.each_category()):
        raise DrcError(f"{reports[0]} has items but no rule categories")
    found = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        for value in item.each_value():
            found.append((rule, str(value)))
    return found
