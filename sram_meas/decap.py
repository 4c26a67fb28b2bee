"""Decap bench: DC leakage of the supply decoupling."""
import sys

from . import current
from .waves import MeasurementError, read_wrdata, run_dir

DATA = "decap.dat"

# The mean is taken over the run's last nanosecond.
WINDOW = 1e-9

# Currents within 1 pA of zero are below what the run resolves (ngspice's gmin of 1e-12 S
# at about 1 V), so such a leakage is printed as this bound.
RESOLUTION = 1e-12


def leakage(waves):
    """DC supply current of the decap, or RESOLUTION when it is below what the run resolves."""
    for name in ("time", "idd"):
        if name not in waves:
            raise MeasurementError(f"no vector {name}")
    time, idd = waves["time"], waves["idd"]
    stop = time[-1]
    start = stop - WINDOW
    if start < time[0]:
        raise MeasurementError(f"the run is {(stop - time[0]) * 1e9:.3g} ns long, shorter than the window")
    average = current.mean(time, idd, start, stop)
    if average < -RESOLUTION:
        raise MeasurementError(f"the decap returns {-average:.3g} A to the supply at DC: check the sign of idd")
    return max(average, RESOLUTION), average


def main():
    print(f"reading {DATA} in {run_dir()}", file=sys.stderr)
    bound, average = leakage(read_wrdata(run_dir() / DATA))
    if bound > average:
        print(f"the DC current is {average:.3g} A, within the run's resolution of {RESOLUTION:.0e} A; "
              "decap_leak_ua is that bound", file=sys.stderr)
    print(f"decap_leak_ua = {bound * 1e6:.6g}", flush=True)


if __name__ == "__main__":
    main()
