"""Bitcell read current and write time from the cell bench."""
import sys

from sram_meas import timing, waves

WAVE_FILE = "cell.txt"


def measure(data, supply):
    """Read current in uA and write time in ns."""
    for name in ("time", "v(wl)", "i(vrblb)", "v(qb1)", "v(q2)", "v(qb2)"):
        if name not in data:
            raise waves.MeasurementError(f"{WAVE_FILE}: no vector {name}")
    time = data["time"]
    wordline = timing.first_crossing(time, data["v(wl)"], supply / 2, True)

    # read current settled at the end of the run, with the read cell still holding
    if timing.value_at(time, data["v(qb1)"], time[-1]) > supply / 2:
        raise waves.MeasurementError("the read flipped the cell")
    read_current = -timing.value_at(time, data["i(vrblb)"], time[-1])

    # write ends where Q falls through QB
    difference = data["v(q2)"] - data["v(qb2)"]
    flipped = timing.first_crossing(time, difference, 0.0, False, wordline)
    return {"cell_read_ua": 1e6 * read_current, "write_ns": 1e9 * (flipped - wordline)}


def main():
    folder = waves.run_dir()
    supply = waves.vdd()
    print(f"cell: reading {folder / WAVE_FILE}", flush=True)
    figures = measure(waves.read_wrdata(folder / WAVE_FILE), supply)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
