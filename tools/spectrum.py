"""In-band signal and noise of a coherent sine, shared by the loop design script and the benches."""

import numpy as np

OSR = 48

# a coherent tone under a periodic Blackman window fills bins k-2 .. k+2, and dc fills 0 .. 2
SPREAD = 3
NEIGHBOURS = 3


class MeasurementError(ValueError):
    pass


def window(length):
    return np.blackman(length + 1)[:-1]


def band_edge(length, osr=OSR):
    return int(length / (2 * osr))


def records(rows):
    """Rows of samples as a finite 2-D float array; one record may be given as a 1-D array."""
    if rows is None:
        raise MeasurementError("no record")
    try:
        array = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the record is not numeric: {error}") from None
    if array.ndim == 1:
        array = array[None]
    if array.ndim != 2 or array.size == 0:
        raise MeasurementError("the record must be one row or rows of samples")
    if not np.all(np.isfinite(array)):
        raise MeasurementError("the record holds a value that is not finite")
    return array


def bin_sets(length, signal_bin, osr=OSR):
    """Counted noise bins, the signal's bins and dc's, and the noise bins beside each of those two."""
    edge = band_edge(length, osr)
    if not isinstance(signal_bin, (int, np.integer)) or isinstance(signal_bin, bool):
        raise MeasurementError(f"the signal bin must be a whole number, not {signal_bin!r}")
    signal = np.arange(signal_bin - SPREAD, signal_bin + SPREAD + 1)
    low = np.arange(SPREAD, max(SPREAD, signal[0]))
    high = np.arange(signal[-1] + 1, edge + 1)
    if low.size < NEIGHBOURS or high.size < NEIGHBOURS:
        raise MeasurementError(f"signal bin {signal_bin} leaves fewer than {NEIGHBOURS} noise bins on a side "
                               f"of it in bins 1 to {edge} of a {length}-sample record")
    return {
        "counted": np.concatenate([low, high]),
        "signal": signal,
        "dc": np.arange(1, SPREAD),
        "beside_signal": np.concatenate([low[-NEIGHBOURS:], high[:NEIGHBOURS]]),
        "beside_dc": low[:NEIGHBOURS],
    }


def band_powers(rows, signal_bin, osr=OSR):
    """Signal power and noise power in bins 1 to the band edge, one of each for every row.

    The bins under the signal and at dc take the mean noise of the bins beside them, and the
    noise so put under the signal also comes off the signal's power.
    """
    rows = records(rows)
    length = rows.shape[-1]
    bins = bin_sets(length, signal_bin, osr)
    centred = rows - rows.mean(axis=-1, keepdims=True)
    power = np.abs(np.fft.rfft(centred * window(length), axis=-1)) ** 2

    under_signal = power[:, bins["beside_signal"]].mean(axis=-1) * bins["signal"].size
    under_dc = power[:, bins["beside_dc"]].mean(axis=-1) * bins["dc"].size
    noise = power[:, bins["counted"]].sum(axis=-1) + under_signal + under_dc
    return power[:, bins["signal"]].sum(axis=-1) - under_signal, noise


def sndr_db(rows, signal_bin, osr=OSR):
    """SNDR in dB; a float for one record, an array for rows."""
    signal, noise = band_powers(rows, signal_bin, osr)
    if np.any(signal <= 0) or np.any(noise <= 0):
        raise MeasurementError("no signal or no noise in the band")
    ratio = 10 * np.log10(signal / noise)
    return float(ratio[0]) if np.ndim(rows) == 1 else ratio

