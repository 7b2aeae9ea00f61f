import sys
from pathlib import Path

from sheet import Sheet

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1]

P = dict(
    pair_w=96, pair_nf=24,
    var_w=1600, var_nf=800, var_l=0.26, var_cap=30.7, var_cap_mf=4, var_res_w=1.41, var_res_l=1.2,
    trim=14.6, trim_mf=1,
    lsb_cap=15.55, msb_cap=22.1, lsb_sw=240, msb_sw=480, bank_res_l=21,
    ctail_mf=6, cfilt_mf=3, rfilt_l=310, mirror_l=0.8, mirror_finger=24, ckick=15.5,
)


def pair(p):
    s = Sheet("core.py")
    # The gates have ports of their own, so that the level above can put their drawn
    # resistance, which the models do not hold, between them and the tank.
    s.ports([("iopin", "TANKP"), ("iopin", "TANKN"), ("iopin", "GP"), ("iopin", "GN"), ("iopin", "CS"),
             ("iopin", "VSS")])
    w, nf = p["pair_w"], p["pair_nf"]
    s.mos("nfet_01v8", "M1", 0, 0, w, 0.15, nf, "TANKP", "GN", "CS", "VSS",
          f"{nf} fingers of 4 um, gm/2 Rp over 1.5 at CODE 0 ss -40 C in BAND 3")
    s.mos("nfet_01v8", "M2", 300, 0, w, 0.15, nf, "TANKN", "GP", "CS", "VSS",
          "same as M1, interdigitated with it")
    s.mos("nfet_01v8", "MD1", 0, 200, 8, 0.15, 2, "CS", "VSS", "CS", "VSS",
          "end dummy, shares the outer CS diffusion")
    s.mos("nfet_01v8", "MD2", 300, 200, 8, 0.15, 2, "CS", "VSS", "CS", "VSS",
          "end dummy, shares the outer CS diffusion")
    return s


def inverter(s, name, x, y, a, z, wn=1, wp=2):
    s.mos("pfet_01v8_lvt", f"MP{name}", x, y, wp, 0.35, 1, z, a, "VDD", "VDD",
          "lvt so that the gate still pulls up at ss 1.62 V -40 C")
    s.mos("nfet_01v8", f"MN{name}", x, y + 120, wn, 0.15, 1, z, a, "VSS", "VSS", "logic size")


def nand(s, name, x, y, a, b, z):
    s.mos("pfet_01v8_lvt", f"MPA{name}", x, y, 2, 0.35, 1, z, a, "VDD", "VDD", "logic size, lvt for ss")
    s.mos("pfet_01v8_lvt", f"MPB{name}", x + 200, y, 2, 0.35, 1, z, b, "VDD", "VDD", "logic size, lvt for ss")
    s.mos("nfet_01v8", f"MNA{name}", x, y + 120, 2, 0.15, 1, z, a, f"NS{name}", "VSS", "two in series, so doubled")
    s.mos("nfet_01v8", f"MNB{name}", x, y + 240, 2, 0.15, 1, f"NS{name}", b, "VSS", "VSS", "two in series, so doubled")


