# ==============================================================
#  usage.py  Row cells used by the mapped block netlist
# ==============================================================

import argparse
import re
import sys

from lugs.recipes import RECIPES

# Fill cells are placed by the router's filler step, after this check.
PLACED_LATER = {name: "fill, placed after detailed placement"
                for name, recipe in RECIPES.items() if not recipe.logic}

INSTANCE = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}


class UsageError(Exception):
    pass


def closes_at_end(statement):
    """True when the first bracket closes on the statement's last character."""
    depth = 0
    opened = False
    for index, character in enumerate(statement):
        if character == "(":
            depth += 1
            opened = True
        elif character == ")":
            depth -= 1
            if depth == 0 and opened:
                return index == len(statement) - 1
    return False


def cell_counts(path, top):
    """Instances per cell type in the module named top."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise UsageError(f"no netlist {path}") from None

    match = re.search(rf"^\s*module\s+{re.escape(top)}\b(.*?)^\s*endmodule\b", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise UsageError(f"{path} has no module {top}")

    counts = {}
    body = re.sub(r"/\*.*?\*/|//[^\n]*", "", match.group(1), flags=re.DOTALL)
    for statement in body.split(";")[1:]:
        statement = statement.strip()
        if not statement:
            continue
        word = statement.split()[0]
        if word in KEYWORDS:
            continue
        instance = INSTANCE.match(statement)
        if not instance or not closes_at_end(statement):
            raise UsageError(f"{path}: unreadable statement '{' '.join(statement.split())[:60]}'")
        counts[instance.group(1)] = counts.get(instance.group(1), 0) + 1
    return counts


def judge(counts):
    """Lines of the report and whether every row cell is used."""
    lines = []
    passed = True
    for name in RECIPES:
        if name in PLACED_LATER:
            lines.append(f"usage  {name:<14} later      {PLACED_LATER[name]}")
        elif counts.get(name, 0):
            lines.append(f"usage  {name:<14} used       {counts[name]} instances")
        else:
            lines.append(f"usage  {name:<14} MISSING    not in the mapped netlist")
            passed = False
    for name in sorted(set(counts) - set(RECIPES)):
        lines.append(f"usage  {name:<14} FOREIGN    {counts[name]} instances of a cell that LUGS does not draw")
        passed = False
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.usage")
    parser.add_argument("netlist")
    parser.add_argument("--top", default="secded")
    args = parser.parse_args(argv)

    try:
        counts = cell_counts(args.netlist, args.top)
    except UsageError as error:
        print(f"usage FAIL, {error}")
        return 1
    lines, passed = judge(counts)
    print("\n".join(lines))
    print("usage PASS, every row cell is used" if passed else "usage FAIL, a row cell is missing or foreign")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
