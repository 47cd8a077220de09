"""What the command benches share: ngspice's start-up file, the corner from signoff's environment, CPU time."""

import os
import pathlib
import resource

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(Exception):
    """An ngspice run that failed, or whose result can't be used."""


class Corner:
    """The corner's files and supply, from the environment that signoff sets."""

    def __init__(self):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set; run through signoff") from None
        except ValueError as error:
            raise SimulationError(f"unreadable corner setting: {error}") from None
        self.name = os.environ.get("SIGNOFF_CORNER", "unnamed")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def cpu_minutes():
    """CPU of this script and of every simulator it ran, for the bench time table."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
