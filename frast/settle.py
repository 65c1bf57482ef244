import re

from frast import FrastError

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def control_lines(signal, edge_s, stop_s, band, name):
    """Lines of an ngspice control script that leave in `name` the settling time of `signal`, in ns.

    The time runs from the input edge at edge_s until the signal stays within band (a share) of its
    value at stop_s, the end of the window. They need a linearized transient plot, so that the
    window's last point is its last sample. A signal that never leaves the band settles in 0 ns.
    """
    if not NAME.match(name):
        raise FrastError(f"the name {name!r} is not an ngspice vector name")
    if not 0 <= edge_s < stop_s:
        raise FrastError(f"the settling window from {edge_s:g} s to {stop_s:g} s is empty")
    if not 0 < band < 1:
        raise FrastError(f"the settling band {band!r} is not a share between 0 and 1")
    window, last, final, outside = (f"{name}_{part}" for part in ("window", "last", "final", "outside"))
    return [f"let {window} = (time ge {edge_s!r}) * (time le {stop_s!r})",
            f"let {last} = vecmax({window} * vector(length(time)))",
            f"let {final} = {signal}[{last}]",
            f"let {outside} = {window} * (abs({signal} - {final}) gt {band!r} * abs({final}))",
            f"let {name} = 1e9 * (vecmax(time * {outside}) - {edge_s!r})",
            f"if {name} < 0",
            f"  let {name} = 0",
            "end"]
