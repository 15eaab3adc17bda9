import sys

from . import ac, function, modes, noise, sp, startup, tones
from .errors import MeasureError

COMMANDS = {
    "ac": ac.measure,
    "noise": noise.measure,
    "sp": sp.measure,
    "iip3": tones.measure,
    "function": function.measure,
    "supply_ramp": startup.supply_ramp,
    "enable_toggle": startup.enable_toggle,
    "startup_held": startup.startup_held,
    "modes": modes.measure,
    "modes_window": modes.measure_window,
    "modes_tone": modes.measure_continuous,
    "modes_disabled": modes.measure_disabled,
}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in COMMANDS:
        print(f"usage: python3 -m moina {{{'|'.join(COMMANDS)}}} RUN_FOLDER", file=sys.stderr)
        return 2
    command, folder = arguments
    try:
        report = COMMANDS[command](folder)
    except MeasureError as error:
        print(f"moina {command}: {error}", file=sys.stderr)
        return 1
    report.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
