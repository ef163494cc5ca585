import json
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import write

P = dict(nu_w="20u", nu_l="5u", pu_w="5u", pu_l="1u", in_w="20u", in_l="1u",
         nc_w="20u", nc_l="2u", ncr_w="5u", ncr_l="1u", nt_w="1u", nt_l="3u",
         pc_w="10u", pc_l="1u", pcr_w="5u", pcr_l="1u", pt_w="1u", pt_l="1.5u",
         n_sink=6, n_tail=8, n_top=2, cc_w="14u", cc_l="14u")
P.update(json.loads(sys.argv[1]) if len(sys.argv) > 1 else {})
nu = dict(w=P["nu_w"], l=P["nu_l"])
pu = dict(w=P["pu_w"], l=P["pu_l"])
dev = []
def n(name, d, g, s, prm): dev.append(("n", name, dict(D=d, G=g, S=s, B="vss"), prm))
def p(name, d, g, s, prm, b="vdd"): dev.append(("p", name, dict(D=d, G=g, S=s, B=b), prm))

# reference and bias branches
for i in (1, 2): n(f"MR{i}", "ibias", "ibias", "vss", nu)
for i in (1, 2): n(f"MB{i}", "pbias", "ibias", "vss", nu)
for i in (1, 2): p(f"MD{i}", "pbias", "pbias", "vdd", pu)
p("MB3", "vcn", "pbias", "vdd", pu)
n("MCN", "vcn", "vcn", "vcn_low", dict(w=P["ncr_w"], l=P["ncr_l"]))
n("MTN", "vcn_low", "vcn", "vss", dict(w=P["nt_w"], l=P["nt_l"]))
n("MB4", "vcp", "ibias", "vss", nu)
p("MCP", "vcp", "vcp", "vcp_high", dict(w=P["pcr_w"], l=P["pcr_l"]))
p("MTP", "vcp_high", "vcp", "vdd", dict(w=P["pt_w"], l=P["pt_l"]))
# tail and pair
for i in range(1, P["n_tail"] + 1): p(f"MT{i}", "tail", "pbias", "vdd", pu)
p("MP1", "fold_left", "inp", "tail", dict(w=P["in_w"], l=P["in_l"]))
p("MP2", "fold_right", "inn", "tail", dict(w=P["in_w"], l=P["in_l"]))
# folding sinks
for side, fold in (("L", "fold_left"), ("R", "fold_right")):
    for i in range(1, P["n_sink"] + 1): n(f"MS{side}{i}", fold, "ibias", "vss", nu)
# cascodes and mirror
n("MNC1", "mirror", "vcn", "fold_left", dict(w=P["nc_w"], l=P["nc_l"]))
n("MNC2", "out", "vcn", "fold_right", dict(w=P["nc_w"], l=P["nc_l"]))
p("MPC1", "mirror", "vcp", "top_left", dict(w=P["pc_w"], l=P["pc_l"]))
p("MPC2", "out", "vcp", "top_right", dict(w=P["pc_w"], l=P["pc_l"]))
for i in range(1, P["n_top"] + 1): p(f"MUL{i}", "top_left", "mirror", "vdd", pu)
for i in range(1, P["n_top"] + 1): p(f"MUR{i}", "top_right", "mirror", "vdd", pu)
if P["cc_w"]:
    dev.append(("c", "CC1", dict(P="out", M="vss"), dict(w=P["cc_w"], l=P["cc_l"])))

notes = {"MR1": "5 uA in, two units", "MTN": "triode, sets sink vds",
         "MTP": "triode, sets top vds", "CC1": "0.3 pF keeps 55 deg with phic open", "MSL1": "sink units, L=5u for rout"}
ports = [("vdd", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"), ("out", "opin"), ("ibias", "iopin")]
write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cds_ota.sch"), ports, dev, notes)
