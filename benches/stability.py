# ----------------------------------------------------------------------
# stability.py          Shunt-loop margins with the extracted wire loads
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

from benches import deck, ngspice, post
from benches.measure import MeasureError
from benches.wire_loads import deck_lines, line_capacitors, stage_loads

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stability.sp"
LOAD = ROOT / "benches" / "limamp_load.sp"
OWN_INCLUDE = ".include benches/limamp_load.sp\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/stability")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = ngspice.header_and_netlist()

    # wire loads of the line as it is drawn now
    loads = stage_loads(line_capacitors(netlist))
    (folder / "wire_loads.sp").write_text("* wire loads from %s\n" % netlist + deck_lines(loads))
    for k, stage in sorted(loads.items()):
        print("wire_tap%d_ff = %.2f" % (k, (stage["tap_p"] + stage["tap_n"]) / 2 * 1e15))

    title, body = DECK.read_text().split("\n", 1)
    if OWN_INCLUDE not in body:
        raise MeasureError("%s no longer includes the load as expected" % DECK.name)
    body = body.replace(OWN_INCLUDE, deck.includes(header, netlist, LOAD))
    ngspice.run(title + "\n" + body, folder, "stability")
    post.stability(folder)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError) as err:
        print("stability: %s" % err, file=sys.stderr)
        sys.exit(1)
