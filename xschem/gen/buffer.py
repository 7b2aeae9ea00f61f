import sys
from pathlib import Path

from sheet import Sheet

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1]


def buffer():
    s = Sheet("buffer.py")
    s.ports([("ipin", "TANKP"), ("ipin", "TANKN"), ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "NBIAS"),
             ("ipin", "EN"), ("iopin", "VDD"), ("iopin", "VSS")])

    s.text("INPUT DIVIDERS", 0, -160)
    s.cap("C1", 0, 0, 10.6, 10.6, 1, "GP", "TANKP",
          "series 0.23 pF, bottom plate on TANKP. With C2 and the M1 gate it passes about two thirds of the tank swing")
    s.cap("C2", 0, 200, 2.5, 2.5, 1, "GP", "VSS",
          "shunt 0.02 pF, small so that a 0.45 V tank at ss 125 C still gives -13 dBm")
    s.cap("C3", 600, 0, 10.6, 10.6, 1, "GN", "TANKN", "series 0.23 pF, bottom plate on TANKN")
    s.cap("C4", 600, 200, 2.5, 2.5, 1, "GN", "VSS", "shunt 0.02 pF")
    s.res("R1", 0, 400, 0.35, 40, "GP", "VB", "VSS", "41 kohm, input high-pass near 12 MHz")
    s.res("R2", 600, 400, 0.35, 40, "GN", "VB", "VSS", "41 kohm")

    s.text("PAIR AND TAIL", 0, 560)
    s.mos("nfet_01v8", "M1", 0, 700, 48, 0.15, 48, "OUTN", "GP", "CS", "VSS",
          "small pair for a small CS capacitance, because the 2f0 ripple on CS drives HD2. 24 units of two 1 um fingers each, common-centroid")
    s.mos("nfet_01v8", "M2", 600, 700, 48, 0.15, 48, "OUTP", "GN", "CS", "VSS", "OUTP follows TANKP in phase")
    s.mos("nfet_01v8", "M3", 0, 1000, 48, 0.15, 48, "CS", "VC", "TC", "VSS",
          "runs at the edge of saturation, so its channel isolates the 0.5 pF of M4 and M5 from CS. 48 fingers, so that no 1 um strip carries more than its three via1 cuts allow at 125 C")
    s.mos("nfet_01v8", "M4", 0, 1300, 160, 0.15, 80, "TC", "EN", "TM", "VSS",
          "EN switch above the mirror, so its 8 ohm drop does not reach the mirror Vgs")
    s.mos("nfet_01v8", "M5", 0, 1600, 920, 0.5, 46, "TM", "NBIAS", "VSS", "VSS",
          "46 fingers of 20 um, about 5.4 mA at tt. The current, not the gate swing, holds HD2 at ss 125 C")

    s.text("OUTPUT LOADS", 600, 860)
    s.cap("C5", 600, 1000, 12.1, 12.1, 1, "OUTP", "VSS",
          "0.3 pF shunt filters 2f0 harder than f0, trading 0.4 dB of output for 0.8 dB of HD2")
    s.cap("C6", 600, 1300, 12.1, 12.1, 1, "OUTN", "VSS", "shunt 0.3 pF")

    s.text("BIAS CHAIN", 1200, -160)
    s.res("R3", 1200, 0, 0.35, 39, "VDD", "VB", "VSS", "40 kohm, about 6 uA in the bias chain")
    s.res("R4", 1200, 300, 0.35, 20, "VB", "VC", "VSS", "21 kohm, puts the M3 gate 0.12 V below VB")
    s.mos("nfet_01v8", "M6", 1200, 600, 0.5, 0.15, 1, "VC", "VC", "Y", "VSS",
          "diode lifts VB by one nfet Vgs, so CS keeps the tail headroom at ss and -40 C")
    s.res("R5", 1220, 900, 0.35, 100, "Y", "VSS", "VSS", "100 kohm, 0.57 V at Y at tt")
    s.cap("C7", 1500, 600, 20, 20, 1, "VC", "VSS", "0.8 pF holds the M3 gate still at 2f0")
    return s


if __name__ == "__main__":
    buffer().write(OUT / "buffer.sch")
