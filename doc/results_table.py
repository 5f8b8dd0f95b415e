"""Copies the table of a sign-off run into README.md, between its RESULTS markers.

    python3 doc/results_table.py build/signoff/wiltherm/spec/table.md "RUN"

RUN names the run in the sentence above the table. The table itself is signoff's
spec/table.md, unchanged; this script only places it.
"""

import sys
from pathlib import Path

BEGIN = "<!-- RESULTS BEGIN: typed by doc/results_table.py -->"
END = "<!-- RESULTS END -->"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py TABLE.md RUN")
    table = Path(sys.argv[1]).read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit(f"{sys.argv[1]} is not signoff's table")
    readme = Path(__file__).resolve().parents[1] / "README.md"
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit("README.md needs one pair of RESULTS markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = (
        f"{BEGIN}\n\nFrom {sys.argv[2]}. Every bench simulates the extracted layouts of the four analog "
        "cells (capacitance only, from signoff's Magic extraction, fingers merged). Status and limits are "
        "signoff's words: it writes 'on the schematic' where a run also holds a kit cell with no layout of "
        "the project's (sg13g2_buf_1, the bench's load on osc and ready, or the controller's interface "
        "cells), and the analog cells in such a run are still the extracted ones. The words '(extracted "
        "core, rest as schematic)' in the residual row are the locked row's own, written before the other "
        "cells were drawn. A row whose corner did not run says so.\n\n"
        f"{table}\n\n{END}"
    )
    readme.write_text(head + body + tail)


if __name__ == "__main__":
    main()
