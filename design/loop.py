#!/usr/bin/env python3
import argparse
import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE_OUT = ROOT / "spice" / "loop.spice"
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402

# sampling and signal
FS = 24e6
TS = 1 / FS
OSR = 48
N_FFT = 65536
SIGNAL_BIN = 227
SEEDS = (11, 12)
CHECK_SEEDS = (21, 22)
AMPLITUDES_DB = np.arange(-12.0, -0.5, 1.0)
SEARCH_AMPLITUDES_DB = np.array([-7.0, -6.0, -5.5, -5.0, -4.5, -4.0])
DC_LEVELS = np.linspace(-0.8, 0.8, 17)

# loop
K1 = 1.0
FIR = np.full(4, 0.25)
RC_CORNERS = (0.96, 1.04)
JITTER_DESIGN = 20e-12
G_START = (math.pi / OSR) ** 2 / 3

# circuit
VREF_SWING = 0.4
FULL_SCALE = 1.0
RIN = 16e3
RDAC = 25.6e3
C1 = 23.75e-12
C2 = 8e-12
A1 = TS / (RIN * C1)
A1A2 = 0.06
STATE_LIMIT = 0.5
Y1_LIMIT = STATE_LIMIT / A1
Y2_LIMIT = STATE_LIMIT / A1A2
RPPD_SHEET = 256.9e6
RPPD_END = 70.0


