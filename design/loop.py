#!/usr/bin/env python3
import argparse
import math
import multiprocessing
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
AMPLITUDES_DB = np.arange(-12.0, -0.5, 1.0)
DC_LEVELS = np.linspace(-0.8, 0.8, 17)
BLOCK = 256

# loop
K1 = 1.0
FIR = np.full(4, 0.25)
JITTER_DESIGN = 20e-12
G_START = (math.pi / OSR) ** 2 / 3

# circuit as measured: each OTA's unity-gain delay in its integrator loop (ns) at tt, slow_cold and
# fast_hot, and the input-referred in-band noise, from the model bench's block simulations
OTA_DELAYS_NS = {"tt": (1.36, 2.10), "slow_cold": (1.18, 2.00), "fast_hot": (1.69, 2.57)}
NOISE_RMS = 32e-6

# search and its margin
SEARCH_RC = (0.936, 1.064)
SEARCH_SEEDS = tuple(range(101, 109))
MARGIN_SEEDS = tuple(range(201, 225))
SEED_SET = 2
SEARCH_AMPLITUDES_DB = np.arange(-7.0, -2.75, 0.5)
X1_LIMIT = 0.55
X2_LIMIT = 0.65

# k2, g, c1, c2, c3 of the loop searched without the OTA delays, as its resistors give them, where the
# search starts; rounding them sends the search down another path to another loop
START = (1.7984761492132668, 0.0015560776235176695, 0.6622875159505375, 0.42810322647462423, 0.0555434516649177)

# circuit
VREF_SWING = 0.4
FULL_SCALE = 1.0
RIN = 16e3
RDAC = 25.6e3
C1 = 23.75e-12
C2 = 8e-12
A1 = TS / (RIN * C1)
A1A2 = 0.06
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


# states: charge and output of each integrator; inputs held over each half period
P1, Y1, P2, Y2 = range(4)
U, V_FIR, V_COMP = range(3)


def half_period_map(rc, g, delay1=0.0, delay2=0.0):
    """x(t + 1/2) = phi x(t) + gamma [u, v_fir, v_comp] for x = [p1, y1, p2, y2] and inputs held over the half period.

    p1' = (u - v_fir - g y2) / rc      y1' = (p1 - y1) / delay1
    p2' = (y1 - v_comp) / rc           y2' = (p2 - y2) / delay2

    p is an integrator's charge and y its output, which lags by the OTA's delay (clock periods). An
    output without a delay moves with its charge, so that charge stays out of the exponential, which is
    then exactly the two-state one, and copies the output's row after it.
    """
    rc = finite_number(rc, "rc")
    g = finite_number(g, "g")
    delay1 = finite_number(delay1, "delay1")
    delay2 = finite_number(delay2, "delay2")
    if min(delay1, delay2) < 0:
        raise ValueError("a delay is negative")
    lags = ((P1, Y1, delay1), (P2, Y2, delay2))

    drift = np.zeros((4, 4))
    drive = np.zeros((4, 3))
    drift[P1, Y2] = -g / rc
    drive[P1, U] = 1.0 / rc
    drive[P1, V_FIR] = -1.0 / rc
    drift[P2, Y1] = 1.0 / rc
    drive[P2, V_COMP] = -1.0 / rc
    for charge, output, delay in lags:
        if delay > 0:
            drift[output, charge] = 1.0 / delay
            drift[output, output] = -1.0 / delay
        else:
            drift[output] = drift[charge]
            drive[output] = drive[charge]

    kept = [state for charge, output, delay in lags for state in ((charge, output) if delay > 0 else (output,))]
    size = len(kept)
    augmented = np.zeros((size + 3, size + 3))
    augmented[:size, :size] = drift[np.ix_(kept, kept)]
    augmented[:size, size:] = drive[kept]
    step = expm(0.5 * augmented)

    phi = np.zeros((4, 4))
    gamma = np.zeros((4, 3))
    phi[np.ix_(kept, kept)] = step[:size, :size]
    gamma[kept] = step[:size, size:]
    for charge, output, delay in lags:
        if delay == 0:
            phi[charge] = phi[output]
            gamma[charge] = gamma[output]
    return phi, gamma


