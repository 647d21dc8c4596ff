# ---------------------------------------------------------------------------
# sparam_post.py  return loss and through loss of eldstep_t
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

# The Pi macro's post script of the same name, one folder up, comes first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sparam_post import report

STATES = [(0, 8)] + [(path, code) for path in range(3, 22, 3) for code in (0, 8, 15)]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("sparam_post: SIGNOFF_DIR is not set")
    report(Path(folder), STATES)


if __name__ == "__main__":
    main()