def finite_array(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if length is not None and array.size != length:
        raise ValueError(f"{name} needs {length} entries, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def compensation_weights(k2, fir=FIR, k1=K1):
    """Weights into integrator 2 that restore L(s) = k1/s^2 + k2/s behind the FIR.

    Tap i is an RTZ pulse over [i + 1/2, i + 1): moments mu0 = 1, mu1 = i + 3/4.
    Its sampled response at t = n > i is w_i (mu0 n - mu1) through both
    integrators plus c_i mu0 through the second one alone; the reference is one
    pulse of tap 0 through k1/s^2 + k2/s. Matching at n = 1 .. len(fir) gives a
    lower-triangular system, solved row by row.
    """
    fir = finite_array(fir, "fir taps")
    k1 = finite_number(k1, "k1")
    k2 = finite_number(k2, "k2")
    mu1 = np.arange(fir.size) + 0.75
    weights = np.zeros(fir.size)
    for n in range(1, fir.size + 1):
        reference = k1 * (n - 0.75) + k2
        ramps = np.sum(fir[:n] * (n - mu1[:n]))
        weights[n - 1] = reference - ramps - np.sum(weights[: n - 1])
    return weights


def expm(matrix):
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0**squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def half_period_map(rc, g):
    """x(t + 1/2) = phi x(t) + gamma [u, v_fir, v_comp] for inputs held over the half period.

    y1' = (u - v_fir - g y2) / rc, y2' = (y1 - v_comp) / rc.
    """
    a = np.array([[0.0, -g], [1.0, 0.0]]) / rc
    b = np.array([[1.0, -1.0, 0.0], [0.0, 0.0, -1.0]]) / rc
    augmented = np.zeros((5, 5))
    augmented[:2, :2] = a
    augmented[:2, 2:] = b
    step = expm(0.5 * augmented)
    return step[:2, :2], step[:2, 2:]


def loop_response(fir, c, g=0.0, rc=1.0, cycles=8):
    """Sampled loop response -y2(n), n = 1 .. cycles, to one decision d(0) = 1."""
    fir = finite_array(fir, "fir taps")
    c = finite_array(c, "compensation weights", fir.size)
    phi, gamma = half_period_map(finite_number(rc, "rc"), finite_number(g, "g"))
    x = np.zeros(2)
    response = []
    for n in range(cycles):
        dac = np.zeros(3)
        if n < fir.size:
            dac[1:] = 2.0 * np.array([fir[n], c[n]])
        x = phi @ x
        x = phi @ x + gamma @ dac
        response.append(-x[1])
    return np.array(response)


def lane_maps(rc, g):
    """Half-period maps phi (2, 2, L) and gamma (2, 3, L), one per lane."""
    lanes = rc.size
    phi = np.empty((2, 2, lanes))
    gamma = np.empty((2, 3, lanes))
    cache = {}
    for lane in range(lanes):
        key = (float(rc[lane]), float(g[lane]))
        if key not in cache:
            cache[key] = half_period_map(*key)
        phi[:, :, lane], gamma[:, :, lane] = cache[key]
    return phi, gamma


def full_period(phi, gamma, c, fir=FIR):
    """Full-period state map m, input drives of the two halves, and the feedback of each tap at height 2."""
    m = np.einsum("ijl,jkl->ikl", phi, phi)
    drive_a = np.einsum("ijl,jl->il", phi, gamma[:, 0])
    drive_b = gamma[:, 0]
    feedback = 2.0 * (gamma[None, :, 1] * fir[:, None, None] + gamma[None, :, 2] * c[:, None, :])
    return m, drive_a, drive_b, feedback


def edge_jitter(seed, cycles):
    """Normalised pulse-width error (rising edge n+1 minus falling edge n+1/2) per cycle, and an input phase."""
    rng = np.random.Generator(np.random.PCG64(seed))
    falling = rng.standard_normal(cycles)
    rising = rng.standard_normal(cycles + 1)
    phase = rng.uniform(0.0, 2.0 * np.pi)
    return rising[1:] - falling, phase


def modulate(amplitude, rc, g, c, jitter, seed_index, seeds=SEEDS, cycles=N_FFT, signal_bin=SIGNAL_BIN):
    """Bitstreams d(n) (cycles, L) of the normalised loop for a coherent sine, one lane per column."""
    lanes = amplitude.size
    c = finite_array(np.ravel(c), "compensation weights").reshape(FIR.size, lanes)
    m, drive_a, drive_b, feedback = full_period(*lane_maps(rc, g), c)
    taps = feedback.shape[0]

    width_error = np.empty((cycles, len(seeds)))
    phases = np.empty(len(seeds))
    for s, seed in enumerate(seeds):
        width_error[:, s], phases[s] = edge_jitter(seed, cycles)
    area_gain = 2.0 * jitter / TS

    # input at the half-period midpoints, folded into sin and cos of omega n
    omega = 2 * np.pi * signal_bin / cycles
    phase = phases[seed_index]
    drive_sin = np.zeros((2, lanes))
    drive_cos = np.zeros((2, lanes))
    for offset, drive in ((0.25, drive_a), (0.75, drive_b)):
        drive_sin += drive * amplitude * np.cos(omega * offset + phase)
        drive_cos += drive * amplitude * np.sin(omega * offset + phase)
    sin_n = np.sin(omega * np.arange(cycles))
    cos_n = np.cos(omega * np.arange(cycles))

    # feedback kernels rotated to the ring buffer slot of d(n)
    rotated = np.stack([feedback[(slot - np.arange(taps)) % taps] for slot in range(taps)])

    x = np.zeros((2, lanes))
    ring = np.zeros((taps, lanes))
    bits = np.empty((cycles, lanes), dtype=np.int8)
    for n in range(cycles):
        d = np.where(x[1] >= 0.0, 1.0, -1.0)
        bits[n] = d
        slot = n % taps
        ring[slot] = d
        fed = np.einsum("tkl,tl->kl", rotated[slot], ring)

        # every tap of the slot shares its two clock edges
        fed *= 1.0 + area_gain * width_error[n, seed_index]
        x = m[:, 0] * x[0] + m[:, 1] * x[1] + drive_sin * sin_n[n] + drive_cos * cos_n[n] + fed
    return bits


def band_powers(rows, signal_bin=SIGNAL_BIN, osr=OSR):
    return spectrum.band_powers(rows, signal_bin, osr)


def sndr_db(rows, signal_bin=SIGNAL_BIN, osr=OSR):
    return np.atleast_1d(spectrum.sndr_db(rows, signal_bin, osr))


def peak_sndr(c, g, rc_values, jitters, amplitudes_db=AMPLITUDES_DB, seeds=SEEDS, cycles=N_FFT):
    """Peak SNDR over amplitude, powers averaged over seeds, for every design x rc x jitter.

    c: (D, taps) compensation weights, g: (D,).
    Returns the peaks (D, rc, jitter) in dB and the table (D, rc, jitter, amplitude).
    """
    c = np.atleast_2d(np.asarray(c, dtype=float))
    g = np.atleast_1d(np.asarray(g, dtype=float))
    grid = np.meshgrid(np.arange(g.size), np.arange(len(rc_values)), np.arange(len(jitters)),
                       np.arange(len(amplitudes_db)), np.arange(len(seeds)), indexing="ij")
    design, rc_index, jitter_index, amplitude_index, seed_index = (axis.ravel() for axis in grid)
    amplitude = 10 ** (np.asarray(amplitudes_db)[amplitude_index] / 20)
    bits = modulate(amplitude, np.asarray(rc_values)[rc_index], g[design], c[design].T,
                    np.asarray(jitters)[jitter_index], seed_index, seeds, cycles)

    # powers averaged over the seeds before the ratio
    signal_power = np.empty(bits.shape[1])
    noise_power = np.empty(bits.shape[1])
    for start in range(0, bits.shape[1], 256):
        lanes = slice(start, start + 256)
        signal_power[lanes], noise_power[lanes] = band_powers(bits[:, lanes].T)
    shape = (g.size, len(rc_values), len(jitters), len(amplitudes_db), len(seeds))
    table = 10 * np.log10(signal_power.reshape(shape).mean(-1) / noise_power.reshape(shape).mean(-1))
    return table.max(axis=-1), table


def state_peaks(c, g, rc, dc_levels=DC_LEVELS, cycles=4096, preset_taps=0.0):
    """Largest |y1| at the sampling instants, |y1| mid-period and |y2| over DC inputs, from a cleared start.

    c: (D, taps), g: (D,); returns three arrays (D,). preset_taps is what the
    delayed taps hold at release: 0 for a cleared start, -1 for bit 0.
    """
    c = np.atleast_2d(np.asarray(c, dtype=float))
    g = np.atleast_1d(np.asarray(g, dtype=float))
    design = np.repeat(np.arange(g.size), dc_levels.size)
    level = np.tile(dc_levels, g.size)
    phi, gamma = lane_maps(np.full(design.size, float(rc)), g[design])
    weights = 2.0 * np.stack([np.broadcast_to(FIR[:, None], (FIR.size, design.size)), c[design].T])
    x = np.zeros((2, design.size))
    history = np.full((FIR.size, design.size), float(preset_taps))
    peak_y1 = np.zeros(design.size)
    peak_y1_mid = np.zeros(design.size)
    peak_y2 = np.zeros(design.size)
    for n in range(cycles):
        history = np.roll(history, 1, axis=0)
        history[0] = np.where(x[1] >= 0.0, 1.0, -1.0)
        x = np.einsum("ijl,jl->il", phi, x) + gamma[:, 0] * level
        peak_y1_mid = np.maximum(peak_y1_mid, np.abs(x[0]))
        dac = np.einsum("ktl,tl->kl", weights, history)
        x = np.einsum("ijl,jl->il", phi, x) + gamma[:, 0] * level + np.einsum("ikl,kl->il", gamma[:, 1:], dac)
        peak_y1 = np.maximum(peak_y1, np.abs(x[0]))
        peak_y2 = np.maximum(peak_y2, np.abs(x[1]))
    shape = (g.size, dc_levels.size)
    return tuple(peak.reshape(shape).max(axis=1) for peak in (peak_y1, peak_y1_mid, peak_y2))


def search_score(parameters):
    """Worse-rc peak SNDR at 20 ps less 40 dB per unit of state overshoot, and the overshoot.

    The state peaks do not fall monotonically with rc, so all three rc values are checked.
    """
    c = design_weights(parameters)
    peaks, _ = peak_sndr(c, parameters[:, 1], RC_CORNERS, [JITTER_DESIGN], SEARCH_AMPLITUDES_DB)
    overshoot = 0
    for rc in (RC_CORNERS[0], 1.0, RC_CORNERS[1]):
        y1, y1_mid, y2 = state_peaks(c, parameters[:, 1], rc, cycles=1024)
        overshoot = np.maximum(overshoot, np.maximum(0, np.maximum(y1, y1_mid) / Y1_LIMIT - 1)
                               + np.maximum(0, y2 / Y2_LIMIT - 1))
    return peaks.min(axis=1)[:, 0] - 40 * overshoot, overshoot


def search(rounds=24, population=48, elite=12, seed=5):
    """Bounded cross-entropy search: sample around a mean, refit it to the best quarter, repeat.

    Free: k2 (c0 = k2 + 3/16, as the moments give), g, c1, c2, c3. The result is
    the final mean rather than the luckiest sample, so that it does not lean on
    the two seeds. The state limits bind near the optimum and the mean of a
    feasible elite can still overshoot; then the best feasible sample of the
    last round is taken instead.
    """
    lower = np.array([1.0, 0.0, 0.2, 0.1, 0.05])
    upper = np.array([2.8, 3.0e-3, 1.0, 0.7, 0.4])
    rng = np.random.Generator(np.random.PCG64(seed))
    mean = np.array([2.0, G_START, *compensation_weights(2.0)[1:]])
    spread = 0.25 * (upper - lower)
    for round_index in range(rounds):
        candidates = np.clip(mean + spread * rng.standard_normal((population, mean.size)), lower, upper)
        score, overshoot = search_score(candidates)
        chosen = candidates[np.argsort(score)[-elite:]]
        mean = chosen.mean(axis=0)
        spread = np.maximum(chosen.std(axis=0), 0.02 * (upper - lower))
        print(f"round {round_index + 1:2d}: elite {np.sort(score)[-elite:].mean():6.2f} dB, best {score.max():6.2f} dB; "
              f"mean k2 {mean[0]:.3f} g {mean[1]:.3e} c1..c3 {mean[2]:.3f} {mean[3]:.3f} {mean[4]:.3f}", flush=True)

    mean_score, mean_overshoot = search_score(mean[None])
    if mean_overshoot[0] > 0:
        feasible = np.flatnonzero(overshoot == 0)
        mean = candidates[feasible[np.argmax(score[feasible])]]
        print(f"final mean overshoots the state limits by {mean_overshoot[0]:.3f}; "
              f"taking the best feasible sample of the last round")
    else:
        print(f"final mean scores {mean_score[0]:.2f} dB")
    return mean[0], mean[1], design_weights(mean[None])[0]


def design_weights(parameters):
    """Compensation weights (D, 4) from rows of k2, g, c1, c2, c3."""
    c0 = np.array([compensation_weights(k2)[0] for k2 in parameters[:, 0]])
    return np.column_stack([c0, parameters[:, 2:]])


def rppd_length(resistance):
    return (resistance - RPPD_END) / RPPD_SHEET


def circuit_values(g, c):
    """Resistors and capacitors, per side, for the normalised coefficients."""
    a2 = A1A2 / A1
    values = {
        "c1": C1,
        "c2": C2,
        "rin": RIN,
        "rdac": RDAC,
        "r12": TS / (a2 * C2),
        "rg": TS * a2 / (g * C1),
    }
    for i, weight in enumerate(c):
        values[f"rcomp{i}"] = VREF_SWING * TS / (C2 * weight * A1A2 * FULL_SCALE)
    for name in ["rin", "rdac", "r12", "rg"] + [f"rcomp{i}" for i in range(len(c))]:
        values[f"{name}_l"] = rppd_length(values[name])
    return values


def coefficients_from_values(values):
    """Inverse of circuit_values: g and c from the written resistors."""
    a1 = TS / (values["rin"] * values["c1"])
    a2 = TS / (values["r12"] * values["c2"])
    g = TS * a2 / (values["rg"] * values["c1"])
    c = np.array([VREF_SWING * TS / (values["c2"] * values[f"rcomp{i}"] * a1 * a2 * FULL_SCALE)
                  for i in range(FIR.size)])
    return g, c


def write_spice(path, k2, g, c):
    values = circuit_values(g, c)
    lines = [
        "* generated by design/loop.py; do not edit by hand",
        f"* k2 {k2:.4f}, g {g:.4e}, c {' '.join(f'{x:.4f}' for x in c)}; a1 {A1:.4f}, a1 a2 {A1A2}",
        "* resistors per side; rppd lengths in metres at w = 1 um",
    ]
    for name, value in values.items():
        lines.append(f".param {name} = {value:.6g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return values


def read_spice(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            name, value = line[len(".param"):].split("=")
            values[name.strip()] = float(value)
    return values


def report(c, g, seeds=SEEDS, amplitudes_db=AMPLITUDES_DB):
    """Print peak SNDR (chosen design against the moment design with k2 = 2) and state peaks."""
    k2 = c[0] - compensation_weights(0.0)[0]
    print(f"k2 {k2:.4f}  g {g:.4e} (start {G_START:.4e})  c {np.array2string(c, precision=4)}")
    print(f"moment weights of k2: {np.array2string(compensation_weights(k2), precision=4)}")

    rc_values = (RC_CORNERS[0], 1.0, RC_CORNERS[1])
    jitters = (0.0, 20e-12, 30e-12)
    designs = np.stack([c, compensation_weights(2.0)])
    peaks, table = peak_sndr(designs, [g, G_START], rc_values, jitters, amplitudes_db, seeds)
    print(f"peak SNDR in dB, seeds {seeds}, amplitudes {amplitudes_db[0]:.0f} to {amplitudes_db[-1]:.0f} dBFS")
    print("                       0 ps    20 ps    30 ps")
    for label, design in (("chosen", 0), ("k2 2, moments", 1)):
        worst = peaks[design, [0, 2]].min(axis=0)
        rows = (("rc 0.96", peaks[design, 0]), ("rc 1.00", peaks[design, 1]), ("rc 1.04", peaks[design, 2]),
                ("worst rc", worst))
        for name, row in rows:
            print(f"  {label:14s} {name:9s} {row[0]:6.2f}   {row[1]:6.2f}   {row[2]:6.2f}")
        for name, row in (("rc 1.00", peaks[design, 1]), ("worst rc", worst)):
            print(f"  {label:14s} jitter penalty, {name}: {row[0] - row[1]:.2f} dB at 20 ps, "
                  f"{row[0] - row[2]:.2f} dB at 30 ps")
    print(f"peak amplitude of the chosen design at rc 1.00, 20 ps: "
          f"{amplitudes_db[np.argmax(table[0, 1, 1])]:.0f} dBFS")

    for preset, name in ((0.0, "cleared taps"), (-1.0, "taps at bit 0")):
        for rc in rc_values:
            y1, y1_mid, y2 = (peak[0] for peak in state_peaks(c, g, rc, preset_taps=preset))
            print(f"state peaks, DC -0.8 .. 0.8 FS, {name}, rc {rc:.2f}: |y1| {y1:.2f}, mid-period {y1_mid:.2f}, "
                  f"|y2| {y2:.2f}; x1 {A1 * max(y1, y1_mid):.3f} V, x2 {A1A2 * y2:.3f} V differential")


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop coefficients and spice/loop.spice")
    parser.add_argument("--check", action="store_true", help="evaluate the values in spice/loop.spice only")
    args = parser.parse_args(argv)
    start = time.process_time()

    if args.check:
        values = read_spice(SPICE_OUT)
        g, c = coefficients_from_values(values)
        print(f"read {SPICE_OUT.relative_to(ROOT)}: a1 {TS / (values['rin'] * values['c1']):.4f}, "
              f"a1 a2 {TS**2 / (values['rin'] * values['c1'] * values['r12'] * values['c2']):.4f}")
        report(c, g, seeds=CHECK_SEEDS, amplitudes_db=np.arange(-8.0, -1.5, 1.0))
    else:
        reference = compensation_weights(1.75)
        print(f"moment weights, equal taps, k2 = 1.75: {reference} = {reference * 16} / 16")
        k2, g, c = search()
        report(c, g)
        report_seeds = peak_sndr(c, g, RC_CORNERS, [JITTER_DESIGN], SEARCH_AMPLITUDES_DB, CHECK_SEEDS)[0]
        print(f"worst rc at 20 ps with seeds {CHECK_SEEDS}, not used in the search: {report_seeds.min():.2f} dB")
        values = write_spice(SPICE_OUT, k2, g, c)
        print(f"wrote {SPICE_OUT.relative_to(ROOT)}")
        for name, value in values.items():
            print(f"  {name:9s} {value:.5g}")
    print(f"cpu {time.process_time() - start:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
