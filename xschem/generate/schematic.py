import os
import sys

PIN = {
    "n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "p": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "c": {"P": (0, -30), "M": (0, 30)},
    "d": {"K": (0, -30), "A": (0, 30)},
}
SYM = {"n": "sg13g2_pr/sg13_hv_nmos.sym", "p": "sg13g2_pr/sg13_hv_pmos.sym",
       "c": "sg13g2_pr/cap_cmim.sym", "d": "sg13g2_pr/dantenna.sym"}


def write(path, ports, devices, notes, per_row=8):
    source = "xschem/generate/" + os.path.basename(sys.argv[0])
    """ports: [(name, kind)], devices: [(kind, name, {pin: net}, params)], notes: {name: text}"""
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{Typed out by {source}. Edit the script, not this file.}} -300 -320 0 0 0.3 0.3 {{}}"]
    label = 0
    for index, (kind, name, nets, params) in enumerate(devices):
        x = 200 + (index % per_row) * 260
        y = (index // per_row) * 220
        if kind in "np":
            attrs = f"name={name} l={params['l']} w={params['w']} ng={params.get('ng', 1)} m=1 model=sg13_hv_{'nmos' if kind == 'n' else 'pmos'} spiceprefix=X"
        elif kind == "c":
            attrs = f"name={name} model=cap_cmim w={params['w']} l={params['l']} m=1 spiceprefix=X"
        else:
            attrs = f"name={name} model=dantenna l={params['l']} w={params['w']} spiceprefix=X"
        out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (dx, dy) in PIN[kind].items():
            label += 1
            flip = 0 if dx < 0 else 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={nets[pin]}}}")
        if name in notes:
            out.append(f"T {{{notes[name]}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")
    for index, (port, kind) in enumerate(ports):
        out.append(f"C {{{kind}.sym}} -300 {-200 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    open(path, "w").write("\n".join(out) + "\n")
