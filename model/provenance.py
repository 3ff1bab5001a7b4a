import shlex
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WATCHED = ("Makefile", "bench", "layout", "model", "spice", "xschem")


class ProvenanceError(RuntimeError):
    pass


def commit(root=ROOT):
    """Short hash of HEAD, marked when the sources that make a figure differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "diff", "--quiet", "HEAD", "--", *WATCHED],
                               capture_output=True).returncode
    except (OSError, subprocess.CalledProcessError) as error:
        raise ProvenanceError(f"no commit for the caption: {error}") from None
    if not head:
        raise ProvenanceError("no commit for the caption: git printed no hash")
    return head + (" with uncommitted changes" if dirty else "")


def command(script, argv):
    """The command line that made a plot, with the script named from the project root."""
    path = Path(script).resolve()
    try:
        name = path.relative_to(ROOT)
    except ValueError:
        name = path
    return " ".join(shlex.quote(str(part)) for part in [name, *argv])
