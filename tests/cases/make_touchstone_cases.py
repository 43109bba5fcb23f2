# ----------------------------------------------------------------------------
# make_touchstone_cases.py : writes the good and cut Touchstone cases
# ----------------------------------------------------------------------------

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent

# Small-signal FET, Y parameters
GM   = 40e-3
GDS  = 2e-3
CGS  = 200e-15
CGD  = 20e-15
CDS  = 50e-15
Z0   = 50.0

START   = 1.0e9
STOP    = 3.0e9
POINTS  = 9


def fet_s(frequency):
    omega = 2 * np.pi * frequency
    y = np.array([[1j * omega * (CGS + CGD), -1j * omega * CGD],
                  [GM - 1j * omega * CGD,    GDS + 1j * omega * (CDS + CGD)]])
    unit = np.eye(2)
    return np.linalg.solve(unit + Z0 * y, unit - Z0 * y)


def row(values):
    return "  ".join(f"{value: e}" for value in values) + "  \n"


def good_text(scale=1.0):
    lines = [
        "!2-port S-parameter file\n",
        "!Title: common-source FET, small-signal Y model\n",
        "# Hz S RI R 50\n",
        "!freq           ReS11          ImS11          ReS21          ImS21"
        "          ReS12          ImS12          ReS22          ImS22\n",
    ]
    for frequency in np.linspace(START, STOP, POINTS):
        s = fet_s(frequency)
        pairs = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(row([frequency * scale] + [part for value in pairs for part in (value.real, value.imag)]))
    return lines


def main():
    lines = good_text()
    header = 4
    (HERE / "fet_good.s2p").write_text("".join(lines))

    # Cut inside the fifth number of the sixth row
    sixth = lines[header + 5]
    cut = sixth.index("e", 4 * 15) - 3
    (HERE / "cut_mid_line.s2p").write_text("".join(lines[:header + 5]) + sixth[:cut])

    (HERE / "cut_line_boundary.s2p").write_text("".join(lines[:-3]))

    repeated = lines[:header + 5] + [lines[header + 4]] + lines[header + 5:]
    (HERE / "repeated_line.s2p").write_text("".join(repeated))

    # GHz numbers under a Hz option line
    (HERE / "wrong_unit.s2p").write_text("".join(good_text(scale=1e-9)))


if __name__ == "__main__":
    main()
