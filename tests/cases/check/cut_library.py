#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cut_library.py    Cuts a written library down to a test fixture
# ----------------------------------------------------------------------------
"""Usage: cut_library.py LIBRARY CELL LOADS COMMENT [PIN ...] > FIXTURE"""

import re
import sys


# ----------------------------------------------------------------------------
# Liberty text as a tree of groups and statements
# ----------------------------------------------------------------------------

class Group:
    def __init__(self, head, indent):
        self.head = head
        self.indent = indent
        self.items = []

    def kind(self):
        return self.head.split("(")[0].strip()

    def statement(self, name):
        for item in self.items:
            if isinstance(item, str) and item.strip().startswith(name + " ("):
                return item
        return None


def parse(lines):
    root = Group("", "")
    stack = [root]
    pending = ""
    for line in lines:
        text = line.rstrip("\n")
        if pending:
            pending += "\n" + text
            if text.rstrip().endswith(";"):
                stack[-1].items.append(pending)
                pending = ""
            continue
        stripped = text.strip()
        if stripped.endswith("{"):
            group = Group(stripped[:-1].strip(), text[: len(text) - len(text.lstrip())])
            stack[-1].items.append(group)
            stack.append(group)
        elif stripped == "}":
            stack.pop()
        elif stripped.endswith("\\"):
            pending = text
        else:
            stack[-1].items.append(text)
    if len(stack) != 1 or pending:
        sys.exit("cut_library.py: unbalanced braces or an unfinished statement")
    return root


def emit(group, out):
    for item in group.items:
        if isinstance(item, str):
            out.append(item)
        else:
            out.append(f"{item.indent}{item.head} {{")
            emit(item, out)
            out.append(f"{item.indent}}}")


# ----------------------------------------------------------------------------
# Cutting
# ----------------------------------------------------------------------------

def numbers(statement):
    return [float(value) for value in re.findall(r"[-+0-9.eE]+", statement.split("(", 1)[1])]


def rows(statement):
    return re.findall(r'"([^"]*)"', statement)


def replace_numbers(statement, values):
    indent = statement[: len(statement) - len(statement.lstrip())]
    name = statement.strip().split(" (")[0]
    return f'{indent}{name} ("{", ".join(values)}");'


def cut_table(group, loads):
    index_1 = group.statement("index_1")
    index_2 = group.statement("index_2")
    values = group.statement("values")
    columns = rows(index_2)[0].split(", ")
    first_row = [value.strip() for value in rows(values)[0].split(",")]
    kept = []
    for item in group.items:
        if item is index_1:
            kept.append(replace_numbers(item, [rows(item)[0].split(", ")[0]]))
        elif item is index_2:
            kept.append(replace_numbers(item, columns[:loads]))
        elif item is values:
            kept.append(replace_numbers(item, first_row[:loads]))
        else:
            kept.append(item)
    group.items = kept


def cut_currents(group, slew, loads):
    def kept(item):
        if not (isinstance(item, Group) and item.kind() == "vector"):
            return True
        return rows(item.statement("index_1"))[0] == slew and rows(item.statement("index_2"))[0] in loads

    group.items = [item for item in group.items if kept(item)]


# The first slew and load_count loads of every timing table and vector, no
# internal_power, and no receiver_capacitance on the pins named
def cut_cell(cell, load_count, pins):
    kept = []
    for item in cell.items:
        if isinstance(item, Group) and item.kind() == "pin":
            name = rows(item.head)[0]
            item.items = [
                part for part in item.items
                if not (isinstance(part, Group) and part.kind() == "internal_power")
                and not (name in pins and isinstance(part, Group) and part.kind() == "receiver_capacitance")
            ]
            for timing in item.items:
                if not (isinstance(timing, Group) and timing.kind() == "timing"):
                    continue
                delay = next(part for part in timing.items if isinstance(part, Group) and part.kind() == "cell_rise")
                slew = rows(delay.statement("index_1"))[0].split(", ")[0]
                loads = rows(delay.statement("index_2"))[0].split(", ")[:load_count]
                for part in timing.items:
                    if not isinstance(part, Group):
                        continue
                    if part.kind() in ("output_current_rise", "output_current_fall"):
                        cut_currents(part, slew, loads)
                    elif part.statement("values") is not None and part.statement("index_2") is not None:
                        cut_table(part, load_count)
        kept.append(item)
    cell.items = kept


def main():
    if len(sys.argv) < 5:
        sys.exit(__doc__)
    path, cell_name, load_count, comment = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4]
    with open(path) as handle:
        root = parse(handle.readlines())
    library = next(item for item in root.items if isinstance(item, Group))

    cells = [item for item in library.items if isinstance(item, Group) and item.kind() == "cell"]
    cell = next((item for item in cells if rows(item.head)[0] == cell_name), None)
    if cell is None:
        sys.exit(f"cut_library.py: {path} has no cell {cell_name}")
    cut_cell(cell, load_count, set(sys.argv[5:]))

    kept = []
    for item in library.items:
        if isinstance(item, Group) and item.kind() == "cell" and item is not cell:
            continue
        if isinstance(item, str) and item.strip().startswith("comment :"):
            indent = item[: len(item) - len(item.lstrip())]
            item = f'{indent}comment : "{comment}";'
        kept.append(item)
    library.items = kept

    out = []
    emit(root, out)
    print("\n".join(out))


if __name__ == "__main__":
    main()
