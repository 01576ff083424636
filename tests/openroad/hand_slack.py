# ------------------------------------------------------------------------------
# hand_slack.py : hand setup and hold slack of the timing pair
# ------------------------------------------------------------------------------

import argparse
import re
import sys

FLOP = "RDFF_1"
INVERTER = "INV_4"

OTHER = {"rise": "fall", "fall": "rise"}

PUNCTUATION = set("(){}:;,")


class LibertyError(Exception):
    pass


# ---- reader ---------------------------------------------------------------------

TOKEN = re.compile(r'\\[ \t]*\r?\n|\s+|/\*.*?\*/|"[^"]*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []


def tokens(text):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"line {line}: cannot read '{text[position:position + 20]}'")
        piece = match.group(0)
        if piece.startswith("/*") and (len(piece) < 4 or not piece.endswith("*/")):
            raise LibertyError(f"line {line}: comment is never closed")
        if not (piece[0].isspace() or piece[0] == "\\" or piece.startswith("/*")):
            found.append((piece, line))
        line += piece.count("\n")
        position = match.end()
    found.append(("", line))
    return found


def unquote(piece):
    return piece[1:-1] if piece.startswith('"') else piece


def parse(text):
    stream = tokens(text)
    place = [0]
    opened = []

    # The end of the file is an error anywhere but after the library group.
    def take(end_allowed=False):
        piece, line = stream[place[0]]
        if piece:
            place[0] += 1
        elif not end_allowed:
            if opened:
                group = opened[-1]
                raise LibertyError(f"ends inside {group.kind} ({', '.join(group.args)}) "
                                   f"opened at line {group.line}")
            raise LibertyError("ends before the library group")
        return piece, line

    def expect(wanted):
        piece, line = take()
        if piece != wanted:
            raise LibertyError(f"line {line}: expected '{wanted}', found '{piece}'")

    def statements(group):
        opened.append(group)
        while True:
            name, line = take()
            if name == "}":
                opened.pop()
                return
            if name in PUNCTUATION:
                raise LibertyError(f"line {line}: expected a name, found '{name}'")
            mark, mark_line = take()
            if mark == ":":
                value, _ = take()
                expect(";")
                group.simple[name] = unquote(value)
            elif mark == "(":
                args = []
                while True:
                    piece, piece_line = take()
                    if piece == ")":
                        break
                    if piece == ",":
                        continue
                    if piece in PUNCTUATION:
                        raise LibertyError(f"line {piece_line}: unclosed arguments of {name}")
                    args.append(unquote(piece))
                after, after_line = take()
                if after == "{":
                    child = Group(name, args, line)
                    statements(child)
                    group.groups.append(child)
                elif after == ";":
                    group.complex.setdefault(name, []).append(args)
                else:
                    raise LibertyError(f"line {after_line}: expected '{{' or ';' after {name} (...)")
            else:
                raise LibertyError(f"line {mark_line}: expected ':' or '(' after {name}, found '{mark}'")

    name, line = take()
    if name != "library":
        raise LibertyError(f"line {line}: expected a library group")
    expect("(")
    library_name, _ = take()
    expect(")")
    expect("{")
    library = Group("library", [unquote(library_name)], line)
    statements(library)
    rest, rest_line = take(end_allowed=True)
    if rest:
        raise LibertyError(f"line {rest_line}: text after the library group")
    return library


# ---- lookup ---------------------------------------------------------------------

def child(group, kind, name, where):
    for member in group.groups:
        if member.kind == kind and member.args == [name]:
            return member
    raise LibertyError(f"no {kind} {name} in {where}")


def arc(pin, related, timing_type, where):
    for member in pin.groups:
        if member.kind == "timing" and member.simple.get("related_pin") == related \
                and member.simple.get("timing_type", "combinational") == timing_type:
            return member
    raise LibertyError(f"no {timing_type} arc from {related} in {where}")


def numbers(text, what):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise LibertyError(f"{what} holds '{text}', not numbers")


class Table:
    def __init__(self, library, timing, kind, where):
        where = f"{kind} of {where}"
        groups = [member for member in timing.groups if member.kind == kind]
        if len(groups) != 1:
            raise LibertyError(f"{len(groups)} tables {where}, want 1")
        group = groups[0]
        if len(group.args) != 1:
            raise LibertyError(f"{where} names no template")
        template = None
        for member in library.groups:
            if member.kind == "lu_table_template" and member.args == group.args:
                template = member
        if template is None:
            raise LibertyError(f"no lu_table_template {group.args[0]} for {where}")
        self.variables = []
        self.axes = []
        for number in (1, 2):
            variable = template.simple.get(f"variable_{number}")
            source = group if f"index_{number}" in group.complex else template
            if variable is None or f"index_{number}" not in source.complex:
                raise LibertyError(f"{where} is not a two-dimensional table")
            axis = numbers(",".join(source.complex[f"index_{number}"][-1]), f"index_{number} of {where}")
            if len(axis) < 2 or any(high <= low for low, high in zip(axis, axis[1:])):
                raise LibertyError(f"index_{number} of {where} does not rise")
            self.variables.append(variable)
            self.axes.append(axis)
        rows = group.complex.get("values", [[]])[-1]
        self.values = [numbers(row, f"values of {where}") for row in rows]
        if len(self.values) != len(self.axes[0]) \
                or any(len(row) != len(self.axes[1]) for row in self.values):
            raise LibertyError(f"values of {where} do not match its indexes")
        self.where = where

    def at(self, **given):
        missing = [name for name in self.variables if name not in given]
        if missing:
            raise LibertyError(f"{self.where} is indexed by {', '.join(missing)}")
        (row, down), (column, across) = (span(axis, given[name])
                                         for axis, name in zip(self.axes, self.variables))
        values = self.values
        return ((1 - down) * (1 - across) * values[row][column]
                + down * (1 - across) * values[row + 1][column]
                + (1 - down) * across * values[row][column + 1]
                + down * across * values[row + 1][column + 1])


