import json
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import write

P = dict(nu_w="40u", nu_l="2u", pu_w="5u", pu_l="1u", top_w="12u", top_l="0.5u", in_w="160u", in_l="1u",
         nc_w="80u", nc_l="3u", vcn_w="12u", vcn_l="5u", nt_w="8u", nt_l="3u", bc_w="40u", bc_l="3u",
         pc_w="20u", pc_l="1u", vcp_w="170u", vcp_l="1u", pt_w="56u", pt_l="3u",
         kl_w="2u", kl_l="2u", n_ref=2, n_pbias=2, n_diode=4, n_sink=5, n_tail=18, n_top=2, cc_w="38u", cc_l="38u")
P.update(json.loads(sys.argv[1]) if len(sys.argv) > 1 else {})
nu = dict(w=P["nu_w"], l=P["nu_l"])
pu = dict(w=P["pu_w"], l=P["pu_l"])
top = dict(w=P["top_w"], l=P["top_l"])
dev = []
def n(name, d, g, s, prm): dev.append(("n", name, dict(D=d, G=g, S=s, B="vss"), prm))
def p(name, d, g, s, prm, b="vdd"): dev.append(("p", name, dict(D=d, G=g, S=s, B=b), prm))

# reference and bias branches
for i in range(1, P["n_ref"] + 1): n(f"MR{i}", "ibias", "ibias", "vss", nu)
for i in range(1, P["n_pbias"] + 1): n(f"MBP{i}", "pbias_low", "ibias", "vss", nu)
n("MBC", "pbias", "vcn", "pbias_low", dict(w=P["bc_w"], l=P["bc_l"]))
for i in range(1, P["n_diode"] + 1): p(f"MD{i}", "pbias", "pbias", "vdd", pu)

# cascode gate replicas
p("MB3", "vcn", "pbias", "vdd", pu)
p("MCN", "vcn_low", "vcn_low", "vcn", dict(w=P["vcn_w"], l=P["vcn_l"]), b="vcn")
n("MTN", "vcn_low", "vcn", "vss", dict(w=P["nt_w"], l=P["nt_l"]))
n("MB4", "vcp", "ibias", "vss", nu)
n("MCP", "vcp_high", "vcp_high", "vcp", dict(w=P["vcp_w"], l=P["vcp_l"]))
p("MTP", "vcp_high", "vcp", "vdd", dict(w=P["pt_w"], l=P["pt_l"]))

# tail and pair
for i in range(1, P["n_tail"] + 1): p(f"MT{i}", "tail", "pbias", "vdd", pu)
p("MP1", "fold_left", "inp", "tail", dict(w=P["in_w"], l=P["in_l"]))
p("MP2", "fold_right", "inn", "tail", dict(w=P["in_w"], l=P["in_l"]))

# folding sinks
for side, fold in (("L", "fold_left"), ("R", "fold_right")):
    for i in range(1, P["n_sink"] + 1): n(f"MS{side}{i}", fold, "ibias", "vss", nu)

# fold clamps
n("MKL", "fold_left", "fold_left", "vss", dict(w=P["kl_w"], l=P["kl_l"]))
n("MKR", "fold_right", "fold_right", "vss", dict(w=P["kl_w"], l=P["kl_l"]))

# cascodes and mirror
n("MNC1", "mirror", "vcn", "fold_left", dict(w=P["nc_w"], l=P["nc_l"]))
n("MNC2", "out", "vcn", "fold_right", dict(w=P["nc_w"], l=P["nc_l"]))
p("MPC1", "mirror", "vcp", "top_left", dict(w=P["pc_w"], l=P["pc_l"]))
p("MPC2", "out", "vcp", "top_right", dict(w=P["pc_w"], l=P["pc_l"]))
for i in range(1, P["n_top"] + 1): p(f"MUL{i}", "top_left", "mirror", "vdd", top)
for i in range(1, P["n_top"] + 1): p(f"MUR{i}", "top_right", "mirror", "vdd", top)
if P["cc_w"]:
    dev.append(("c", "CC1", dict(P="out", M="vss"), dict(w=P["cc_w"], l=P["cc_l"])))

notes = {"MR1": "5 uA in, two units, W/L 20 for a low vdsat",
         "MBC": "holds MBP at the sink vds, so the tail tracks the sinks",
         "MCN": "PMOS diode, its vgs less the cascode vgs keeps fold near 0.25 V at every corner",
         "MTN": "deep triode, adds about 15 mV",
         "MCP": "NMOS diode, the same for the top",
         "MTP": "deep triode, trims the top node by a few mV",
         "MD1": "four units, so the tail steps by 1.25 uA",
         "MT1": "tail 22.5 uA against 12.5 uA of sinks, 1.25 uA left in each fold branch",
         "MP1": "weak inversion for gm",
         "MSL1": "sink units, L=2u keeps the fold pole high, five set the slew current",
         "MKL": "off at 0.25 V, takes the tail excess in a slew so the far side of the pair stays off",
         "MNC1": "low fold current keeps impact ionisation small at 2.5 V out",
         "MUL1": "short for the mirror pole",
         "CC1": "2.2 pF keeps 58 deg in phi1 at fast"}
ports = [("vdd", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"), ("out", "opin"), ("ibias", "iopin")]
write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cds_ota.sch"), ports, dev, notes)
