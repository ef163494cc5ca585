import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import write
dev = [
    ("p", "M1", dict(D="pd", G="rst_n", S="vdd", B="vdd"), dict(w="0.6u", l="0.45u")),
    ("n", "M2", dict(D="vdd", G="pd", S="source", B="vss"), dict(w="2u", l="0.5u")),
    ("n", "M3", dict(D="source", G="sel", S="col", B="vss"), dict(w="2u", l="0.45u")),
]
notes = {"M1": "PMOS reset, pd to vdd", "M3": "wide for a small drop"}
ports = [("vdd", "iopin"), ("vss", "iopin"), ("rst_n", "ipin"), ("sel", "ipin"), ("pd", "iopin"), ("col", "iopin")]
write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "pixel3t.sch"), ports, dev, notes, per_row=4)
