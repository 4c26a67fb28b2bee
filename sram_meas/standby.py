"""Standby bench: idle supply current."""
from . import current
from .waves import MeasurementError, read_wrdata, run_dir

# The mean is taken over the run's last 20 ns.
WINDOW = 20e-9


def standby(waves):
    """Mean and largest supply current over the last window of the run."""
    for name in ("time", "idd"):
        if name not in waves:
            raise MeasurementError(f"no vector {name}")
    time, idd = waves["time"], waves["idd"]
    stop = time[-1]
    start = stop - WINDOW
    if start < time[0]:
        raise MeasurementError(f"the run is {(stop - time[0]) * 1e9:.3g} ns long, shorter than the window")
    average = current.mean(time, idd, start, stop)
    if average <= 0:
        raise MeasurementError(f"the mean standby current {average:.3g} A is not positive: "
                               "check the sign of idd and that the supply has settled")
    return average, current.peak(time, idd, start, stop)


def main():
    average, largest = standby(read_wrdata(run_dir() / "standby.dat"))
    print(f"idd_standby_ua = {average * 1e6:.6g}", flush=True)
    print(f"idd_standby_max_ua = {largest * 1e6:.6g}", flush=True)


if __name__ == "__main__":
    main()
