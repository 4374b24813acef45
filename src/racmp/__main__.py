"""racmp command line: `racmp build ...`, `racmp check ...`, `racmp report ...`."""
import sys


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"build": "racmp.build", "check": "racmp.verify.signoff", "report": "racmp.report"}
    if not argv or argv[0] not in commands:
        print("usage: racmp {build|check|report} ...  (each takes --help)", file=sys.stderr)
        return 2
    import importlib
    return importlib.import_module(commands[argv[0]]).main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
