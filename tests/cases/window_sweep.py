# ============================================================================
# window_sweep.py  --  writes the window test sweep
# ============================================================================
"""Writes window_sweep.txt: IP's current rises 1 uA/V below 0.5 V and above
1.3 V and 1 nA/V between; IN's edges sit at 0.55 and 1.25 V.

    python3 tests/cases/window_sweep.py
"""
import pathlib


def slope(level, low, high):
    return 1e-6 if level < low or level >= high else 1e-9


def main():
    levels = [round(0.40 + 0.05 * index, 2) for index in range(21)]
    currents = {"ip": [0.0], "in": [0.0]}
    for below, above in zip(levels, levels[1:]):
        middle = (below + above) / 2
        currents["ip"].append(currents["ip"][-1] - slope(middle, 0.5, 1.3) * 0.05)
        currents["in"].append(currents["in"][-1] - slope(middle, 0.55, 1.25) * 0.05)
    lines = [" v(level)  i(vfp)  i(vfn)"]
    lines += [f" {level:.2f}  {ip:.6e}  {inn:.6e}" for level, ip, inn in zip(levels, currents["ip"], currents["in"])]
    pathlib.Path(__file__).with_name("window_sweep.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
