#!/usr/bin/env python3
import sys, json

P = dict(
    un_w=4, un_l=4,        # NMOS bias unit
    up_w=16, up_l=4,       # PMOS bias unit
    inn_w=15.9, inn_l=12,  # NMOS main pair
    inp_w=28, inp_l=6,     # PMOS main pair
    bot_w=70, bot_l=10, bot_ng=4,   # bottom mirror half (two per side)
    cn_w=150, cn_l=1,      # NMOS cascode
    cp_w=120, cp_l=1,      # PMOS cascode
    on_w=24, on_l=1,       # output NMOS
    op_w=60, op_l=1,      # output PMOS
    abn_w=4.5, abn_l=1, abp_w=9, abp_l=1,
    rabn_w=1, rabp_w=2,    # replicas of AB pair at 2 uA
    ron_w=2.4, rop_w=6,    # replicas of output devices at 2 uA
    bn2_w=0.9, bn2_l=4,    # NMOS cascode bias diode
    bp2_w=1.9, bp2_l=4,    # PMOS cascode bias diode
    cc=36,               # Miller cap side (um), two caps
    top_units=5, fsp_w=40,
    tp_w=40, tp_l=10,       # summing-stage top source unit
    fn_w=2, fp_w=8,        # feed units of the bias branches, 2 uA
    cb=25.8,               # cascode bias decoupling cap side (um)
)
if len(sys.argv) > 2:
    P.update(json.loads(sys.argv[2]))

devs = []  # (name, type, d, g, s, b, w, l, ng, comment)
def n(name, d, g, s, b, w, l, ng=1, c=None): devs.append((name, 'n', d, g, s, b, w, l, ng, c))
def p(name, d, g, s, b, w, l, ng=1, c=None): devs.append((name, 'p', d, g, s, b, w, l, ng, c))

k = [0]
def nx():
    k[0] += 1
    return k[0]

# bias units
UN = (P['un_w'], P['un_l']); UP = (P['up_w'], P['up_l'])
n('MNB', 'ibias', 'ibias', 'vss', 'vss', *UN)
for i in range(4): n(f'MTN{i+1}', 'tailn', 'ibias', 'vss', 'vss', *UN)
for i in range(3): n(f'MTND{i+1}', 'taild', 'ibias', 'vss', 'vss', *UN)
n('MFP', 'biasp', 'ibias', 'vss', 'vss', *UN)
n('MFC', 'vbp2', 'ibias', 'vss', 'vss', P['fn_w'], P['un_l'])
n('MFA', 'pab', 'ibias', 'vss', 'vss', P['fn_w'], P['un_l'])
p('MPB', 'biasp', 'biasp', 'vdd', 'vdd', *UP)
for i in range(4): p(f'MTP{i+1}', 'tailp', 'biasp', 'vdd', 'vdd', *UP)
for i in range(3): p(f'MTPD{i+1}', 'tailpd', 'biasp', 'vdd', 'vdd', *UP)
TP = (P['tp_w'], P['tp_l'])
for i in range(P['top_units']): p(f'MTA{i+1}', 'fta', 'biasp', 'vdd', 'vdd', *TP)
for i in range(P['top_units']): p(f'MTB{i+1}', 'ftb', 'biasp', 'vdd', 'vdd', *TP)
p('MFN', 'vbn2', 'biasp', 'vdd', 'vdd', P['fp_w'], P['up_l'])
p('MFB', 'nab', 'biasp', 'vdd', 'vdd', P['fp_w'], P['up_l'])

# input pairs: inp drains to the output side (b)
n('MN1', 'fta', 'inn', 'tailn', 'vss', P['inn_w'], P['inn_l'])
n('MN2', 'ftb', 'inp', 'tailn', 'vss', P['inn_w'], P['inn_l'])
p('MP1', 'trima', 'inn', 'tailp', 'tailp', P['inp_w'], P['inp_l'])
p('MP2', 'trimb', 'inp', 'tailp', 'tailp', P['inp_w'], P['inp_l'])
# dummy pairs, three units a side, drains tied
for i in range(3):
    n(f'MND{2*i+1}', 'tailp', 'inn', 'taild', 'vss', P['inn_w'], P['inn_l'])
    n(f'MND{2*i+2}', 'tailp', 'inp', 'taild', 'vss', P['inn_w'], P['inn_l'])
    p(f'MPD{2*i+1}', 'tailn', 'inn', 'tailpd', 'tailpd', P['inp_w'], P['inp_l'])
    p(f'MPD{2*i+2}', 'tailn', 'inp', 'tailpd', 'tailpd', P['inp_w'], P['inp_l'])

