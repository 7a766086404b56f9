import json
import sys
from pathlib import Path

import numpy

from insh.char.session import Session


def plain(value):
    """A call's answer as JSON: waves as lists, a pair of waves and halted as a list."""
    if isinstance(value, dict):
        return {name: plain(values) for name, values in value.items()}
    if isinstance(value, (tuple, list)):
        return [plain(item) for item in value]
    if isinstance(value, numpy.ndarray):
        return value.tolist()
    return value


folder, deck, action, *rest = sys.argv[1:]
session = Session(folder)
session.load(Path(deck).read_text())

if action == "transient":
    waves = session.transient(float(rest[0]), rest[1:])
    print(json.dumps({name: values.tolist() for name, values in waves.items()}))
elif action == "command":
    session.command(rest[0])
elif action == "second":
    Session(Path(folder, "second"))
elif action == "calls":
    # each call is [method, arguments, options]; the answers are printed in order
    answers = [plain(getattr(session, method)(*arguments, **options)) for method, arguments, options
               in json.loads(rest[0])]
    print(json.dumps(answers))
else:
    sys.exit(f"unknown action {action}")

session.close()
