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
        ("cap", ("C1", 20, 20, 1, "GATEP", "TANKP", "coupling, 0.82 pF against about 20 fF of follower gate loses about 2.5%")),
        ("cap", ("C2", 20, 20, 1, "GATEN", "TANKN", "coupling, same as C1")),
        ("res", ("R1", 0.35, 60, "VB", "GATEP", "VSS",
                 "gate bias, 56 kohm keeps the tank loss near 0.25% and the high-pass corner near 3.5 MHz")),
        ("res", ("R2", 0.35, 60, "VB", "GATEN", "VSS", "gate bias, same as R1")),
        ("mos", ("nfet_01v8_lvt", "M1", 8, 0.5, 2, "VDD", "GATEP", "DET", "DET",
                 "follower, own p-well, 4 um2 for matching, 2.5 uA average")),
        ("mos", ("nfet_01v8_lvt", "M2", 8, 0.5, 2, "VDD", "GATEN", "DET", "DET", "follower, same as M1")),
        ("cap", ("C3", 22, 22, 1, "DET", "VSS", "hold, 1 pF droops about 3 V/us with M3, ripple near 1 mV")),
        ("mos", ("nfet_01v8", "M3", 1, 0.5, 1, "DET", "NBIAS", "VSS", "VSS", "DET sink, one unit finger, 5 uA")),
        ("mos", ("nfet_01v8_lvt", "M4", 12, 0.5, 4, "VDD", "VB", "DREF", "DREF",
                 "replica, own p-well, 1.7 uA/um against 0.31 uA/um in a follower, 6 um2 for matching")),
        ("mos", ("nfet_01v8", "M5", 4, 0.5, 4, "DREF", "NBIAS", "VSS", "VSS", "replica sink, four unit fingers, 20 uA")),
        ("mos", ("nfet_01v8_lvt", "M6", 12, 0.5, 4, "VDD", "VREF", "DTH", "DTH", "threshold replica, own p-well, same as M4")),
        ("mos", ("nfet_01v8", "M7", 4, 0.5, 4, "DTH", "NBIAS", "VSS", "VSS", "threshold sink, same as M5")),
    ])
    return s


def comparator():
    s = Sheet("detector.py")
    s.ports([("ipin", "INP"), ("ipin", "INN"), ("opin", "FLAG"), ("ipin", "NBIAS"), ("iopin", "VDD"), ("iopin", "VSS")])
    place(s, [
        ("mos", ("nfet_01v8", "M1", 4, 0.5, 4, "TAIL", "NBIAS", "VSS", "VSS", "tail, four unit fingers, 20 uA for speed on a slow ramp")),
        ("mos", ("nfet_01v8_lvt", "M2", 16, 2, 4, "MIRROR", "INP", "TAIL", "TAIL",
                 "input, own p-well, 32 um2 for offset, body on TAIL for a low input range")),
        ("mos", ("nfet_01v8_lvt", "M3", 16, 2, 4, "OUT1", "INN", "TAIL", "TAIL", "input, same as M2")),
        ("mos", ("pfet_01v8_lvt", "M4", 8, 2, 2, "MIRROR", "MIRROR", "VDD", "VDD",
                 "mirror diode, 16 um2 at W/L 4 keeps its offset share below the pair, L 2 for speed")),
        ("mos", ("pfet_01v8_lvt", "M5", 8, 2, 2, "OUT1", "MIRROR", "VDD", "VDD", "mirror output, same as M4")),
        ("mos", ("pfet_01v8_lvt", "M6", 8, 2, 2, "OUT2", "OUT1", "VDD", "VDD",
                 "first inverter, same as M4 so that it trips at the balanced OUT1 level")),
        ("mos", ("nfet_01v8", "M7", 2, 0.5, 2, "OUT2", "NBIAS", "VSS", "VSS", "first inverter pull-down, two unit fingers, half the tail")),
        ("mos", ("pfet_01v8_lvt", "M8", 1, 0.35, 1, "FLAG", "OUT2", "VDD", "VDD", "output inverter, minimum lvt length")),
        ("mos", ("nfet_01v8", "M9", 0.5, 0.15, 1, "FLAG", "OUT2", "VSS", "VSS", "output inverter")),
    ])
    return s


if __name__ == "__main__":
    detector().write(OUT / "detector.sch")
    comparator().write(OUT / "comparator.sch")
