# ==============================================================================
# extracted.py -- which cells a signoff run simulated from their extraction
# ==============================================================================

import re

EXTRACTED = re.compile(r"^\* (?P<cell>\S+), extracted by ")


def read_extracted(folder):
    """Cells that the runs below folder simulated from their extraction, as
    signoff marks them at the head of each run's cells.spice."""
    cells = set()
    for path in sorted(folder.glob("**/cells.spice")) if folder.is_dir() else []:
        for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
            match = EXTRACTED.match(line)
            if match:
                cells.add(match["cell"])
    return sorted(cells)