def loop_response(fir, c, g=0.0, rc=1.0, cycles=8, delay1=0.0, delay2=0.0):
    """Sampled loop response -y2(n), n = 1 .. cycles, to one decision d(0) = 1."""
    fir = finite_array(fir, "fir taps")
    c = finite_array(c, "compensation weights", fir.size)
    phi, gamma = half_period_map(rc, g, delay1, delay2)
    x = np.zeros(4)
    response = []
    for n in range(cycles):
        dac = np.zeros(3)
        if n < fir.size:
            dac[1:] = 2.0 * np.array([fir[n], c[n]])
        x = phi @ x
        x = phi @ x + gamma @ dac
        response.append(-x[Y2])
    return np.array(response)


def lane_maps(rc, g, delay1=0.0, delay2=0.0):
    """Half-period maps phi (4, 4, L) and gamma (4, 3, L), one per lane."""
    lanes = rc.size
    delay1 = np.broadcast_to(np.asarray(delay1, dtype=float), (lanes,))
    delay2 = np.broadcast_to(np.asarray(delay2, dtype=float), (lanes,))
    phi = np.empty((4, 4, lanes))
    gamma = np.empty((4, 3, lanes))
    cache = {}
    for lane in range(lanes):
        key = (float(rc[lane]), float(g[lane]), float(delay1[lane]), float(delay2[lane]))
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


def input_noise(seed, cycles):
    """Unit Gaussian input samples (cycles, 2), one for each half period; a stream apart from the edges."""
    rng = np.random.Generator(np.random.PCG64([seed, 1]))
    return rng.standard_normal((cycles, 2))


def half_period_sigma(noise):
    """rms of the input sample held over each half period for white noise of the given in-band rms.

    As in the model: the density over the band, over the root of a clock period.
    """
    density = noise / math.sqrt(FS / (2 * OSR))
    return density / math.sqrt(TS) / FULL_SCALE


def modulate(amplitude, rc, g, c, jitter, seed_index, seeds=SEEDS, cycles=N_FFT, signal_bin=SIGNAL_BIN,
             delay1=0.0, delay2=0.0, noise=0.0):
    """Bitstreams d(n) (cycles, L) of the normalised loop for a coherent sine, one lane per column.

    delay1 and delay2 are the OTA delays in clock periods, noise the input's in-band rms.
    """
    lanes = amplitude.size
    c = finite_array(np.ravel(c), "compensation weights").reshape(FIR.size, lanes)
    m, drive_a, drive_b, feedback = full_period(*lane_maps(rc, g, delay1, delay2), c)
    taps = feedback.shape[0]

    width_error = np.empty((cycles, len(seeds)))
    phases = np.empty(len(seeds))
    for s, seed in enumerate(seeds):
        width_error[:, s], phases[s] = edge_jitter(seed, cycles)
    area_gain = 2.0 * jitter / TS

    # input at the half-period midpoints, folded into sin and cos of omega n
    omega = 2 * np.pi * signal_bin / cycles
    phase = phases[seed_index]
    drive_sin = np.zeros((4, lanes))
    drive_cos = np.zeros((4, lanes))
    for offset, drive in ((0.25, drive_a), (0.75, drive_b)):
        drive_sin += drive * amplitude * np.cos(omega * offset + phase)
        drive_cos += drive * amplitude * np.sin(omega * offset + phase)
    sin_n = np.sin(omega * np.arange(cycles))
    cos_n = np.cos(omega * np.arange(cycles))

    # input noise, one sample a half period
    sigma = half_period_sigma(np.broadcast_to(np.asarray(noise, dtype=float), (lanes,)))
    noisy = bool(np.any(sigma > 0))
    if noisy:
        white = np.stack([input_noise(seed, cycles) for seed in seeds], axis=-1)
        noise_a = drive_a * sigma
        noise_b = drive_b * sigma

    # feedback kernels rotated to the ring buffer slot of d(n)
    rotated = np.stack([feedback[(slot - np.arange(taps)) % taps] for slot in range(taps)])

    x = np.zeros((4, lanes))
    ring = np.zeros((taps, lanes))
    bits = np.empty((cycles, lanes), dtype=np.int8)
    term = np.empty((4, lanes))
    for n in range(cycles):
        # per-lane draws gathered a block of cycles at a time, which is far cheaper than cycle by cycle
        if n % BLOCK == 0:
            block = slice(n, n + BLOCK)
            area = 1.0 + area_gain * np.take(width_error[block], seed_index, axis=1)
            if noisy:
                white_a = np.take(white[block, 0], seed_index, axis=1)
                white_b = np.take(white[block, 1], seed_index, axis=1)

        d = np.where(x[Y2] >= 0.0, 1.0, -1.0)
        bits[n] = d
        slot = n % taps
        ring[slot] = d
        fed = np.einsum("tkl,tl->kl", rotated[slot], ring)

        # every tap of the slot shares its two clock edges
        fed *= area[n % BLOCK]
        x = np.einsum("ijl,jl->il", m, x)
        x += np.multiply(drive_sin, sin_n[n], out=term)
        x += np.multiply(drive_cos, cos_n[n], out=term)
        x += fed
        if noisy:
            x += np.multiply(noise_a, white_a[n % BLOCK], out=term)
            x += np.multiply(noise_b, white_b[n % BLOCK], out=term)
    return bits