def tail(p):
    s = Sheet("core.py")
    s.ports([("iopin", "TD"), ("iopin", "NBIAS"), ("iopin", "IREF"), ("ipin", "EN"), ("ipin", "CODE0"),
             ("ipin", "CODE1"), ("ipin", "CODE2"), ("iopin", "VDD"), ("iopin", "VSS")])
    s.text("BIAS AND GATE FILTER", 0, -560)
    s.res("RIN", 0, -400, 1, 1.9, "IREF", "NBIAS", "VSS", "about 1 kohm between the pad and the diode")
    s.mos("nfet_01v8", "MREF", 200, -400, 5, 0.5, 5, "NBIAS", "NBIAS", "VSS", "VSS",
          "unit reference of the macro, 5 fingers of 1 um at 5 uA each")

    # At the same gate voltage a 30 um finger carries 24% (ff) to 49% (ss) more current per
    # micron than a 1 um one, and NBIAS must stay a 1 um diode for the other blocks. The legs
    # therefore mirror a local diode of their own finger width, fed through a PMOS mirror from a
    # copy of the unit reference. A small amplifier holds the copy's drain at NBIAS, because a
    # PMOS diode would put it anywhere from 0.7 to 1.4 V over the corners and the copy would
    # follow its drain by 12% a volt.
    s.text("REFERENCE COPY", 0, -1160)
    s.mos("nfet_01v8", "MCOPY", 0, -1000, 5, 0.5, 5, "NC", "NBIAS", "VSS", "VSS",
          "copy of the unit reference, 25 uA")
    s.mos("pfet_01v8_lvt", "MPD", 200, -1000, 10, 1, 1, "NC", "NPG", "VDD", "VDD",
          "feeds the copy, drain held at NBIAS to match MPM's")
    s.mos("pfet_01v8_lvt", "MPM", 400, -1000, 140, 1, 14, "NREF", "NPG", "VDD", "VDD",
          "fourteen fingers of MPD's, 350 uA, so every leg runs 7/6 of its nominal current")
    # The mirror runs at L 0.8 um and 1.6 times the width of the first cut, which cuts the legs' own
    # flicker 2.6 times at the same W/L. The base leg then just fits the model's 1010 um width
    # limit, which the folded extraction also meets. Fingers of 24 um keep the single mirror row
    # within 15 um of its guard ring.
    length, finger = p["mirror_l"], p["mirror_finger"]
    s.mos("nfet_01v8", "MNREF", 600, -1000, 4 * finger, length, 4, "NREF", "NREF", "VSS", "VSS",
          "four fingers at the legs' current density, at the centre of the mirror row")
    s.mos("nfet_01v8", "MOT", 0, -1300, 2, 0.5, 2, "NT", "NBIAS", "VSS", "VSS", "amplifier tail, two unit fingers, 10 uA")
    s.mos("nfet_01v8_lvt", "MIA", 200, -1300, 4, 1, 1, "NA", "NC", "NT", "VSS",
          "lvt leaves the tail 0.18 V at ss")
    s.mos("nfet_01v8_lvt", "MIB", 400, -1300, 4, 1, 1, "NPG", "NBIAS", "NT", "VSS", "same as MIA")
    s.mos("pfet_01v8_lvt", "MLA", 200, -1500, 4, 1, 1, "NA", "NA", "VDD", "VDD", "mirror load")
    s.mos("pfet_01v8_lvt", "MLB", 400, -1500, 4, 1, 1, "NPG", "NA", "VDD", "VDD", "mirror load")
    s.cap("CC", 600, -1300, 20, 20, 1, "NPG", "NC", "0.8 pF Miller cap across MPD, a 10% IREF step settles with 5% overshoot or less")

    s.res("RFILT", 400, -400, 0.35, p["rfilt_l"], "NREF", "NBF", "VSS",
          "about 300 kohm in ten 31 um segments, pole near 9 kHz with CFILT, the MOS caps and the leg gates; "
          "the reference copy's flicker and RFILT's own noise stay off the tank at 1 MHz")
    s.cap("CFILT", 600, -400, 30, 30, p["cfilt_mf"], "NBF", "VSS", "5.5 pF, stays charged while EN is low")
    # TD moves by tens of millivolts with each code step and reaches the filtered gate through
    # the legs' gate-drain capacitance. The node is made about six times larger, so the kick shrinks
    # in proportion.
    for index in range(4):
        s.mos("nfet_01v8", f"MCF{index}", 600 + 200 * index, -700, 100, 12, 2, "VSS", "NBF", "VSS", "VSS",
              "10.5 pF MOS cap in inversion in two 50 um fingers, four of them hold the filtered gate against TD steps")
    s.cap("CTAIL", 800, -400, 30, 30, p["ctail_mf"], "TD", "VSS", "11 pF, shunts the tail noise at 2f0")
    # The leg drains rise as EN turns the legs on and pull the filtered gate up through Cgd, which
    # the filter would take microseconds to recover. ENB falls at the same edge and pulls it back.
    s.cap("CKICK", 1000, -400, p["ckick"], p["ckick"], 1, "NBF", "ENB",
          "0.48 pF, cancels the leg charge step on NBF within 5% at every corner; bottom plate on the logic net")

    s.text("BASE LEG", 0, -160)
    # Switches in 6 um fingers at the mirror's current a finger, so that every strip stays within
    # its metal's current limit. L 0.3 keeps the generator's gate contacts on top.
    s.mos("nfet_01v8", "MSWB", 0, 0, 240, 0.3, 40, "TD", "SWB", "XB", "VSS",
          "a small drop at its 3.5 mA, the W/L of 120/0.15")
    s.mos("nfet_01v8", "MTB", 0, 200, 40 * finger, length, 40, "XB", "NBF", "VSS", "VSS",
          "ten times MNREF, 3.5 mA, start-up loop gain and the CODE 0 amplitude; under the model's 1010 um bin limit")

    # Code legs steer their current to TD or to VDD, so that a code step never moves the
    # mirror's drain and kicks the filtered gate, which would take microseconds to recover.
    s.text("STEERED CODE LEGS", 400, -160)
    x = 400
    for bit in range(3):
        fingers = 4 << bit
        current = 0.35 * (1 << bit)
        s.mos("nfet_01v8", f"MSW{bit}", x, 0, 6 * fingers, 0.3, fingers, "TD", f"SW{bit}", f"X{bit}", "VSS",
              f"to TD, a small drop at {current:g} mA")
        s.mos("nfet_01v8", f"MDP{bit}", x + 200, 0, 6 * fingers, 0.3, fingers, "VDD", f"DP{bit}", f"X{bit}", "VSS",
              "to VDD while the bit is low, same size as the TD switch")
        s.mos("nfet_01v8", f"MT{bit}", x, 200, finger * fingers, length, fingers, f"X{bit}", "NBF", "VSS", "VSS",
              f"{fingers} fingers, {current:g} mA, so a step of the code moves the tank by about 7%")
        x += 400

    s.text("ENABLE AND CODE LOGIC", 0, 440)
    inverter(s, "E1", 0, 600, "EN", "ENB")
    inverter(s, "E2", 200, 600, "ENB", "SWB", wn=2, wp=4)
    x = 400
    for bit in range(3):
        nand(s, f"C{bit}", x, 600, "EN", f"CODE{bit}", f"NC{bit}")
        inverter(s, f"C{bit}", x + 400, 600, f"NC{bit}", f"SW{bit}", wn=2, wp=4)
        nand(s, f"D{bit}", x, 1000, "EN", f"NC{bit}", f"ND{bit}")
        inverter(s, f"D{bit}", x + 400, 1000, f"ND{bit}", f"DP{bit}", wn=2, wp=4)
        x += 600
    return s