# summing stage
for i in range(2):
    n(f'MBA{i+1}', 'trima', 'ya', 'vss', 'vss', P['bot_w'], P['bot_l'], P['bot_ng'])
    n(f'MBB{i+1}', 'trimb', 'ya', 'vss', 'vss', P['bot_w'], P['bot_l'], P['bot_ng'])
n('MCNA', 'ya', 'vbn2', 'trima', 'vss', P['cn_w'], P['cn_l'])
n('MCNB', 'yb', 'vbn2', 'trimb', 'vss', P['cn_w'], P['cn_l'])
p('MCPA', 'xa', 'vbp2', 'fta', 'vdd', P['cp_w'], P['cp_l'])
p('MCPB', 'xb', 'vbp2', 'ftb', 'vdd', P['cp_w'], P['cp_l'])
# floating source and class-AB pair
p('MFSP', 'ya', 'vpab', 'xa', 'vdd', P['fsp_w'], P['abp_l'])
n('MFSN', 'xa', 'vnab', 'ya', 'vss', P['abn_w'], P['abn_l'])
p('MABP', 'yb', 'vpab', 'xb', 'vdd', P['abp_w'], P['abp_l'])
n('MABN', 'xb', 'vnab', 'yb', 'vss', P['abn_w'], P['abn_l'])

# cascode biases
n('MBN2', 'vbn2', 'vbn2', 'vss', 'vss', P['bn2_w'], P['bn2_l'])
p('MBP2', 'vbp2', 'vbp2', 'vdd', 'vdd', P['bp2_w'], P['bp2_l'])
# class-AB stacks
p('MRP1', 'rp', 'rp', 'vdd', 'vdd', P['rop_w'], P['op_l'])
p('MRP2', 'vpab', 'vpab', 'rp', 'vdd', P['rabp_w'], P['abp_l'])
n('MRN1', 'rn', 'rn', 'vss', 'vss', P['ron_w'], P['on_l'])
n('MRN2', 'vnab', 'vnab', 'rn', 'vss', P['rabn_w'], P['abn_l'])

