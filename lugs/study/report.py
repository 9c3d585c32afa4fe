# ==============================================================
#  report.py  Study tables of doc/hardening from the bench records
# ==============================================================

import argparse
import json
import os
import sys

from lugs.study import search, spacing, strike as bench
from lugs.study.kit import KIT_CELLS
from lugs.study.__main__ import RECORDS, commit

CELLS   = (*KIT_CELLS, "lugs_tie")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
OUT     = "doc/hardening"


class ReportError(RuntimeError):
    pass


def read_records(folder=RECORDS):
    records = {}
    for corner in CORNERS:
        for cell in CELLS:
            path = os.path.join(folder, corner, f"{cell}.json")
            try:
                with open(path) as handle:
                    records[(corner, cell)] = json.load(handle)
            except (OSError, ValueError) as error:
                raise ReportError(f"no readable study record {path}: {error}") from None
    return records


# --------------------------------------------------------------
#  Rows of one cell and corner
# --------------------------------------------------------------
# Inner nodes are named apart by each netlist, so a kit node is
# paired with the LUGS node that is struck in the same states and
# senses. The output keeps its pin name in both.

def strikes(netlist):
    return {(node["name"], strike["state"], strike["sense"]): strike
            for node in netlist["nodes"] for strike in node["strikes"]}


def signature(node):
    return frozenset((strike["state"], strike["sense"]) for strike in node["strikes"])


def pairing(lugs, kit):
    kit_by_signature = {}
    for node in kit["nodes"]:
        kit_by_signature.setdefault(signature(node), []).append(node["name"])
    paired = {}
    for node in lugs["nodes"]:
        names = [name for name in kit_by_signature.get(signature(node), []) if name not in paired.values()]
        if node["name"] in names:
            paired[node["name"]] = node["name"]
        elif len(names) == 1:
            paired[node["name"]] = names[0]
    return paired


def is_masked_miss(strike):
    return strike["charge"] is None and strike.get("masked", False) and strike["reason"] == search.MASKED


def charge_text(strike):
    if strike is None:
        return "not struck"
    if is_masked_miss(strike):
        return f"{strike['reason']}, output moved {strike['swing']:.3f} V at the top"
    if strike["charge"] is None:
        return f"miss, {strike['reason']}"
    if strike.get("masked", False):
        return f"{strike['charge']:.2f}, masked"
    return f"{strike['charge']:.2f}"


def least_text(netlist):
    found = [strike for strike in strikes(netlist).values() if strike["charge"] is not None]
    return f"{min(strike['charge'] for strike in found):.2f}" if found else "none"


def cell_table(record):
    netlists = {netlist["label"]: netlist for netlist in record["netlists"]}
    lugs = netlists["lugs"]
    unringed, kit = netlists.get("unringed"), netlists.get("kit")
    inputs = " ".join(lugs["inputs"]) or "none"
    columns = ["node", f"state ({inputs})", "strike", "LUGS (fC)"]
    if kit:
        columns += ["unringed (fC)", "kit node", "kit (fC)"]

    rows = []
    own = strikes(lugs)
    other = strikes(unringed) if unringed else {}
    theirs = strikes(kit) if kit else {}
    paired = pairing(lugs, kit) if kit else {}
    used = set()
    for (name, state, sense), strike in own.items():
        row = [name, state, f"{sense}-diffusion", charge_text(strike)]
        if kit:
            kit_name = paired.get(name)
            key = (kit_name, state, sense)
            used.add(key)
            row += [charge_text(other.get((name, state, sense))), kit_name or "none",
                    charge_text(theirs.get(key))]
        rows.append(row)
    for (name, state, sense), strike in theirs.items():
        if (name, state, sense) not in used:
            rows.append(["none", state, f"{sense}-diffusion", "not struck", "not struck", name, charge_text(strike)])
    for node in lugs["nodes"]:
        if not node["strikes"]:
            rows.append([node["name"], "every", "none", node["reason"]] + (["", "", ""] if kit else []))
    least = ["least", "", "", least_text(lugs)]
    if kit:
        least += [least_text(unringed), "", least_text(kit)]
    rows.append(least)
    return columns, rows