# A value past either end of an index is extrapolated from the end span, as
# OpenSTA does. The ideal clock has zero transition, below the first
# transition index of the RDFF_1 tables.
def span(axis, value):
    low = 0
    while low < len(axis) - 2 and value > axis[low + 1]:
        low += 1
    return low, (value - axis[low]) / (axis[low + 1] - axis[low])


# ---- slack ----------------------------------------------------------------------

def slack(library, args):
    if library.simple.get("time_unit") != "1ns":
        raise LibertyError("time_unit is not 1ns")
    if library.complex.get("capacitive_load_unit", [[]])[-1] != ["1", "pf"]:
        raise LibertyError("capacitive_load_unit is not 1 pf")

    flop = child(library, "cell", FLOP, "the library")
    inverter = child(library, "cell", INVERTER, "the library")
    flop_q = child(flop, "pin", "Q", FLOP)
    flop_d = child(flop, "pin", "D", FLOP)
    inverter_a = child(inverter, "pin", "A", INVERTER)
    inverter_y = child(inverter, "pin", "Y", INVERTER)
    if "capacitance" not in inverter_a.simple:
        raise LibertyError(f"no capacitance on pin A of {INVERTER}")
    flop_load = args.net_cap + float(inverter_a.simple["capacitance"])

    launch = arc(flop_q, "CLK", "rising_edge", f"pin Q of {FLOP}")
    through = arc(inverter_y, "A", "combinational", f"pin Y of {INVERTER}")
    sense = through.simple.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        raise LibertyError(f"pin Y of {INVERTER} has timing_sense {sense}")

    # Clock to Q, then through the inverter, for each edge at the flop output
    arrivals = {}
    for edge in ("rise", "fall"):
        clock_to_q = Table(library, launch, f"cell_{edge}", f"CLK to Q of {FLOP}")
        q_transition = Table(library, launch, f"{edge}_transition", f"CLK to Q of {FLOP}")
        out_edge = OTHER[edge] if sense == "negative_unate" else edge
        inverter_delay = Table(library, through, f"cell_{out_edge}", f"A to Y of {INVERTER}")
        delay = clock_to_q.at(input_net_transition=args.clock_transition,
                              total_output_net_capacitance=flop_load)
        transition = q_transition.at(input_net_transition=args.clock_transition,
                                     total_output_net_capacitance=flop_load)
        arrivals[out_edge] = (edge, delay, transition, delay + inverter_delay.at(
            input_net_transition=transition, total_output_net_capacitance=args.load))

    # Setup and hold at D, for each data edge
    checks = {}
    for check, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
        constraint = arc(flop_d, "CLK", timing_type, f"pin D of {FLOP}")
        for edge in ("rise", "fall"):
            table = Table(library, constraint, f"{edge}_constraint", f"{timing_type} of {FLOP} D")
            checks[(check, edge)] = table.at(related_pin_transition=args.clock_transition,
                                             constrained_pin_transition=args.input_transition)

    results = {}
    for edge, (_, _, _, arrival) in arrivals.items():
        results[f"setup_Q_{edge}"] = args.period - args.output_delay_max - arrival
        results[f"hold_Q_{edge}"] = arrival + args.output_delay_min
    for edge in ("rise", "fall"):
        results[f"setup_D_{edge}"] = args.period - checks[("setup", edge)] - args.input_delay_max
        results[f"hold_D_{edge}"] = args.input_delay_min - checks[("hold", edge)]
    return flop_load, arrivals, results


def main():
    parser = argparse.ArgumentParser(description="hand setup and hold slack of the timing pair")
    parser.add_argument("--liberty", required=True)
    for name in ("period", "clock-transition", "input-transition", "input-delay-max", "input-delay-min",
                 "output-delay-max", "output-delay-min", "net-cap", "load"):
        parser.add_argument(f"--{name}", type=float, required=True)
    args = parser.parse_args()

    try:
        with open(args.liberty) as handle:
            library = parse(handle.read())
        flop_load, arrivals, results = slack(library, args)
    except (LibertyError, OSError) as error:
        print(f"hand_slack: FAIL {args.liberty}: {error}", file=sys.stderr)
        return 1

    print(f"hand_slack: {FLOP} load {flop_load:.5f} pF")
    for edge, (flop_edge, delay, transition, arrival) in sorted(arrivals.items()):
        print(f"hand_slack: port Q {edge} arrival {arrival:.5f} ns, after {FLOP} Q {flop_edge} "
              f"at {delay:.5f} ns with transition {transition:.5f} ns")
    for name, value in sorted(results.items()):
        print(f"{name:<12} {value:9.5f}")
    for check in ("setup", "hold"):
        worst = min(value for name, value in results.items() if name.startswith(check + "_"))
        print(f"{check:<12} {worst:9.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