def varactor(p):
    s = Sheet("core.py")
    s.ports([("iopin", "TANKP"), ("iopin", "TANKN"), ("ipin", "VTUNE"), ("iopin", "VSS")])
    for side, x in (("P", 0), ("N", 400)):
        s.mos("nfet_01v8", f"MV{side}", x, 0, p["var_w"], p["var_l"], p["var_nf"], "VSS", f"VG{side}", "VSS", "VSS",
              "inversion-mode varactor, L 0.26 um for a low channel resistance, "
              "the shortest length whose fingers take gate contacts at both ends")
        s.res(f"RV{side}", x, -200, p["var_res_w"], p["var_res_l"], "VTUNE", f"VG{side}", "VSS",
              "about 0.55 kohm, FM noise against tank loss, see the design notes")
        s.cap(f"CV{side}", x + 150, -200, p["var_cap"], p["var_cap"], p["var_cap_mf"], f"VG{side}", f"TANK{side}",
              "coupling cap, twice the varactor at 1.4 V so the gate sees most of the swing")
        s.cap(f"CT{side}", x + 250, -200, p["trim"], p["trim"], p["trim_mf"], f"TANK{side}", "VSS",
              "fixed trim, sets the top of BAND 0 at ss, 1.62 V, 125 C and with high MIM at ff, with the detector's "
              "common-mode taps in place")
    return s


def bandbank(p):
    s = Sheet("core.py")
    s.ports([("iopin", "TANKP"), ("iopin", "TANKN"), ("ipin", "BAND0"), ("ipin", "BAND1"),
             ("iopin", "VDD"), ("iopin", "VSS")])
    bits = [(0, p["lsb_cap"], p["lsb_sw"], "0.23 pF differential step"),
            (1, p["msb_cap"], p["msb_sw"], "0.46 pF differential step")]
    x = 0
    for bit, cap, wsw, step in bits:
        s.cap(f"CP{bit}", x, 0, cap, cap, 1, f"SP{bit}", "TANKP", step)
        s.cap(f"CN{bit}", x + 300, 0, cap, cap, 1, f"SN{bit}", "TANKN", step)
        s.mos("nfet_01v8", f"MS{bit}", x + 150, 150, wsw, 0.15, wsw // 24, f"SP{bit}", f"G{bit}", f"SN{bit}", "VSS",
              "on resistance set the BAND 3 amplitude at ss 125 C, 0.34 V at a sixth of this width; "
              "fingers of 24 um as drawn")
        s.res(f"RP{bit}", x, 300, 0.35, p["bank_res_l"], f"SP{bit}", f"NB{bit}", "VSS",
              "20 kohm, holds the off switch at VDD under the swing")
        s.res(f"RN{bit}", x + 300, 300, 0.35, p["bank_res_l"], f"SN{bit}", f"NB{bit}", "VSS",
              "20 kohm, holds the off switch at VDD under the swing")
        inverter(s, f"B{bit}A", x, 500, f"BAND{bit}", f"NB{bit}")
        inverter(s, f"B{bit}B", x + 200, 500, f"NB{bit}", f"G{bit}")
        x += 800
    return s


if __name__ == "__main__":
    for cell in (pair, tail, varactor, bandbank):
        cell(P).write(OUT / f"{cell.__name__}.sch")
