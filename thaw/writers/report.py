# Text reports across points

from __future__ import annotations

from thaw.writers.liberty import MacroModel


def access_increase(fresh: MacroModel, aged: MacroModel) -> list[dict]:
    """Change of each delay table at its centre slew and load, aged against fresh."""
    rows = []
    fresh_arcs = {(arc.pin, arc.related_pin, arc.timing_type): arc for arc in fresh.arcs}
    for arc in aged.arcs:
        match = fresh_arcs.get((arc.pin, arc.related_pin, arc.timing_type))
        if match is None:
            raise ValueError(f"{fresh.corner} has no {arc.timing_type} arc {arc.related_pin} to {arc.pin}")
        for name in ("cell_rise", "cell_fall"):
            if name not in arc.tables:
                continue
            table, before = arc.tables[name], match.tables[name]
            if table.index_1 != before.index_1 or table.index_2 != before.index_2:
                raise ValueError(f"{arc.pin} {name}: the fresh and aged tables have different grids")
            row, column = len(table.index_1) // 2, len(table.index_2) // 2
            old, new = before.values[row][column], table.values[row][column]
            rows.append({"pin": arc.pin, "related_pin": arc.related_pin, "table": name,
                         "slew_ns": table.index_1[row], "load_pf": table.index_2[column],
                         "fresh_ns": old, "aged_ns": new, "increase_pct": 100.0 * (new - old) / old})
    return rows


def format_increase(point: str, corner: str, rows: list[dict]) -> str:
    lines = [f"Access time at {point} against the fresh point of {corner}, at the centre slew and load", "",
             f"{'pin':8s} {'clock':6s} {'table':10s} {'slew ns':>8s} {'load pF':>9s} {'fresh ns':>9s} "
             f"{'aged ns':>9s} {'change':>8s}"]
    for row in rows:
        lines.append(f"{row['pin']:8s} {row['related_pin']:6s} {row['table']:10s} {row['slew_ns']:8.4g} "
                     f"{row['load_pf']:9.4g} {row['fresh_ns']:9.4f} {row['aged_ns']:9.4f} "
                     f"{row['increase_pct']:+7.1f}%")
    return "\n".join(lines) + "\n"


def format_sense(point: str, sense: dict) -> str:
    """Delay of each netlist of the point at the centre slew and load, and how far the other orientation exceeds the
    written one."""
    centre = sense["centre_ns"]
    variants = [variant for variant in centre if variant != "written"]
    lines = [f"Sense amplifier data devices at {point}: delay at the centre slew and load of each netlist, in ns", "",
             f"{'pin and table':18s} " + " ".join(f"{variant:>11s}" for variant in variants)
             + f" {'written':>11s} {'vs larger':>10s}"]
    for key in centre["written"]:
        lines.append(f"{key:18s} " + " ".join(f"{centre[variant][key]:11.4f}" for variant in variants)
                     + f" {centre['written'][key]:11.4f} {sense['slower_than_larger_pct'][key]:+9.2f}%")
    other = "complement" if sense["netlist"] == "stored" else "stored"
    lines += ["", f"{'table':16s} {other + ' above written':>24s}"]
    for table, excess in sense["other_above_written_pct"].items():
        lines.append(f"{table:16s} {excess:+23.2f}%")
    lines += ["", f"Every table is written from the {sense['netlist']} orientation, the slower on average on the edge "
                  f"where the two differ most, and signoff reads its netlist."]
    return "\n".join(lines) + "\n"