def list_table(columns, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [columns] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines.extend(f"     - {value}".rstrip() for value in row[1:])
    return lines


def misses(records):
    found = []
    for (corner, cell), record in records.items():
        for netlist in record["netlists"]:
            for (name, state, sense), strike in strikes(netlist).items():
                if strike["charge"] is None:
                    found.append(f"{corner}, {netlist['label']} {netlist['cell']}, node {name}, "
                                 f"state {state}, {sense}-strike: {strike['reason']}")
    return found


# --------------------------------------------------------------
#  Page
# --------------------------------------------------------------

def page(records):
    commits = sorted({record["commit"] for record in records.values()})
    lines = [".. ==============================================================",
             "..  critical_charge.rst  Generated by python3 -m lugs.study.report",
             ".. ==============================================================",
             "",
             f"The figures below come from the study benches of ``signoff run signoff/lugs.toml`` at commit "
             f"{', '.join(commits)}, read from the records in {RECORDS}.",
             ""]
    summary = []
    for cell in CELLS:
        for corner in CORNERS:
            netlists = {netlist["label"]: netlist for netlist in records[(corner, cell)]["netlists"]}
            texts = [least_text(netlists[label]) if label in netlists else "no netlist"
                     for label in ("lugs", "unringed", "kit")]
            ratio = (f"{float(texts[0]) / float(texts[2]):.3f}"
                     if "kit" in netlists and "none" not in (texts[0], texts[2]) else "none")
            counts = []
            for label in ("lugs", "kit"):
                found = list(strikes(netlists[label]).values()) if label in netlists else []
                masked = sum(1 for strike in found if is_masked_miss(strike))
                missed = sum(1 for strike in found if strike["charge"] is None) - masked
                counts.append(f"{missed} and {masked}" if label in netlists else "no netlist")
            summary.append([cell, corner, *texts, ratio, *counts])
    lines += ["Least critical charge", "---------------------", "",
              "The least critical charge of each netlist over its nodes and states, in fC, and the ratio of "
              "the LUGS cell to the kit cell are given in the following table, with the count of misses and "
              "of masked node-states that never upset, of the LUGS cell and of the kit cell. The ratio is "
              "taken from the rounded figures shown here, and signoff's qcrit_ratio from the bench's own.",
              ""]
    lines += list_table(["cell", "corner", "LUGS", "unringed", "kit", "ratio", "LUGS misses and masked",
                         "kit misses and masked"], summary, [14, 18, 9, 9, 9, 8, 12, 12])
    lines.append("")

    for cell in CELLS:
        for corner in CORNERS:
            record = records[(corner, cell)]
            load = record["netlists"][0]["load_ff"]
            title = f"{cell} at {corner}"
            columns, rows = cell_table(record)
            lines += [title, "-" * len(title), "",
                      f"The critical charge of each node and state of {cell} at {corner} "
                      f"({record['vdd']:g} V, load {load:.2f} fF) is given in the following table.", ""]
            lines += list_table(columns, rows, [10, 14, 14, 14] + ([14, 10, 14] if len(columns) > 4 else []))
            lines.append("")
    missed = misses(records)
    lines += ["Miss list", "---------", ""]
    if missed:
        lines += ["The following searches did not give a critical charge. A masked node-state is one whose "
                  f"node, forced to the other rail, leaves every output within {bench.MASK_SHARE:.0%} of the supply "
                  "of its rail, and it is counted apart from the misses.", ""]
        lines += [f"- {miss}" for miss in missed]
    else:
        lines += ["Every search of every netlist at both corners gave a critical charge, so the miss list "
                  "is empty."]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------
#  Energy, delay and leakage
# --------------------------------------------------------------

LABELS = ("lugs", "unringed", "kit")


def energy_page(records, commit_text):
    lines = [".. ==============================================================",
             "..  energy.rst  Generated by python3 -m lugs.study.report",
             ".. ==============================================================",
             "",
             f"The figures below come from the study benches of ``signoff run signoff/lugs.toml`` at commit "
             f"{commit_text}, read from the records in {RECORDS}. Delays are in ps from the input's 50 % point "
             "to the output's, and energies in fJ.",
             ""]
    for cell in KIT_CELLS:
        for corner in CORNERS:
            record = records[(corner, cell)]
            netlists = {netlist["label"]: netlist for netlist in record["netlists"]}
            missing = [label for label in LABELS if "arcs" not in netlists.get(label, {})]
            if missing:
                raise ReportError(f"record of {cell} at {corner} has no energy of {', '.join(missing)}")
            title = f"{cell} at {corner}"
            lines += [title, "-" * len(title), "",
                      f"The delay and energy of each output edge of {cell} at {corner} are given in the following "
                      "table, for the LUGS cell, its unringed build and the kit cell.", ""]
            rows = []
            for label in LABELS:
                netlist = netlists[label]
                for arc in netlist["arcs"]:
                    cycle = arc["rise"]["energy"] + arc["fall"]["energy"]
                    rows.append([label, arc["pin"], arc["state"],
                                 f"{arc['rise']['delay'] * 1e12:.1f}", f"{arc['rise']['energy'] * 1e15:.3f}",
                                 f"{arc['fall']['delay'] * 1e12:.1f}", f"{arc['fall']['energy'] * 1e15:.3f}",
                                 f"{cycle * 1e15:.3f}"])
            inputs = " ".join(netlists["lugs"]["inputs"])
            lines += list_table(["build", "input", f"state ({inputs})", "rise delay", "E_rise", "fall delay",
                                 "E_fall", "E_rise + E_fall"], rows, [10, 8, 14, 10, 10, 10, 10, 12])
            lines += ["", f"The supply leakage of each input state of {cell} at {corner}, in pW, is given in the "
                          "following table.", ""]
            states = list(netlists["lugs"]["leakage"])
            rows = [[state] + [f"{netlists[label]['leakage'][state] * 1e12:.2f}" for label in LABELS]
                    for state in states]
            rows.append(["mean"] + [f"{sum(netlists[label]['leakage'].values()) / len(states) * 1e12:.2f}"
                                    for label in LABELS])
            lines += list_table([f"state ({inputs})", "LUGS", "unringed", "kit"], rows, [20, 15, 15, 15])
            lines.append("")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------
#  Node spacing
# --------------------------------------------------------------

def spacing_page(builds, commit):
    node_rows, pair_rows = spacing.study_rows(builds)
    failed = [row for row in node_rows + pair_rows if row.failed]
    if failed:
        raise ReportError("spacing failed: " + "; ".join(f"{row.cell} {row.build} {row.what} {row.note}"
                                                          for row in failed))
    lines = [".. ==============================================================",
             "..  spacing.rst  Generated by python3 -m lugs.study.report",
             ".. ==============================================================",
             "",
             f"The figures below come from ``python3 -m lugs.study.spacing`` at commit {commit}, on the "
             "built GDS, the unringed GDS and the kit's GDS. Distances are in um.",
             "",
             "The least distance from each node's n-diffusion to ptap and from its p-diffusion to ntap is "
             "given in the following table.",
             ""]
    rows = [[row.cell, row.build, row.source, row.what, *row.values, row.note] for row in node_rows
            if row.values]
    lines += list_table(["cell", "build", "GDS cell", "node", "n to ptap", "p to ntap", "named by"], rows,
                        [14, 10, 16, 8, 10, 10, 10])
    pairs = [[row.cell, row.build, row.what, *row.values, row.note] for row in pair_rows if row.values]
    lines += ["", "The least distance from the n-diffusion of one output of lugs_tie to the p-diffusion of the "
                  "other is given in the following table.", ""]
    lines += list_table(["cell", "build", "pair", "n to p", "between"], pairs, [14, 10, 10, 10, 20])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.study.report")
    parser.add_argument("--records", default=RECORDS)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--unringed", default="build/unringed/gds")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        records = read_records(args.records)
        recorded = ", ".join(sorted({record["commit"] for record in records.values()}))
        pages = {"critical_charge.rst": page(records),
                 "energy.rst": energy_page(records, recorded),
                 "spacing.rst": spacing_page([("built", args.gds), ("unringed", args.unringed),
                                              ("kit", spacing.KIT_GDS)], commit())}
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    for name, text in pages.items():
        with open(os.path.join(args.out, name), "w") as handle:
            handle.write(text)
        print(f"report: wrote {os.path.join(args.out, name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
