from dataclasses import dataclass

from exsyl.stick import StickError


class RouteError(StickError):
    pass


@dataclass(frozen=True)
class Terminal:
    net: str
    column: str
    row: str
    layer: str


def _by_net(terminals):
    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    return nets


def route(stick, table, terminals, lower, upper):
    """Wire the channel between device rows lower and upper."""
    inputs = [port for port, use in stick.ports.items() if use == "input"]
    outputs = [port for port, use in stick.ports.items() if use == "output"]

    for net, group in _by_net(terminals).items():
        columns = {terminal.column for terminal in group}
        layers = {terminal.layer for terminal in group}
        if len(layers) != 1:
            raise RouteError(f"{stick.name}: net {net} has terminals on both poly and Metal1")
        if len(columns) > 1:
            raise RouteError(f"{stick.name}: net {net} joins columns {', '.join(sorted(columns))}, "
                             "which needs a channel trunk")
        column = columns.pop()
        rows = {terminal.row for terminal in group}
        kind = "POLY" if layers == {"poly"} else "ALU1"
        if rows == {lower, upper}:
            if kind == "POLY":
                stick.wire(kind, net, (column, lower), (column, upper))
            else:
                stick.wire(kind, net, (column, lower), (column, upper),
                           width=table.frame["via1_pad_yx"][0], pin=net if net in outputs else None)
        elif net in outputs or kind == "POLY":
            raise RouteError(f"{stick.name}: net {net} reaches only row {', '.join(rows)} of the channel")

    routed = {terminal.net for terminal in terminals}
    for port in outputs:
        if port not in routed:
            raise RouteError(f"{stick.name}: output {port} has no drain terminal")
    for index, port in enumerate(inputs):
        gates = [terminal for terminal in terminals if terminal.net == port and terminal.layer == "poly"]
        if not gates:
            raise RouteError(f"{stick.name}: input {port} drives no gate")
        gate = gates[0].column
        column = stick.column(f"pad_{port}", pin=True, before=gate)
        row = stick.row(f"track_{port}", pin=True, before=upper)
        stick.add("CONT_POLY", port, (column, row), pad=True, pin=port)
        stick.wire("POLY", port, (column, row), (gate, row))
    return stick

