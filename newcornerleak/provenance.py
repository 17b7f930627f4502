# ======================================================================
# provenance.py  commit, kit fingerprint and ngspice of a product
# ======================================================================

import subprocess

from . import deck as decks


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (FileNotFoundError, subprocess.CalledProcessError):
        return "no git commit (not run in a checkout)"
    return head + (" with uncommitted changes" if dirty else "")


def lines(kit):
    """Three lines that name what made a product."""
    return [f"commit {commit()}",
            f"kit {kit.name}, fingerprint {decks.kit_fingerprint(kit)[:16]}",
            f"simulator {decks.ngspice_version().split()[0]}"]