def lane_powers(amplitude, rc, g, c, jitter, seed_index, seeds, cycles, delay1, delay2, noise):
    """In-band signal and noise power of every lane."""
    bits = modulate(amplitude, rc, g, c, jitter, seed_index, seeds, cycles, delay1=delay1, delay2=delay2,
                    noise=noise)
    signal_power = np.empty(bits.shape[1])
    noise_power = np.empty(bits.shape[1])
    for start in range(0, bits.shape[1], 256):
        lanes = slice(start, start + 256)
        signal_power[lanes], noise_power[lanes] = band_powers(bits[:, lanes].T)
    return signal_power, noise_power


def chunked_powers(lanes, jobs=1, largest=2048):
    """lane_powers over chunks of lanes, in up to jobs processes; lanes holds the per-lane arrays.

    The chunks are as even as the processes allow and at most largest lanes, which bounds the memory.
    """
    count = lanes["amplitude"].size
    chunks = jobs * math.ceil(count / (jobs * largest))
    chunk = math.ceil(count / chunks)
    tasks = []
    for start in range(0, count, chunk):
        part = slice(start, start + chunk)
        tasks.append((lanes["amplitude"][part], lanes["rc"][part], lanes["g"][part], lanes["c"][:, part],
                      lanes["jitter"][part], lanes["seed_index"][part], lanes["seeds"], lanes["cycles"],
                      lanes["delay1"][part], lanes["delay2"][part], lanes["noise"]))
    if jobs > 1 and len(tasks) > 1:
        with multiprocessing.get_context("fork").Pool(min(jobs, len(tasks))) as pool:
            results = pool.starmap(lane_powers, tasks)
    else:
        results = [lane_powers(*task) for task in tasks]
    return np.concatenate([r[0] for r in results]), np.concatenate([r[1] for r in results])


def band_powers(rows, signal_bin=SIGNAL_BIN, osr=OSR):
    return spectrum.band_powers(rows, signal_bin, osr)


def sndr_db(rows, signal_bin=SIGNAL_BIN, osr=OSR):
    return np.atleast_1d(spectrum.sndr_db(rows, signal_bin, osr))


def sndr_powers(c, g, rc_values, jitters, amplitudes_db, seeds, cycles=N_FFT, delays=((0.0, 0.0),), noise=0.0,
                jobs=1):
    """In-band signal and noise powers (D, delay, rc, jitter, amplitude, seed) of every design.

    c: (D, taps) compensation weights, g: (D,), delays: pairs of OTA delays in clock periods.
    """
    c = np.atleast_2d(np.asarray(c, dtype=float))
    g = np.atleast_1d(np.asarray(g, dtype=float))
    delays = np.atleast_2d(np.asarray(delays, dtype=float))
    shape = (g.size, len(delays), len(rc_values), len(jitters), len(amplitudes_db), len(seeds))
    grid = np.meshgrid(*(np.arange(size) for size in shape), indexing="ij")
    design, delay_index, rc_index, jitter_index, amplitude_index, seed_index = (axis.ravel() for axis in grid)
    lanes = {
        "amplitude": 10 ** (np.asarray(amplitudes_db)[amplitude_index] / 20),
        "rc": np.asarray(rc_values, dtype=float)[rc_index],
        "g": g[design],
        "c": c[design].T,
        "jitter": np.asarray(jitters, dtype=float)[jitter_index],
        "seed_index": seed_index,
        "seeds": tuple(seeds),
        "cycles": cycles,
        "delay1": delays[delay_index, 0],
        "delay2": delays[delay_index, 1],
        "noise": noise,
    }
    signal_power, noise_power = chunked_powers(lanes, jobs)
    return signal_power.reshape(shape), noise_power.reshape(shape)


