"""Read static noise margin from the bitcell butterfly."""
import sys

import numpy as np

from sram_meas import waves

# the two half sweeps that benches/snm.sp writes
FORCED_Q_FILE = "snm_force_q.txt"
FORCED_QB_FILE = "snm_force_qb.txt"

# the cell's storage node ports as the bench names them
Q = "v(q)"
QB = "v(qb)"


def lobe_squares(curve_a, curve_b):
    """Side of the largest square inside each lobe of a butterfly, in volts.

    curve_a holds (q, qb) points of the QB inverter (q forced), curve_b those of the Q
    inverter (qb forced), both in the (q, qb) plane. Returns (side of the lobe holding
    Q low, side of the lobe holding Q high). A lobe that has closed reads as 0, or as
    the few microvolts by which a curve runs past its stable point.
    """
    # rotate by 45 degrees: a square's diagonal inside a lobe lies along u at fixed v
    rotated = []
    for name, (q, qb) in (("a", curve_a), ("b", curve_b)):
        q = np.asarray(q, dtype=float)
        qb = np.asarray(qb, dtype=float)
        if q.shape != qb.shape or q.ndim != 1 or q.size < 3:
            raise waves.MeasurementError(f"curve {name}: needs at least 3 matching (q, qb) points")
        if not (np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
            raise waves.MeasurementError(f"curve {name}: a value is not finite")
        v = (qb - q) / np.sqrt(2.0)
        u = (q + qb) / np.sqrt(2.0)
        order = np.argsort(v, kind="stable")
        rotated.append((v[order], u[order]))
    (v_a, u_a), (v_b, u_b) = rotated

    # compare the curves where both are defined
    low = max(v_a[0], v_b[0])
    high = min(v_a[-1], v_b[-1])
    if not high > low:
        raise waves.MeasurementError("the two transfer curves do not overlap")
    grid = np.union1d(v_a, v_b)
    grid = grid[(grid >= low) & (grid <= high)]
    diagonal = np.interp(grid, v_a, u_a) - np.interp(grid, v_b, u_b)

    # a diagonal of length d belongs to a square of side d / sqrt(2)
    side_q_low = max(float(np.max(diagonal)), 0.0) / np.sqrt(2.0)
    side_q_high = max(float(np.max(-diagonal)), 0.0) / np.sqrt(2.0)
    return side_q_low, side_q_high


def read_snm(curve_a, curve_b):
    """The smaller lobe's square side in volts."""
    return min(lobe_squares(curve_a, curve_b))


def load_curve(path, forced, sensed, supply):
    """Read one half sweep and check that it forced the node it names and moved the other."""
    data = waves.read_wrdata(path)
    for name in (forced, sensed):
        if name not in data:
            raise waves.MeasurementError(f"{path}: no vector {name}")
    sweep = data[next(iter(data))]
    x = data[forced]
    y = data[sensed]
    if x.size < 20:
        raise waves.MeasurementError(f"{path}: only {x.size} points")
    if abs(x.min()) > 0.01 * supply or abs(x.max() - supply) > 0.01 * supply:
        raise waves.MeasurementError(f"{path}: {forced} sweeps {x.min():.3f} to {x.max():.3f} V, not 0 to {supply} V")

    # the forced node follows the source through 1 milliohm, so a node forced through
    # another name, or a port that reaches no node, shows here
    if np.max(np.abs(x - sweep)) > 0.001 * supply:
        raise waves.MeasurementError(f"{path}: {forced} does not follow the sweep; the bench forced another node")
    if y.min() < -0.1 * supply or y.max() > 1.1 * supply:
        raise waves.MeasurementError(f"{path}: {sensed} leaves the supply range")
    if not y.min() < supply / 2 < y.max():
        raise waves.MeasurementError(f"{path}: {sensed} stays on one side of half the supply; no inverter drives it")
    return data


def main():
    folder = waves.run_dir()
    supply = waves.vdd()
    print(f"snm: reading the butterfly in {folder}", flush=True)
    forced_q = load_curve(folder / FORCED_Q_FILE, Q, QB, supply)
    forced_qb = load_curve(folder / FORCED_QB_FILE, QB, Q, supply)

    # both curves in the (q, qb) plane
    curve_a = (forced_q[Q], forced_q[QB])
    curve_b = (forced_qb[Q], forced_qb[QB])
    side_q_low, side_q_high = lobe_squares(curve_a, curve_b)
    print(f"snm: lobe with Q low {1e3 * side_q_low:.1f} mV, with Q high {1e3 * side_q_high:.1f} mV", flush=True)
    print(f"read_snm_mv = {1e3 * min(side_q_low, side_q_high):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
