import sys
from pathlib import Path

from sheet import Sheet

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1]


def place(sheet, devices, columns=4):
    for index, (kind, arguments) in enumerate(devices):
        x, y = 400 * (index % columns), 300 * (index // columns)
        if kind == "mos":
            model, name, *rest = arguments
            sheet.mos(model, name, x, y, *rest)
        else:
            name, *rest = arguments
            getattr(sheet, kind)(name, x, y, *rest)


def detector():
    s = Sheet("detector.py")
    s.ports([("ipin", "TANKP"), ("ipin", "TANKN"), ("ipin", "VB"), ("ipin", "VREF"), ("opin", "DET"), ("opin", "DREF"),
             ("opin", "DTH"), ("ipin", "NBIAS"), ("iopin", "VDD"), ("iopin", "VSS")])
    place(s, [
        ("cap", ("C1", 40, 40, 1, "GATEP", "TANKP",
                 "coupling, 3.2 pF against about 20 fF of follower gate loses 0.5 to 0.8%, bottom plate on the tank")),
        ("cap", ("C2", 40, 40, 1, "GATEN", "TANKN", "coupling, same as C1")),
        ("res", ("R1", 0.35, 60, "VB", "GATEP", "VSS",
                 "gate bias, 56 kohm keeps the tank loss near 0.25% and the high-pass corner near 0.9 MHz")),
        ("res", ("R2", 0.35, 60, "VB", "GATEN", "VSS", "gate bias, same as R1")),
        ("mos", ("nfet_01v8_lvt", "M1", 16, 0.5, 4, "TANKP", "GATEP", "HOLD", "HOLD",
                 "follower, own p-well, 8 um2 for matching, 0.6 uA average. The drain on its own tank node holds "
                 "Vds at the conduction peak near the replicas' Vds at every amplitude, so DIBL cancels")),
        ("mos", ("nfet_01v8_lvt", "M2", 16, 0.5, 4, "TANKN", "GATEN", "HOLD", "HOLD", "follower, same as M1")),
        ("cap", ("C3", 11, 11, 1, "HOLD", "TANKCM",
                 "hold, 0.25 pF on the tank's common mode rather than VSS. The tank carries up to 0.1 V of "
                 "common mode at 2f0, which moves each node's peak, and the hold node now moves with it")),
        ("cap", ("C4", 7, 7, 1, "TANKCM", "TANKP",
                 "common-mode tap, 0.1 pF a side, ten times the load that the hold puts on TANKCM")),
        ("cap", ("C5", 7, 7, 1, "TANKCM", "TANKN", "common-mode tap, same as C4")),
        ("res", ("R3", 0.35, 21, "TANKCM", "VSS", "VSS", "tap bias, 20 kohm, a time constant of about 5 ns")),
        ("res", ("R4", 0.35, 6, "HOLD", "DET", "VSS",
                 "output, 5.6 kohm keeps the pin's and the comparator's capacitance off the hold node at 2f0, "
                 "while DET settles in under 10 ns")),
        ("mos", ("nfet_01v8", "M3", 1.8, 8, 1, "HOLD", "NBIAS", "VSS", "VSS",
                 "hold sink, 1.26 uA keeps the followers in weak inversion and centres the transfer error over "
                 "0.4 to 1.2 V between -40 and 125 C, L 8 for matching")),
        ("mos", ("nfet_01v8_lvt", "M4", 52, 0.5, 13, "VDD", "VB", "DREF", "DREF",
                 "replica, own p-well, 26 um2 for matching, about six times a follower's average current density")),
        ("mos", ("nfet_01v8", "M5", 16, 8, 4, "DREF", "NBIAS", "VSS", "VSS", "replica sink, 13.5 uA")),
        ("mos", ("nfet_01v8_lvt", "M6", 52, 0.5, 13, "VDD", "VREF", "DTH", "DTH", "threshold replica, own p-well, same as M4")),
        ("mos", ("nfet_01v8", "M7", 16, 8, 4, "DTH", "NBIAS", "VSS", "VSS", "threshold sink, same as M5")),
    ])
    return s


def comparator():
    s = Sheet("detector.py")
    s.ports([("ipin", "INP"), ("ipin", "INN"), ("opin", "FLAG"), ("ipin", "NBIAS"), ("iopin", "VDD"), ("iopin", "VSS")])
    place(s, [
        ("mos", ("nfet_01v8", "M1", 4, 0.5, 4, "TAIL", "NBIAS", "VSS", "VSS", "tail, four unit fingers, 20 uA for speed on a slow ramp")),
        ("mos", ("nfet_01v8_lvt", "M2", 32, 2, 8, "MIRROR", "INP", "TAIL", "TAIL",
                 "input, own p-well, 64 um2 for offset, body on TAIL for a low input range")),
        ("mos", ("nfet_01v8_lvt", "M3", 32, 2, 8, "OUT1", "INN", "TAIL", "TAIL", "input, same as M2")),
        ("mos", ("pfet_01v8_lvt", "M4", 16, 4, 4, "MIRROR", "MIRROR", "VDD", "VDD",
                 "mirror diode, 64 um2 for offset, W/L 4 keeps the pair deciding up to 1.2 V of input at ss")),
        ("mos", ("pfet_01v8_lvt", "M5", 16, 4, 4, "OUT1", "MIRROR", "VDD", "VDD", "mirror output, same as M4")),
        ("mos", ("pfet_01v8_lvt", "M6", 4, 1, 1, "OUT2", "OUT1", "VDD", "VDD",
                 "first inverter, W/L of M4 so that it trips at the balanced OUT1 level. Small, because its gate "
                 "charge on OUT1 sets the lag on a slow ramp")),
        ("mos", ("nfet_01v8", "M7", 2, 0.5, 2, "OUT2", "NBIAS", "VSS", "VSS", "first inverter pull-down, two unit fingers, half the tail")),
        ("mos", ("pfet_01v8_lvt", "M8", 1, 0.35, 1, "FLAG", "OUT2", "VDD", "VDD", "output inverter, minimum lvt length")),
        ("mos", ("nfet_01v8", "M9", 0.5, 0.15, 1, "FLAG", "OUT2", "VSS", "VSS", "output inverter")),
    ])
    return s


if __name__ == "__main__":
    detector().write(OUT / "detector.sch")
    comparator().write(OUT / "comparator.sch")
