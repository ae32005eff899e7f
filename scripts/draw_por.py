"""Lays out the power-on reset's xschem sheet as a template, with every device pin on a short wire and a net
label, grouped by part in columns. Writes fosrail/templates/por.sch.j2; tests/test_por.py holds that file equal
to this script's output."""

import sys
from pathlib import Path

OUT = Path(__file__).resolve().parent.parent / "fosrail" / "templates" / "por.sch.j2"

# part, its caption, and its devices: (name, kind, nets by pin)
PARTS = [
    ("divider", "Divider: Rhys is shorted by Mph while the comparator says the supply is good (hysteresis)", [
        ("Rhys", "res", {"P": "VDDH", "M": "t1"}),
        ("Rtop", "res", {"P": "t1", "M": "vdiv"}),
        ("Rbot", "res", {"P": "vdiv", "M": "VSS"}),
        ("Mph", "pmos", {"D": "t1", "G": "lowv", "S": "VDDH", "B": "VDDH"}),
    ]),
    ("reference", "Reference: delta-VBE of Q1 and eight Q2 over R1 sets the bias; VREF = VEB(Q3) + I R2", [
        ("M3", "pmos", {"D": "p", "G": "p", "S": "VDDH", "B": "VDDH"}),
        ("M4", "pmos", {"D": "g", "G": "p", "S": "VDDH", "B": "VDDH"}),
        ("M5", "pmos", {"D": "vref", "G": "p", "S": "VDDH", "B": "VDDH"}),
        ("M1", "nmos", {"D": "g", "G": "g", "S": "e1", "B": "VSS"}),
        ("M2", "nmos", {"D": "p", "G": "g", "S": "n2", "B": "VSS"}),
        ("R1", "res", {"P": "n2", "M": "e2"}),
        ("R2", "res", {"P": "vref", "M": "e3"}),
        ("Q1", "pnp", {"emitter": "e1", "base": "VSS", "collector": "VSS"}),
        ("Q2", "pnp", {"emitter": "e2", "base": "VSS", "collector": "VSS"}),
        ("Q3", "pnp", {"emitter": "e3", "base": "VSS", "collector": "VSS"}),
    ]),
    ("start-up", "Start-up: Ms1 lifts g while refbad is high; Cv lifts refbad with VDDH, and Mv2 pulls it down once VREF is up, against Mpu1 and Mpu2", [
        ("Ms1", "pmos", {"D": "g", "G": "refok", "S": "VDDH", "B": "VDDH"}),
        ("Mpu1", "pmos", {"D": "pu", "G": "VSS", "S": "VDDH", "B": "VDDH"}),
        ("Mpu2", "pmos", {"D": "refbad", "G": "VSS", "S": "pu", "B": "VDDH"}),
        ("Cv", "cap", {"c0": "refbad", "c1": "VDDH"}),
        ("Mv2", "nmos", {"D": "refbad", "G": "vref", "S": "VSS", "B": "VSS"}),
        ("Mri", "pmos", {"D": "refok", "G": "refbad", "S": "VDDH", "B": "VDDH"}),
        ("Mrn", "nmos", {"D": "refok", "G": "refbad", "S": "VSS", "B": "VSS"}),
    ]),
    ("comparator", "Comparator: vdiv against vref; lowv is high while the supply is low or the pair is starved", [
        ("Mt", "pmos", {"D": "tail", "G": "p", "S": "VDDH", "B": "VDDH"}),
        ("Ma", "pmos", {"D": "na", "G": "vdiv", "S": "tail", "B": "VDDH"}),
        ("Mb", "pmos", {"D": "nb", "G": "vref", "S": "tail", "B": "VDDH"}),
        ("Mla", "nmos", {"D": "na", "G": "na", "S": "VSS", "B": "VSS"}),
        ("Mlb", "nmos", {"D": "nb", "G": "na", "S": "VSS", "B": "VSS"}),
        ("Mc", "nmos", {"D": "lowv", "G": "nb", "S": "VSS", "B": "VSS"}),
        ("Mcl", "pmos", {"D": "lowv", "G": "p", "S": "VDDH", "B": "VDDH"}),
        ("Mib", "pmos", {"D": "ok", "G": "lowv", "S": "VDDH", "B": "VDDH"}),
        ("Min", "nmos", {"D": "ok", "G": "lowv", "S": "VSS", "B": "VSS"}),
    ]),
    ("delay", "Delay: ok charges Cd through Rd; a low supply or a reference not yet up empties it at once", [
        ("Rd", "res", {"P": "ok", "M": "d"}),
        ("Cd", "cap", {"c0": "d", "c1": "VSS"}),
        ("Mdis", "nmos", {"D": "d", "G": "lowv", "S": "VSS", "B": "VSS"}),
        ("Mhold2", "nmos", {"D": "d", "G": "refbad", "S": "VSS", "B": "VSS"}),
        ("MP1", "pmos", {"D": "xp", "G": "d", "S": "VDDH", "B": "VDDH"}),
        ("MP2", "pmos", {"D": "yb", "G": "d", "S": "xp", "B": "VDDH"}),
        ("MP3", "pmos", {"D": "VSS", "G": "yb", "S": "xp", "B": "VDDH"}),
        ("MN1", "nmos", {"D": "xn", "G": "d", "S": "VSS", "B": "VSS"}),
        ("MN2", "nmos", {"D": "yb", "G": "d", "S": "xn", "B": "VSS"}),
        ("MN3", "nmos", {"D": "VDDH", "G": "yb", "S": "xn", "B": "VSS"}),
        ("Msp", "pmos", {"D": "sch", "G": "yb", "S": "VDDH", "B": "VDDH"}),
        ("Msn", "nmos", {"D": "sch", "G": "yb", "S": "VSS", "B": "VSS"}),
    ]),
    ("output", "Output: RESET_N rises only when ok and the delayed sch are both high; a drop of ok asserts it at once", [
        ("Mg1p", "pmos", {"D": "nrel", "G": "ok", "S": "VDDH", "B": "VDDH"}),
        ("Mg2p", "pmos", {"D": "nrel", "G": "sch", "S": "VDDH", "B": "VDDH"}),
        ("Mg1n", "nmos", {"D": "nrel", "G": "ok", "S": "xg", "B": "VSS"}),
        ("Mg2n", "nmos", {"D": "xg", "G": "sch", "S": "VSS", "B": "VSS"}),
        ("Mop", "pmos", {"D": "RESET_N", "G": "nrel", "S": "VDDH", "B": "VDDH"}),
        ("Mon", "nmos", {"D": "RESET_N", "G": "nrel", "S": "VSS", "B": "VSS"}),
    ]),
]

