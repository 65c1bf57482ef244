from frast import FrastError

# Nets compared in one foreach line.
NETS_PER_LINE = 40


# KEPT FIGURES
# A kept figure is (name, kind, expression), kind "max" or "min", folded over every analysis of a run.

def kinds(kept):
    """{name: kind} of kept figures; one name may fold several expressions of its kind."""
    found = {}
    for name, kind, _ in kept:
        if kind not in ("max", "min"):
            raise FrastError(f"the kept figure {name} is neither a max nor a min")
        if found.setdefault(name, kind) != kind:
            raise FrastError(f"the kept figure {name} is both a max and a min")
    return found


def kept_start_lines(kept):
    return [f"set {name} = {'-1e30' if kind == 'max' else '1e30'}" for name, kind in kinds(kept).items()]


def kept_lines(kept):
    """Lines that fold the analysis just run into each kept figure."""
    lines = []
    for name, kind, expression in kept:
        lines += [f"let kept_here = {kind}(${name}, vec{kind}({expression}))",
                  f'set {name} = "$&kept_here"']
    return lines


def kept_echo_lines(kept):
    return [f'echo "{name} = ${name}"' for name in kinds(kept)]


# OPERATING POINT AGAINST A TRANSIENT

def op_match_lines(nets, signals, plot="op_plot"):
    """Lines that print, after a transient, the largest difference between its end and the operating
    point in the plot named by the variable `plot`: of each (figure, current) of signals in % of the
    operating point's value, and of the nets in mV as op_match_net_mv."""
    if not nets:
        raise FrastError("an operating point match needs at least one net")
    lines = ["let match_last = length(time) - 1"]
    for figure, signal in signals:
        lines += [f"let match_end = {signal}[match_last]",
                  f"let match_op = {{${plot}}}.{signal}",
                  f"let {figure} = 100 * abs(match_end - match_op) / abs(match_op)",
                  f'echo "{figure} = $&{figure}"']
    lines.append("let net_gap = 0")
    for first in range(0, len(nets), NETS_PER_LINE):
        lines += [f"foreach match_net {' '.join(nets[first:first + NETS_PER_LINE])}",
                  f"  let net_gap = max(net_gap, abs(v($match_net)[match_last] - {{${plot}}}.v($match_net)))",
                  "end"]
    lines += ["let op_match_net_mv = 1000 * net_gap", 'echo "op_match_net_mv = $&op_match_net_mv"']
    return lines
