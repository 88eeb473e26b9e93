#!/usr/bin/env python3
"""rfb schematic writer"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]


class Sheet:
    def __init__(self):
        self.texts, self.wires, self.parts = [], [], []
        self.labels = set()

    def text(self, body, x, y, size=0.25, layer=None):
        attrs = f"layer={layer}" if layer is not None else ""
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{{attrs}}}")

    def title(self, body, x, y):
        self.text(body, x, y, 0.4, 4)

    def label(self, x, y, net, flip=False):
        # one label per point, since xschem rejects overlapped instances
        if (x, y) in self.labels:
            return
        self.labels.add((x, y))
        name = f"l{len(self.labels)}"
        self.parts.append(f"C {{devices/lab_pin.sym}} {x} {y} {2 if flip else 0} 0 "
                          f"{{name={name} sig_type=std_logic lab={net}}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng, note=None):
        self.parts.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\n"
                          f"ng={ng}\nm=1\nmodel=sg13_lv_{kind}\nspiceprefix=X\n}}")
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.wires.append(f"N {x + 20} {y - 30} {x + 20} {y - 60} {{lab={top}}}")
        self.wires.append(f"N {x + 20} {y + 30} {x + 20} {y + 60} {{lab={bottom}}}")
        self.wires.append(f"N {x + 20} {y} {x + 90} {y} {{lab={b}}}")
        self.label(x - 20, y, g)
        self.label(x + 20, y - 60, top)
        self.label(x + 20, y + 60, bottom)
        self.label(x + 90, y, b, flip=True)
        if note:
            self.text(note, x + 110, y - 25, 0.2)

    def rsil(self, name, x, y, p, m, w, l, note, bends=0):
        self.parts.append(f"C {{sg13g2_pr/rsil.sym}} {x} {y} 0 0 {{name={name}\nw={w}\nl={l}\nmodel=rsil\n"
                          f"body=vss\nspiceprefix=X\nb={bends}\nm=1\n}}")
        self.wires.append(f"N {x} {y - 30} {x} {y - 60} {{lab={p}}}")
        self.wires.append(f"N {x} {y + 30} {x} {y + 60} {{lab={m}}}")
        self.label(x, y - 60, p)
        self.label(x, y + 60, m)
        self.text(note, x + 20, y - 25, 0.2)


PINS = ([("iopin", "in"), ("iopin", "out"), ("ipin", "ib"), ("ipin", "vbn")]
        + [("ipin", f"en{i}") for i in range(8)]
        + [("ipin", f"cf{i}") for i in range(3)]
        + [("iopin", "vdd"), ("iopin", "vss")])


def schematic():
    sheet = Sheet()
    sheet.text("Feedback resistor", -500, -820, 0.6, 4)
    sheet.text("Written by cells/rfb_sch.py, so change the script, not this file.", -500, -760, 0.25)

    # reference mirror
    sheet.title("current reference", -80, -700)
    sheet.text("ibr is mirrored to pg. xmpb sets the chain for k = 8, and each\n"
               "slice that is off adds one leg, because an off slice's MI leaks\n"
               "two to four times the gate current of an on slice out of in.", -80, -670)
    sheet.mos("nmos", "mnr", -20, 0, "ib", "ib", "vss", "vss", "5u", "4u", 5, "5 uA from bias")
    sheet.mos("nmos", "mns", -20, 160, "pg", "ib", "vss", "vss", "1u", "4u", 1, "one of mnr's five fingers, 1 uA")
    sheet.mos("pmos", "mpr", -20, 320, "pg", "pg", "vdd", "vdd", "4u", "4u", 4, "four 1 um fingers, long for matching")
    sheet.mos("pmos", "mpb", -20, 480, "g", "pg", "vdd", "vdd", "2u", "3u", 2, "0.8 uA into the replica at k = 8")

    # slice legs
    sheet.title("one leg per slice, on while its en is low", 420, -700)
    for i in range(8):
        y = -480 + 140 * i
        sheet.mos("pmos", f"msw{i}", 440, y, f"sw{i}", f"en{i}", "vdd", "vdd", "0.5u", "0.13u", 1,
                  "switch" if i == 0 else None)
        sheet.mos("pmos", f"mu{i}", 760, y, "g", "pg", f"sw{i}", "vdd", "1u", "6u", 1,
                  "0.2 uA leg" if i == 0 else None)

    # feedback group legs
    sheet.title("one leg per feedback group, on while its bit is high", 420, 700)
    sheet.text("An on group's switch leaks gate current into in, which the chain\n"
               "carries in reverse. These legs keep the CSA baseline, and with it\n"
               "ML's saturation, at fast_hot with CF = 8 pF.", 420, 730)
    group_legs = (("2u", "5u", 2, "0.5 uA, 1 pF group"), ("4u", "5u", 4, "1 uA, 2 pF group"),
                  ("8u", "5u", 8, "2 uA, 4 pF group"))
    for i, (w, l, ng, note) in enumerate(group_legs):
        y = 880 + 300 * i
        sheet.mos("pmos", f"mci{i}", 120, y, f"cfb{i}", f"cf{i}", "vdd", "vdd", "0.5u", "0.13u", 1,
                  "inverter" if i == 0 else None)
        sheet.mos("nmos", f"mcn{i}", 120, y + 140, f"cfb{i}", f"cf{i}", "vss", "vss", "0.3u", "0.13u", 1)
        sheet.mos("pmos", f"mcs{i}", 440, y, f"cs{i}", f"cfb{i}", "vdd", "vdd", "0.5u", "0.13u", 1)
        sheet.mos("pmos", f"mcu{i}", 760, y, "g", "pg", f"cs{i}", "vdd", w, l, ng, note)

    # gate replica
    sheet.title("gate replica", 1180, -700)
    sheet.text("xma is 150 copies of a chain device side by side, and xmb is one\n"
               "5 um finger of MI, at a quarter of MI's current density for k = 8.\n"
               "The chain's current then follows ibr over MI's current at every corner.", 1180, -670)
    sheet.mos("nmos", "ma", 1180, 0, "g", "g", "s", "vss", "22.5u", "10u", 150, "0.15 um fingers like the chain")
    sheet.mos("nmos", "mb", 1180, 160, "s", "s", "vss", "vss", "5u", "0.5u", 1, "one MI finger")

    # chain from in up to ols
    sheet.title("feedback chain, source on in", 1700, -700)
    nodes = ["in"] + [f"n{i}" for i in range(1, 10)] + ["ols"]
    for i in range(10, 0, -1):
        sheet.mos("nmos", f"r{i}", 1700, -480 + 120 * (10 - i), nodes[i], "g", nodes[i - 1], "vss",
                  "0.15u", "10u", 1, "W/L 0.0015 in all" if i == 10 else None)

    # level shift
    sheet.title("level shift", 2300, -700)
    sheet.text("out sits about 75 mV above the chain's upper end to keep ML\nsaturated at fast_hot. The sink current comes from out through\nthe slices that are on, so it is kept small against ML's 21 uA,\nor one slice alone at k = 1 runs MF out of headroom.\n"
               "mls sits near triode at fast_hot, and its drain conductance loads\nout through rls. At k = 1 it lowered the CSA's open-loop gain and\nthe charge gain, so the sink is narrow and rls is large.", 2300, -670)
    sheet.rsil("rls", 2380, 0, "out", "ols", "0.5u", "410u", "115 kOhm in 20 legs, 68 mV cold,\n77 mV at tt and hot", bends=19)
    sheet.mos("nmos", "mls", 2360, 120, "ols", "vbn", "vss", "vss", "2u", "6u", 1)
    sheet.text("0.67 uA from the ML line", 2470, 140, 0.2)

    pins = [f"C {{devices/{kind}.sym}} -500 {-400 + 40 * n} 0 0 {{name=p{n + 1} lab={net}}}"
            for n, (kind, net) in enumerate(PINS)]
    return "\n".join(HEADER + sheet.texts + sheet.wires + pins + sheet.parts) + "\n"


def symbol():
    lines = HEADER[:2] + ['K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}'] + HEADER[3:]
    lines += ["L 4 -80 -120 80 -120 {}", "L 4 80 -120 80 260 {}", "L 4 80 260 -80 260 {}", "L 4 -80 260 -80 -120 {}"]

    # pin order of the netlist: in out ib vbn en0..en7 cf0..cf2 vdd vss
    left = [("in", "inout"), ("ib", "in"), ("vbn", "in")] + [(f"en{i}", "in") for i in range(8)]
    left += [(f"cf{i}", "in") for i in range(3)]
    for n, (net, direction) in enumerate(left):
        y = -80 + 25 * n
        lines += [f"L 4 -100 {y} -80 {y} {{}}", f"T {{{net}}} -75 {y - 10} 0 0 0.2 0.2 {{}}",
                  f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={net} dir={direction}}}"]
        if net == "in":
            lines += ["L 4 80 0 100 0 {}", "T {out} 75 -10 0 1 0.2 0.2 {}",
                      "B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}"]
    lines += ["L 4 40 -140 40 -120 {}", "T {vdd} 45 -116 0 0 0.2 0.2 {}",
              "B 5 37.5 -142.5 42.5 -137.5 {name=vdd dir=inout}",
              "L 4 40 260 40 280 {}", "T {vss} 45 236 0 0 0.2 0.2 {}",
              "B 5 37.5 277.5 42.5 282.5 {name=vss dir=inout}",
              "T {@symname} -80 268 0 0 0.3 0.3 {}", "T {@name} -75 -145 0 0 0.2 0.2 {}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "rfb.sch").write_text(schematic())
    (HERE / "rfb.sym").write_text(symbol())
    print("wrote cells/rfb.sch and cells/rfb.sym")
