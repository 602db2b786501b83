import sys
from dataclasses import dataclass, field
from pathlib import Path

TOP = "top"

# Typed again from the kit's layer table rather than imported from scripts/layout_rules.py, so that
# a wrong number there makes its cases fail
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


@dataclass
class Expect:
    rule: str
    status: str
    figures: list


@dataclass
class Case:
    expects: list = field(default_factory=list)
    boxes: dict = field(default_factory=dict)
    references: dict = field(default_factory=dict)


def read_case(path):
    """A case file: expect lines, then boxes as LAYER x1 y1 x2 y2 in um, in cell top unless a
    cell line names another, and ref NAME dx dy lines that place a cell in the current one."""
    case = Case()
    cell = TOP
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        key = words[0]
        if key == "expect":
            if len(words) < 3 or words[2] not in ("PASS", "FAIL", "ERROR"):
                raise ValueError(f"{where}: expect RULE PASS|FAIL|ERROR [FIGURES]")
            case.expects.append(Expect(words[1], words[2], words[3:]))
        elif key == "cell":
            cell = words[1]
        elif key == "ref":
            case.references.setdefault(cell, []).append((words[1], float(words[2]), float(words[3])))
        elif key in LAYERS and len(words) == 5:
            case.boxes.setdefault(cell, []).append((key, *map(float, words[1:])))
        else:
            raise ValueError(f"{where}: cannot read {line.strip()!r}")
    if not case.expects:
        raise ValueError(f"{path}: no expect line")
    return case


def build(path, gds):
    import klayout.db as db

    case = read_case(path)
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: layout.create_cell(name)
             for name in [TOP] + sorted((set(case.boxes) | set(case.references)) - {TOP})}
    for name, boxes in case.boxes.items():
        for layer, x1, y1, x2, y2 in boxes:
            index = layout.layer(*LAYERS[layer])
            cells[name].shapes(index).insert(db.DBox(x1, y1, x2, y2))
    for name, references in case.references.items():
        for child, dx, dy in references:
            instance = db.DCellInstArray(cells[child].cell_index(), db.DTrans(dx, dy))
            cells[name].insert(instance)
    layout.write(str(gds))


# Called as layout_case.py FOLDER CASE..., it writes FOLDER/NAME.gds for each case NAME.txt
if __name__ == "__main__":
    for case in sys.argv[2:]:
        build(case, Path(sys.argv[1]) / f"{Path(case).stem}.gds")
