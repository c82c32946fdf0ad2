"""Command line of the decks: options from -rd or KEY=VALUE, exit status 0, 1 or 2."""

import sys
import traceback


def main(name, run, error, keys, namespace):
    """Run the deck with the options given, and exit with 2 on an input error or a crash."""
    given = dict(argument.split("=", 1) for argument in sys.argv[1:] if "=" in argument)
    given.update({key: namespace[key] for key in keys if key in namespace})
    try:
        status = run(given)
    except error as cause:
        print(f"{name}: {cause}", file=sys.stderr)
        status = 2
    except Exception:
        traceback.print_exc()
        print(f"{name}: the deck crashed", file=sys.stderr)
        status = 2
    sys.stdout.flush()
    sys.exit(status)


def save_report(report, path, error):
    """Write the marker database, with a failure to write as the deck's own error."""
    try:
        report.save(str(path))
    except Exception as cause:
        raise error(f"cannot write report {path}: {cause}")
