# ------------------------------------------------------------------------------
# divcaps.py  Types out the divider's MIM unit capacitors
# ------------------------------------------------------------------------------
"""Prints the unit-capacitor lines of cells/estro_div.spice, from the line
"* Cb" to the last Cff unit. The counts are the cell's design values.

Usage: python3 -m estro.divcaps
"""
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95"
BOTTOM_UNITS = 75
FEED_UNITS = {12: 16, 11: 18, 10: 20, 9: 23, 8: 27}


def lines():
    found = ["* Cb"]
    found += [f"{f'Xcb{index}':9s}VSS  pb   {UNIT}" for index in range(1, BOTTOM_UNITS + 1)]
    for units, count in FEED_UNITS.items():
        found += ["", f"* Cff, T = {units}"]
        found += [f"{f'Xf{units}_{index}':9s}VDDA {f'p{units}':5s}{UNIT}" for index in range(1, count + 1)]
    return found


def main():
    print("\n".join(lines()))


if __name__ == "__main__":
    main()
