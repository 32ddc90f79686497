# ----------------------------------------------------------------------
# merge_fingers.py      Parallel MOS fingers of an extraction as one device
# ----------------------------------------------------------------------
#
# Magic extracts every finger of a multi-finger MOS as its own device, so
# the drawn line carries about 560 MOS where its schematic has 50, and every
# transient of the core pays for them. Fingers with the same terminals
# (drain and source in either order), model and sizes are exactly one
# device with m equal to their count. Capacitors and everything else pass
# through unchanged.

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$", re.IGNORECASE)


def merge(lines):
    """Lines of a netlist with every group of parallel fingers as one line."""
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = match.groups()
        fields = dict(item.split("=", 1) for item in params.split())
        if "m" in fields:
            out.append(line)
            continue

        # one orientation, so a finger drawn mirrored joins its group
        if drain > source:
            drain, source = source, drain
            for one, other in (("ad", "as"), ("pd", "ps")):
                if one in fields or other in fields:
                    fields[one], fields[other] = fields.pop(other, None), fields.pop(one, None)
            fields = {k: v for k, v in fields.items() if v is not None}
        key = (drain, source, gate, bulk, model.lower(), tuple(sorted(fields.items())))
        if key not in groups:
            params = " ".join("%s=%s" % item for item in fields.items())
            groups[key] = [name, drain, gate, source, bulk, model, params, 0]
            out.append(key)
        groups[key][-1] += 1
    text = []
    for item in out:
        if isinstance(item, tuple):
            name, drain, gate, source, bulk, model, params, count = groups[item]
            suffix = "" if count == 1 else " m=%d" % count
            text.append("%s %s %s %s %s %s %s%s" % (name, drain, gate, source, bulk, model, params, suffix))
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    lines = open(argv[1]).read().splitlines()
    merged = merge(lines)
    open(argv[2], "w").write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if MOS.match(line))
    after = sum(1 for line in merged if MOS.match(line))
    print("merge_fingers: %d MOS in, %d out" % (before, after))


if __name__ == "__main__":
    main(sys.argv)