# symbol, pin offsets and the way each stub leaves its pin
SYMBOLS = {
    "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", {"D": (20, 30, 0, 1), "G": (-20, 0, -1, 0), "S": (20, -30, 0, -1), "B": (20, 0, 1, 0)}),
    "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", {"D": (20, -30, 0, -1), "G": (-20, 0, -1, 0), "S": (20, 30, 0, 1), "B": (20, 0, 1, 0)}),
    "res": ("sg13g2_pr/rhigh.sym", {"P": (0, -30, 0, -1), "M": (0, 30, 0, 1)}),
    "cap": ("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30, 0, -1), "c1": (0, 30, 0, 1)}),
    "pnp": ("sg13g2_pr/pnpMPA.sym", {"emitter": (20, -30, 0, -1), "base": (-20, 0, -1, 0), "collector": (20, 30, 0, 1)}),
}
STUB = 20
PITCH_X, PITCH_Y = 200, 160
COLUMN_WIDTH = 4


def attributes(name, kind):
    if kind in ("pmos", "nmos"):
        model = f"sg13_hv_{kind}"
        return [f"l={{{{ mos.{name}.l_um }}}}u", f"w={{{{ mos.{name}.w_um }}}}u", f"ng={{{{ mos.{name}.fingers }}}}",
                f"model={{{{ mos.{name}.model }}}}", "spiceprefix=X"]
    if kind == "res":
        return [f"w={{{{ res.{name}.w_um }}}}e-6", f"l={{{{ res.{name}.l_um }}}}e-6", f"model={{{{ res.{name}.model }}}}",
                "body=VSS", "spiceprefix=X", "b=0", f"value={{{{ '%.6g' % res.{name}.ohms_drawn }}}}"]
    if kind == "cap":
        return ["model=cap_cmim", f"w={{{{ cap.{name}.side_um }}}}e-6", f"l={{{{ cap.{name}.side_um }}}}e-6", "spiceprefix=X"]
    return [f"model={{{{ pnp.{name}.model }}}}", "spiceprefix=X", f"w={{{{ pnp.{name}.w_um }}}}e-6",
            f"l={{{{ pnp.{name}.l_um }}}}e-6", "m=1"]