# output
p('MOP', 'out', 'xb', 'vdd', 'vdd', P['op_w'], P['op_l'], max(1, int(P['op_w']//10)))
n('MON', 'out', 'yb', 'vss', 'vss', P['on_w'], P['on_l'], max(1, int(P['on_w']//10)))

# rename feed nets
ren = {'pab': 'vpab', 'nab': 'vnab'}
devs = [(a, t, ren.get(d, d), g, ren.get(s, s), b, w, l, ng, c) for (a, t, d, g, s, b, w, l, ng, c) in devs]

caps = [('CCA', 'ftb', 'out', P['cc']), ('CCB', 'trimb', 'out', P['cc']),
        ('CBN', 'vbn2', 'vss', P['cb']), ('CBP', 'vbp2', 'vdd', P['cb'])]

ports = ['vdd', 'vss', 'inp', 'inn', 'out', 'ibias', 'trima', 'trimb']

def spice():
    o = [f".subckt buf_ota {' '.join(ports)}"]
    for (a, t, d, g, s, b, w, l, ng, c) in devs:
        o.append(f"X{a} {d} {g} {s} {b} sg13_hv_{'nmos' if t=='n' else 'pmos'} w={w}u l={l}u ng={ng} m=1")
    for (a, c0, c1, side) in caps:
        o.append(f"X{a} {c0} {c1} cap_cmim w={side}u l={side}u m=1")
    o.append(".ends buf_ota")
    return "\n".join(o)

if sys.argv[1] == 'spice':
    print(spice())

# schematic groups: (title, device name prefixes)
GROUPS = [
    ('BIAS', ['MNB', 'MFP', 'MFC', 'MFA', 'MPB', 'MFN', 'MFB', 'MBN2', 'MBP2', 'CB']),
    ('TAILS', ['MTN', 'MTND', 'MTP', 'MTPD']),
    ('INPUT PAIRS', ['MN1', 'MN2', 'MP1', 'MP2']),
    ('DUMMY PAIRS', ['MND', 'MPD']),
    ('SUMMING STAGE', ['MTA', 'MTB', 'MCP', 'MCN', 'MBA', 'MBB']),
    ('CLASS-AB CONTROL', ['MFS', 'MAB', 'MRP', 'MRN']),
    ('OUTPUT', ['MOP', 'MON', 'CC']),
]
NOTES = {
    'MNB': 'diode for the 4 uA from bias_gen',
    'MTN1': 'tails are unit copies of the diode, 4 Ib main and 3 Ib dummy',
    'MN1': 'long for matching, W/L keeps Ib in strong inversion',
    'MND1': 'dummy drains tied, three units match the main current density',
    'MPD1': 'PMOS dummy feeds 3 Ib into the NMOS main tail',
    'MTA1': 'five units a side at Ib, 2000 um2 for matching',
    'MBA1': 'two halves of 700 um2 a side for matching',
    'MCNA': 'wide for a low vdsat, yb sets the headroom at fast',
    'MFC': 'feed branches at half the unit current',
    'MRP1': 'replicas at 2 uA of the output and class-AB devices set the quiescent current',
    'MOP': 'wide so that out reaches 0.3 V from either rail',
    'CCA': 'cascoded Miller compensation, about 2 pF each, sets the sampled noise',
    'CBN': 'decouples the cascode bias',
    'MBN2': 'splits the headroom between mirror and cascode at slow and at ff 3.0 V',
}

def group_of(name):
    best = None
    for gi, (title, prefixes) in enumerate(GROUPS):
        for pf in prefixes:
            if name.startswith(pf) and (best is None or len(pf) > best[1]):
                best = (gi, len(pf))
    return best[0]

def xschem():
    o = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {Typed out by xschem/generate/buf_ota.py. Edit the script, not this file.} -600 -560 0 0 0.3 0.3 {}']
    rows = {}
    for dev in devs:
        rows.setdefault(group_of(dev[0]), []).append(dev)
    for (a, c0, c1, side) in caps:
        rows.setdefault(group_of(a), []).append((a, 'c', c0, c1, side))
    label = [0]
    def lab(x, y, net, flip):
        label[0] += 1
        o.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label[0]} lab={net}}}')
    y = 0
    for gi in sorted(rows):
        title = GROUPS[gi][0]
        o.append(f'T {{{title}}} 0 {y - 120} 0 0 0.4 0.4 {{}}')
        x = 0
        for dev in rows[gi]:
            if x > 5000:
                x = 0
                y += 300
            if dev[1] == 'c':
                a, _, c0, c1, side = dev
                o.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={a} model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X}}')
                lab(x, y - 30, c0, 1)
                lab(x, y + 30, c1, 1)
            else:
                a, t, d, g, s, b, w, l, ng, c = dev
                sym = 'sg13_hv_nmos' if t == 'n' else 'sg13_hv_pmos'
                o.append(f'C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={a} l={l}u w={w}u ng={ng} m=1 model={sym} spiceprefix=X}}')
                top, bottom = (d, s) if t == 'n' else (s, d)
                lab(x + 20, y - 30, top, 1)
                lab(x - 20, y, g, 0)
                lab(x + 20, y + 30, bottom, 1)
                lab(x + 20, y, b, 1)
            if dev[0] in NOTES:
                o.append(f'T {{{NOTES[dev[0]]}}} {x - 40} {y + 60} 0 0 0.2 0.2 {{}}')
            x += 260
        y += 400
    o.append(f'T {{Current sourced into trima raises out, current sourced into trimb lowers it.}} -600 {y} 0 0 0.3 0.3 {{}}')
    kinds = {'vdd': 'iopin', 'vss': 'iopin', 'inp': 'ipin', 'inn': 'ipin', 'out': 'opin',
             'ibias': 'ipin', 'trima': 'iopin', 'trimb': 'iopin'}
    for i, port in enumerate(ports):
        o.append(f'C {{{kinds[port]}.sym}} -600 {-400 + 40 * i} 0 0 {{name=p{i+1} lab={port}}}')
    return '\n'.join(o) + '\n'

if sys.argv[1] == 'sch':
    sys.stdout.write(xschem())
