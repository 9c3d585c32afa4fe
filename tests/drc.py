# ==============================================================
#  drc.py  Runs the kit's KLayout DRC and reads its markers
# ==============================================================

from lugs import probes


class DrcError(RuntimeError):
    pass


# The probe reader judges the run: a non-zero exit without its
# marker verdict, a failed part, a part without its log and a
# missing, empty or garbled report all fail. There is no time-out,
# since a hung run is stopped by CI's own limit. The kit reports a
# marker in the cell that holds it, so markers of any cell count.
def run(gds, top, folder, cores=2, runner=probes.RUN_DRC):
    try:
        _, markers = probes.run_drc(gds, folder, runner, cores, top, own_cell=False)
    except probes.ProbeError as error:
        raise DrcError(str(error)) from None
    return [(marker.rule, marker.box) for marker in markers]