def device_lines(name, kind, nets, x, y, labels):
    symbol, pins = SYMBOLS[kind]
    lines = []
    body = "\n".join(attributes(name, kind))
    if kind == "pnp":
        # Q2 is count devices in parallel, drawn one beside the other, never one device with m
        lines.append(f"{{% for index in range(pnp.{name}.count) %}}")
        lines.append(f"C {{{symbol}}} {{{{ {x} + 100 * index }}}} {y} 0 0 {{name={name}{{{{ '_%d' % (index + 1) if pnp.{name}.count > 1 else '' }}}}\n{body}\n}}")
        for pin, (dx, dy, ux, uy) in pins.items():
            px, py = x + dx, y + dy
            ex, ey = px + ux * STUB, py + uy * STUB
            lines.append(f"N {{{{ {px} + 100 * index }}}} {py} {{{{ {ex} + 100 * index }}}} {ey} {{lab={nets[pin]}}}")
            lines.append(label_line(f"{name}_{pin}", f"{{{{ {ex} + 100 * index }}}}", ey, nets[pin], ux, uy, True))
        lines.append("{% endfor %}")
        return lines
    lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\n{body}\n}}")
    for pin, (dx, dy, ux, uy) in pins.items():
        px, py = x + dx, y + dy
        ex, ey = px + ux * STUB, py + uy * STUB
        lines.append(f"N {px} {py} {ex} {ey} {{lab={nets[pin]}}}")
        labels.append((ex, ey, nets[pin], ux, uy, False))
    return lines


def label_line(number, x, y, net, ux, uy, looped):
    rotation, flip = {(-1, 0): (0, 0), (1, 0): (0, 1), (0, -1): (1, 0), (0, 1): (3, 0)}[(ux, uy)]
    name = f"l{number}" + ("_{{ index + 1 }}" if looped else "")
    return f"C {{devices/lab_pin.sym}} {x} {y} {rotation} {flip} {{name={name} sig_type=std_logic lab={net}}}"


def sheet():
    out = ["v {xschem version=3.4.7 file_version=1.2",
           "* Generated by {{ generator }} from fosrail/templates/por.sch.j2 and the sizes of design/por.toml.",
           "* Edit scripts/draw_por.py, which lays out the template, not this file.",
           "}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {Power-on reset with brown-out on VDDH: RESET_N is low until VDDH passes the rising threshold, then "
           "after the delay; it falls at once below the falling threshold.} -400 -420 0 0 0.3 0.3 {}"]
    for number, (port, kind) in enumerate((("VDDH", "iopin"), ("VSS", "iopin"), ("RESET_N", "opin")), start=1):
        out.append(f"C {{{kind}.sym}} -400 {-300 + 40 * number} 0 1 {{name=p{number} lab={port}}}")
    labels = []
    column = 0
    for part, caption, devices in PARTS:
        x0 = column * COLUMN_WIDTH * PITCH_X
        out.append(f"T {{{caption}}} {x0} -200 0 0 0.25 0.25 {{}}")
        for index, (name, kind, nets) in enumerate(devices):
            x = x0 + (index % COLUMN_WIDTH) * PITCH_X
            y = (index // COLUMN_WIDTH) * PITCH_Y
            if kind == "pnp":
                x, y = x0, 3 * PITCH_Y + (index - 7) * PITCH_Y
            out += device_lines(name, kind, nets, x, y, labels)
        column += 1
    for number, label in enumerate(labels, start=1):
        out.append(label_line(number, *label))
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    text = sheet()
    if sys.argv[1:] == ["--check"]:
        sys.exit(0 if OUT.read_text() == text else 1)
    OUT.write_text(text)
