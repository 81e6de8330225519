"""Settings, deck head, fixture and operating-point checks that the command benches share."""

import re
from dataclasses import dataclass
from pathlib import Path

RB_CURRENT_A = 1e-6
RB_TOLERANCE = 0.5
IN_OFFSET_LIMIT_V = 1e-3

FIXTURE = Path(__file__).resolve().parent.parent / "bench" / "fixture.spice"
# The fixture's bias monitor copies the pb diode unit, so its current is the R_B current.
RB_CURRENT = "@e.xmonitor.ecopy[i]"

VDD_PARAM_PATTERN = re.compile(r"^\s*\.param\b.*\bvdd\s*=", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    """A bench run whose settings, simulation or operating point cannot be trusted."""


# SETTINGS

@dataclass(frozen=True)
class Settings:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float


def settings_from(environ):
    """Run settings from the SIGNOFF_ variables, with paths taken from the current folder."""
    missing = [
        name
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        if not environ.get(name)
    ]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}; signoff sets them")

    header = Path(environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD holds '{environ['SIGNOFF_VDD']}', not a voltage") from None

    return Settings(
        header=header,
        netlist=netlist,
        folder=Path(environ["SIGNOFF_DIR"]).resolve(),
        corner=environ.get("SIGNOFF_CORNER", ""),
        vdd=vdd,
    )


# DECK

def deck_head(title, settings):
    """Title line, corner header and netlist of a deck, with the supply where the header lacks it."""
    # The supply comes from the header when it sets vdd, so a corner's header and the
    # deck never disagree; the trim search's operating-point check holds v(vdd) to SIGNOFF_VDD.
    header_text = settings.header.read_text(errors="replace")
    vdd_line = "" if VDD_PARAM_PATTERN.search(header_text) else f".param vdd={settings.vdd!r}\n"
    return f"""* {title}
.include "{settings.header}"
.include "{settings.netlist}"
{vdd_line}"""


# OPERATING POINT

def bias_check(mark):
    """Deck lines that print the R_B current at the operating point under a check mark."""
    return f'let rb_current = {RB_CURRENT}\necho "{mark} rb_current $&rb_current"\n'


def check_bias_current(current):
    current = abs(current)
    if abs(current - RB_CURRENT_A) > RB_TOLERANCE * RB_CURRENT_A:
        raise BenchError(
            f"R_B current is {current * 1e6:.3g} uA, off 1 uA by more than half "
            "(operating point failed or bias dead)"
        )


def check_input_offset(offset):
    if not abs(offset) <= IN_OFFSET_LIMIT_V:
        raise BenchError(f"v(in) - vref is {offset * 1e3:.3g} mV, beyond 1 mV (clamp not holding in)")
