"""Types out cells/trim_bank.spice: 31 identical units in five binary bits."""

from pathlib import Path

UNIT = "w=1.88u l=1.88u"
HEAD = """* Typed out by tools/trim_bank.py; change the script, not this file.
.subckt trim_bank TOP B0 B1 B2 B3 B4 S0 S1 S2 S3 S4 VSS

* Each unit is TOP, MIM, inner node a, switch, inner node b, MIM, VSS. The inner nodes are tied through rhigh to
* the bit's bias line S, which trim_bias holds at VSS when the bit is on and near VDD / 2 when it is off, so the
* capacitance depends on the code alone and not on charge left from standby.
* Bit k is 2^k units. Its switch and resistors are 2^k copies (m=) of the unit's own, not one wider device:
* a resistor's edge capacitance does not scale with its width, and a wider single device made the units of the
* large bits weigh up to 8 % more than the LSB, which broke the carry steps."""


def netlist():
    lines = [HEAD]
    for bit in range(5):
        units = 1 << bit
        copies = f" m={units}" if units > 1 else ""
        first = bit == 0
        lines.append(f"\n* BIT {bit}")
        lines.append(f"xs{bit} na{bit} B{bit} nb{bit} VSS sg13_lv_nmos w=0.24u l=0.13u{copies}"
                     + (" ; scaled with the unit, so the on resistance holds its RC" if first else ""))
        lines.append(f"xra{bit} na{bit} S{bit} VSS rhigh w=0.5u l=20u{copies}"
                     + (" ; about 50 kohm, a DC path for the inner node" if first else ""))
        lines.append(f"xrb{bit} nb{bit} S{bit} VSS rhigh w=0.5u l=40u{copies}")
        for unit in range(units):
            note = " ; the unit of every bit, sized with the ring for a span of 20 % on the drawn core" if first else ""
            lines.append(f"xct{bit}_{unit} TOP na{bit} cap_cmim {UNIT}{note}")
        for unit in range(units):
            lines.append(f"xcb{bit}_{unit} nb{bit} VSS cap_cmim {UNIT}")
    lines.append(".ends trim_bank")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).resolve().parent.parent.joinpath("cells", "trim_bank.spice").write_text(netlist())
