import sys
from pathlib import Path

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NMOS_LVT = "sky130_fd_pr__nfet_01v8_lvt"

UNIT = "w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58"
SWITCH = "w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42"
DRIVER = "w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42"
FILTER = "w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58"

BITS = 6
REFERENCE_UNITS = 5
UNITS_PER_LSB = 3
COPY_UNITS = 189


def device(name, drain, gate, source, body, model, size, comment=""):
    line = f"X{name} {drain} {gate} {source} {body} {model} {size}"
    return f"{line} $ {comment}" if comment else line


def reference():
    lines = [
        "* REFERENCE",
        f"* idac shares {REFERENCE_UNITS} units, so one unit carries idac / {REFERENCE_UNITS}, 20 nA, and the LSB is {UNITS_PER_LSB} units.",
    ]
    for index in range(1, REFERENCE_UNITS + 1):
        comment = "weak inversion, 20 um2 for a unit sigma near 2 %" if index == 1 else ""
        lines.append(device(f"reference{index}", "idac", "idac", "vss", "vss", NMOS, UNIT, comment))
    return lines


def preshift():
    return [
        "* PRE-SHIFT REFERENCE AND SOURCE",
        "* The branch carries (vdd - Vsg - Vgs) / Rp, so the shift grows where the PMOS threshold falls and",
        "* the shaper's up-room shrinks, while the ratio of Rlift to Rp cancels the poly corner.",
        "* The source copies the diode 1:1 with no gate filter. A noise voltage on its gate reaches SH with a gain",
        "* of 2 P / Vov, about 5, flat down to DC, so a filter's kT/C would cost more than the diode's own noise.",
        device("preshift_pmos", "preshift_top", "preshift_top", "vdd", "vdd", PMOS_LVT,
               "w=120 l=4 nf=12 ad=12.8 as=12.8 pd=94.4 ps=94.4", "overdrive near 0.11 V, so vdd less its Vsg follows V1"),
        "XRp preshift_top preshift_bottom vss sky130_fd_pr__res_high_po w=0.35 l=37.6 $ 38.5 kOhm, so that Rlift / Rp = 0.65",
        device("preshift_nmos", "preshift_bottom", "preshift_bottom", "vss", "vss", NMOS,
               "w=12 l=8 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74", "strong inversion near 9 uA, so its Vgs sets the floor of the shift"),
        device("preshift_source", "lift", "preshift_top", "vdd", "vdd", PMOS_LVT,
               "w=120 l=4 nf=12 ad=12.8 as=12.8 pd=94.4 ps=94.4", "stays saturated while LIFT follows the 80 fC peak at ff"),
        device("preshift_return", "sh", "preshift_bottom", "vss", "vss", NMOS,
               "w=12 l=8 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74", "takes the same current back out of SH, so the shaper output carries none"),
    ]


def full_scale():
    lines = [
        "* FULL-SCALE RETURN",
        f"* The sinks always draw 63 LSB from LIFT and SH together, so a PMOS copy of that current feeds LIFT.",
        f"* {COPY_UNITS} units, the full scale, set a diode, and the source copies it 1:1.",
    ]
    for index in range(1, COPY_UNITS + 1):
        lines.append(device(f"copy{index}", "scale", "idac", "vss", "vss", NMOS, UNIT))
    lines += [
        device("scale_diode", "scale", "scale", "vdd", "vdd", PMOS, "w=6 l=4 nf=3 ad=0.87 as=0.87 pd=8.58 ps=8.58", "3.8 uA"),
        device("scale_source", "lift", "scale", "vdd", "vdd", PMOS,
               "w=6 l=4 nf=3 ad=0.87 as=0.87 pd=8.58 ps=8.58", "the diode's size, since a larger ratio would copy the units' noise with gain"),
    ]
    return lines


def drivers():
    lines = ["* SWITCH DRIVERS"]
    for bit in range(BITS):
        comment = "static code, long channel for low leakage at 70 C" if bit == 0 else ""
        lines.append(device(f"clear{bit}n", f"clear{bit}", f"trim{bit}", "vss", "vss", NMOS, DRIVER, comment).replace(" $ ", " ; "))
        lines.append(device(f"clear{bit}p", f"clear{bit}", f"trim{bit}", "vdd", "vdd", PMOS, DRIVER))
        lines.append(device(f"set{bit}n", f"set{bit}", f"clear{bit}", "vss", "vss", NMOS, DRIVER))
        lines.append(device(f"set{bit}p", f"set{bit}", f"clear{bit}", "vdd", "vdd", PMOS, DRIVER))
    return lines


def steering():
    lines = [
        "* STEERING",
        "* A set bit draws its current from LIFT and raises the baseline. A clear bit draws it from SH,",
        "* so the shaper output's current does not change with the code.",
    ]
    for bit in range(BITS):
        comment = "transmission gates pass 0.7 to 1.7 V" if bit == 0 else ""
        lines.append(device(f"lift{bit}n", "lift", f"set{bit}", f"drain{bit}", "vss", NMOS, SWITCH, comment))
        lines.append(device(f"lift{bit}p", f"drain{bit}", f"clear{bit}", "lift", "vdd", PMOS, SWITCH))
        lines.append(device(f"dump{bit}n", "sh", f"clear{bit}", f"drain{bit}", "vss", NMOS, SWITCH))
        lines.append(device(f"dump{bit}p", f"drain{bit}", f"set{bit}", "sh", "vdd", PMOS, SWITCH))
    return lines


def sinks():
    lines = [
        "* SINKS",
        "* Every unit is a separate device, so it draws its own mismatch.",
    ]
    for bit in range(BITS):
        count = UNITS_PER_LSB << bit
        lines.append(f"* bit {bit}, {count} units")
        for index in range(1, count + 1):
            comment = "same unit as the reference" if bit == 0 and index == 1 else ""
            lines.append(device(f"sink{bit}_{index}", f"drain{bit}", "idac", "vss", "vss", NMOS, UNIT, comment))
        lines.append("")
    return lines[:-1]


def netlist():
    sections = [reference(), preshift(), full_scale(), drivers(), steering(), sinks()]
    lines = [
        ".subckt cedra_dac lift sh trim0 trim1 trim2 trim3 trim4 trim5 idac vdd vss",
        "* Generated by scripts/dac_netlist.py, so edit the script and run it again.",
        "",
    ]
    for section in sections:
        lines += section + [""]
    lines += [
        "* WIRE LOAD",
        "Xwire lift vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ estimated route to the shaper network, about 35 fF",
        "",
        ".ends cedra_dac",
    ]
    return "\n".join(lines) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("cells/cedra_dac.spice")
    target.write_text(netlist())


if __name__ == "__main__":
    main()
