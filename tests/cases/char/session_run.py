import json
import sys
from pathlib import Path

from insh.char.session import Session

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
else:
    sys.exit(f"unknown action {action}")

session.close()
