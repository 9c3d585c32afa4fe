# ==============================================================
#  __init__.py  Gate-level simulation against extracted netlists
# ==============================================================


class GatesimError(RuntimeError):
    pass