def peak_sndr(c, g, rc_values, jitters, amplitudes_db=AMPLITUDES_DB, seeds=SEEDS, cycles=N_FFT, delay=(0.0, 0.0),
              noise=0.0, jobs=1):
    """Peak SNDR over amplitude, powers averaged over seeds, for every design x rc x jitter.

    c: (D, taps) compensation weights, g: (D,), delay: the two OTA delays in clock periods.
    Returns the peaks (D, rc, jitter) in dB and the table (D, rc, jitter, amplitude).
    """
    signal_power, noise_power = sndr_powers(c, g, rc_values, jitters, amplitudes_db, seeds, cycles, [delay], noise,
                                            jobs)

    # powers averaged over the seeds before the ratio
    table = 10 * np.log10(signal_power[:, 0].mean(-1) / noise_power[:, 0].mean(-1))
    return table.max(axis=-1), table


def margin(c, g, seeds, delays, set_size=SEED_SET, rc_values=SEARCH_RC, jitter=JITTER_DESIGN,
           amplitudes_db=SEARCH_AMPLITUDES_DB, noise=NOISE_RMS, jobs=1):
    """Worse-rc peak SNDR at one jitter, over sets of seeds, for every design and delay pair.

    Each set of set_size seeds averages its powers, as the model bench does over its seeds. Returns a
    dict: peaks (D, delay, set), their mean less two sigma (D, delay) and its worst over the delays
    (D,), and the worse-rc peak of all seeds together (D, delay).
    """
    if len(seeds) % set_size or len(seeds) // set_size < 2:
        raise ValueError(f"{len(seeds)} seeds do not make two or more sets of {set_size}")
    signal_power, noise_power = sndr_powers(c, g, rc_values, [jitter], amplitudes_db, seeds, N_FFT, delays, noise,
                                            jobs)
    signal_power, noise_power = signal_power[:, :, :, 0], noise_power[:, :, :, 0]
    sets = signal_power.shape[:-1] + (len(seeds) // set_size, set_size)
    table = 10 * np.log10(signal_power.reshape(sets).mean(-1) / noise_power.reshape(sets).mean(-1))
    peaks = table.max(axis=-2).min(axis=2)
    pooled = 10 * np.log10(signal_power.mean(-1) / noise_power.mean(-1)).max(axis=-1).min(axis=2)
    measure = peaks.mean(axis=-1) - 2 * peaks.std(axis=-1, ddof=1)
    return {"peaks": peaks, "measure": measure, "worst": measure.min(axis=1), "pooled": pooled}


def state_peaks(c, g, rc, dc_levels=DC_LEVELS, cycles=4096, preset_taps=0.0, delay=(0.0, 0.0)):
    """Largest |y1| at the sampling instants, |y1| mid-period and |y2| over DC inputs, from a cleared start.

    c: (D, taps), g: (D,); returns three arrays (D,). preset_taps is what the
    delayed taps hold at release: 0 for a cleared start, -1 for bit 0.
    """
    c = np.atleast_2d(np.asarray(c, dtype=float))
    g = np.atleast_1d(np.asarray(g, dtype=float))
    design = np.repeat(np.arange(g.size), dc_levels.size)
    level = np.tile(dc_levels, g.size)
    phi, gamma = lane_maps(np.full(design.size, float(rc)), g[design], *delay)
    weights = 2.0 * np.stack([np.broadcast_to(FIR[:, None], (FIR.size, design.size)), c[design].T])
    x = np.zeros((4, design.size))
    history = np.full((FIR.size, design.size), float(preset_taps))
    peak_y1 = np.zeros(design.size)
    peak_y1_mid = np.zeros(design.size)
    peak_y2 = np.zeros(design.size)
    for n in range(cycles):
        history = np.roll(history, 1, axis=0)
        history[0] = np.where(x[Y2] >= 0.0, 1.0, -1.0)
        x = np.einsum("ijl,jl->il", phi, x) + gamma[:, 0] * level
        peak_y1_mid = np.maximum(peak_y1_mid, np.abs(x[Y1]))
        dac = np.einsum("ktl,tl->kl", weights, history)
        x = np.einsum("ijl,jl->il", phi, x) + gamma[:, 0] * level + np.einsum("ikl,kl->il", gamma[:, 1:], dac)
        peak_y1 = np.maximum(peak_y1, np.abs(x[Y1]))
        peak_y2 = np.maximum(peak_y2, np.abs(x[Y2]))
    shape = (g.size, dc_levels.size)
    return tuple(peak.reshape(shape).max(axis=1) for peak in (peak_y1, peak_y1_mid, peak_y2))


def state_overshoot(c, g, delays, cycles=1024):
    """Largest x1 and x2 in volts over a release with the taps at bit 0 and the worst excess over the limits.

    The peaks do not fall monotonically with rc, so the middle is checked with the ends.
    """
    x1 = x2 = 0
    for rc in (SEARCH_RC[0], 1.0, SEARCH_RC[1]):
        for delay in delays:
            y1, y1_mid, y2 = state_peaks(c, g, rc, cycles=cycles, preset_taps=-1.0, delay=delay)
            x1 = np.maximum(x1, A1 * np.maximum(y1, y1_mid))
            x2 = np.maximum(x2, A1A2 * y2)
    return x1, x2, np.maximum(0, x1 / X1_LIMIT - 1) + np.maximum(0, x2 / X2_LIMIT - 1)


def search_score(parameters, jobs=1):
    """Margin at 20 ps less 40 dB per unit of state overshoot, the overshoot and the margin."""
    c = design_weights(parameters)
    measure = margin(c, parameters[:, 1], SEARCH_SEEDS, corner_delays(), jobs=jobs)["worst"]
    *_, overshoot = state_overshoot(c, parameters[:, 1], corner_delays())
    return measure - 40 * overshoot, overshoot, measure


def corner_delays():
    """The OTA delays of every corner in clock periods."""
    return [(delay1 * 1e-9 / TS, delay2 * 1e-9 / TS) for delay1, delay2 in OTA_DELAYS_NS.values()]


def search(start=START, rounds=18, population=36, elite=9, seed=5, jobs=1):
    """Bounded cross-entropy search: sample around a mean, refit it to the best quarter, repeat.

    Free: k2 (c0 = k2 + 3/16, as the moments give), g, c1, c2, c3, starting from the
    row start. The result is the final mean rather than the luckiest sample, so
    that it does not lean on the seeds. The state limits bind near the optimum
    and the mean of a feasible elite can still overshoot; then the best feasible
    sample of the last round is taken instead.
    """
    lower = np.array([1.0, 0.0, 0.2, 0.1, 0.03])
    upper = np.array([2.8, 3.0e-3, 1.0, 0.7, 0.4])
    rng = np.random.Generator(np.random.PCG64(seed))
    mean = np.clip(np.asarray(start, dtype=float), lower, upper)
    spread = 0.15 * (upper - lower)
    for round_index in range(rounds):
        candidates = np.clip(mean + spread * rng.standard_normal((population, mean.size)), lower, upper)
        score, overshoot, measure = search_score(candidates, jobs)
        order = np.argsort(score)
        chosen = candidates[order[-elite:]]
        mean = chosen.mean(axis=0)
        spread = np.maximum(chosen.std(axis=0), 0.02 * (upper - lower))
        print(f"round {round_index + 1:2d}: elite {score[order[-elite:]].mean():6.2f} dB, best {score.max():6.2f} dB "
              f"(margin {measure[order[-1]]:.2f}, overshoot {overshoot[order[-1]]:.3f}), {np.sum(overshoot > 0)} "
              f"over the limits; mean k2 {mean[0]:.3f} g {mean[1]:.3e} c1..c3 {mean[2]:.3f} {mean[3]:.3f} "
              f"{mean[4]:.3f}", flush=True)

    mean_score, mean_overshoot, _ = search_score(mean[None], jobs)
    if mean_overshoot[0] > 0:
        feasible = np.flatnonzero(overshoot == 0)
        if feasible.size == 0:
            raise RuntimeError("no sample of the last round keeps within the state limits")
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


def report(designs, jobs=1):
    """Print the margin, peak SNDR and state peaks of each named (k2, g, c) design."""
    names = list(designs)
    g = np.array([designs[name][1] for name in names])
    c = np.stack([designs[name][2] for name in names])
    delays = corner_delays()
    for name in names:
        k2, g_value, c_value = designs[name]
        print(f"{name}: k2 {k2:.4f}, g {g_value:.4e}, c {np.array2string(c_value, precision=4)}")

    result = margin(c, g, MARGIN_SEEDS, delays, jobs=jobs)
    print(f"worse of rc {SEARCH_RC[0]} and {SEARCH_RC[1]} at 20 ps, {NOISE_RMS * 1e6:.0f} uV, peak over "
          f"{SEARCH_AMPLITUDES_DB[0]:.1f} to {SEARCH_AMPLITUDES_DB[-1]:.1f} dBFS, {len(MARGIN_SEEDS) // SEED_SET} "
          f"sets of {SEED_SET} seeds ({MARGIN_SEEDS[0]} to {MARGIN_SEEDS[-1]})")
    for index, name in enumerate(names):
        for corner_index, corner in enumerate(OTA_DELAYS_NS):
            peaks = result["peaks"][index, corner_index]
            print(f"  {name:8s} {corner:9s} mean {peaks.mean():.2f} dB, sigma {peaks.std(ddof=1):.2f} dB, "
                  f"range {peaks.min():.2f} to {peaks.max():.2f} dB, mean less two sigma "
                  f"{result['measure'][index, corner_index]:.2f} dB; all seeds together "
                  f"{result['pooled'][index, corner_index]:.2f} dB")
        print(f"  {name:8s} margin, worst corner: {result['worst'][index]:.2f} dB")

    rc_values = (SEARCH_RC[0], 1.0, SEARCH_RC[1])
    jitters = (0.0, 20e-12, 30e-12)
    seeds = MARGIN_SEEDS[:8]
    for corner, delay in [("no delay", (0.0, 0.0))] + list(zip(OTA_DELAYS_NS, delays)):
        peaks, _ = peak_sndr(c, g, rc_values, jitters, SEARCH_AMPLITUDES_DB, seeds, delay=delay, noise=NOISE_RMS,
                             jobs=jobs)
        print(f"peak SNDR in dB, {corner}, {NOISE_RMS * 1e6:.0f} uV, seeds {seeds[0]} to {seeds[-1]} together: "
              f"0, 20 and 30 ps")
        for index, name in enumerate(names):
            cells = "   ".join(f"rc {rc:.3f} {row[0]:5.2f} {row[1]:5.2f} {row[2]:5.2f}"
                               for rc, row in zip(rc_values, peaks[index]))
            print(f"  {name:8s} {cells}")

    for preset, label in ((0.0, "cleared taps"), (-1.0, "taps at bit 0")):
        for rc in rc_values:
            x1 = x2 = 0
            for delay in [(0.0, 0.0)] + delays:
                y1, y1_mid, y2 = state_peaks(c, g, rc, preset_taps=preset, delay=delay)
                x1 = np.maximum(x1, A1 * np.maximum(y1, y1_mid))
                x2 = np.maximum(x2, A1A2 * y2)
            cells = ", ".join(f"{name} x1 {x1[index]:.3f} V x2 {x2[index]:.3f} V" for index, name in enumerate(names))
            print(f"state peaks, DC -0.8 to 0.8 FS, {label}, rc {rc:.3f}, worst delay: {cells}")
    return result


def present_design(path=SPICE_OUT):
    g, c = coefficients_from_values(read_spice(path))
    return c[0] - compensation_weights(0.0)[0], g, c


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop coefficients and spice/loop.spice")
    parser.add_argument("--check", action="store_true", help="evaluate the values in spice/loop.spice only")
    parser.add_argument("--jobs", type=int, default=3, help="processes for the loop runs")
    args = parser.parse_args(argv)
    start = time.time()
    print(f"OTA delays {OTA_DELAYS_NS} ns, noise {NOISE_RMS * 1e6:.0f} uV, state limits x1 {X1_LIMIT} V "
          f"and x2 {X2_LIMIT} V")
    present = present_design()

    if args.check:
        report({"present": present}, args.jobs)
    else:
        k2, g, c = search(jobs=args.jobs)
        result = report({"present": present, "found": (k2, g, c)}, args.jobs)
        *_, overshoot = state_overshoot(c[None], [g], corner_delays(), cycles=4096)
        if result["worst"][1] > result["worst"][0] and overshoot[0] == 0:
            values = write_spice(SPICE_OUT, k2, g, c)
            print(f"wrote {SPICE_OUT.relative_to(ROOT)}")
            for name, value in values.items():
                print(f"  {name:9s} {value:.5g}")
        else:
            print(f"kept {SPICE_OUT.relative_to(ROOT)}: the loop found does not beat it within the state limits")
    print(f"wall {time.time() - start:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
