#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# double_book.py : deliberate test bug, input energy booked twice
# ------------------------------------------------------------------------------

# The Liberty copy adds the related pin's own energy back to the output's
# tables, as the library booked it before each joule was booked once.

import argparse
import re
import sys

NUMBER = r"-?\d+\.\d+"


def refuse(path, message):
    print(f"double_book: {path}: {message}", file=sys.stderr)
    sys.exit(1)


def block(text, start, path):
    """End of the group whose opening brace is the first one from start."""
    depth = 0
    opening = text.find("{", start)
    if opening < 0:
        refuse(path, "a group has no opening brace")
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    refuse(path, "a group is not closed")


def only(pattern, text, path, what):
    found = list(re.finditer(pattern, text))
    if len(found) != 1:
        refuse(path, f"{len(found)} matches of {what}, not 1")
    return found[0]


def rows(values, path):
    found = re.findall(r'"([^"]*)"', values)
    if not found:
        refuse(path, "a values attribute holds no rows")
    table = []
    for row in found:
        try:
            table.append([float(item) for item in row.split(",")])
        except ValueError:
            refuse(path, f"values row '{row}' is not a list of numbers")
    return table


def pin_span(cell, name, path):
    start = only(r'\n\s*pin \("%s"\) \{' % re.escape(name), cell, path, f"pin {name}").start()
    return start, block(cell, start, path)


def own_energy(cell, pin, edge, path):
    start, end = pin_span(cell, pin, path)
    text = cell[start:end]
    group = only(r'%s_power \("energy_7"\) \{[^}]*\}' % edge, text, path, f"{edge}_power of pin {pin}")
    values = only(r"values \(([^;]*)\);", group.group(0), path, f"values of {pin} {edge}_power")
    table = rows(values.group(1), path)
    if len(table) != 1:
        refuse(path, f"pin {pin} {edge}_power has {len(table)} rows, not 1")
    return table[0]


def add_back(cell, output, related, edges, path):
    start, end = pin_span(cell, output, path)
    text = cell[start:end]
    share = {kind: own_energy(cell, related, edge, path) for kind, edge in edges.items()}
    groups = [m.start() for m in re.finditer(r"internal_power \(\) \{", text)]
    changed = 0
    pieces = []
    last = 0
    for begin in groups:
        finish = block(text, begin, path)
        group = text[begin:finish]
        if f'related_pin : "{related}";' not in group:
            continue
        for kind in ("rise", "fall"):
            table_match = only(r'%s_power \("energy_7x7"\) \{[^}]*\}' % kind, group, path,
                               f"{kind}_power of {output} against {related}")
            values = only(r"values \(([^;]*)\);", table_match.group(0), path, "values")
            table = rows(values.group(1), path)
            if len(table) != len(share[kind]):
                refuse(path, f"{output} against {related} has {len(table)} rows, {related} {len(share[kind])} slews")
            booked = [[value + part for value in row] for row, part in zip(table, share[kind])]
            text_rows = ", \\\n        ".join('"' + ", ".join(f"{v:.7f}" for v in row) + '"' for row in booked)
            new_table = table_match.group(0).replace(values.group(0), f"values ({text_rows});")
            group = group.replace(table_match.group(0), new_table)
        pieces.append(text[last:begin])
        pieces.append(group)
        last = finish
        changed += 1
    if changed != 1:
        refuse(path, f"{changed} internal_power groups of {output} against {related}, not 1")
    pieces.append(text[last:])
    return cell[:start] + "".join(pieces) + cell[end:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--related", required=True)
    parser.add_argument("--edge", required=True, choices=["rise", "fall", "same"])
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    try:
        with open(args.liberty) as handle:
            text = handle.read()
    except OSError as error:
        refuse(args.liberty, error.strerror)
    start = only(r'\n\s*cell \("%s"\) \{' % re.escape(args.cell), text, args.liberty, f"cell {args.cell}").start()
    end = block(text, start, args.liberty)

    # the related pin's edge that moves the output up and down
    if args.edge == "same":
        edges = {"rise": "rise", "fall": "fall"}
    else:
        edges = {"rise": args.edge, "fall": args.edge}
    cell = add_back(text[start:end], args.output, args.related, edges, args.liberty)

    with open(args.out, "w") as handle:
        handle.write(text[:start] + cell + text[end:])


if __name__ == "__main__":
    main()
