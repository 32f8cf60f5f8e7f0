import math

import numpy as np

from measure.switch import COLUMNS
from measure.waveform import MeasureError, crossings, fit_waveform, read_record, sample_reads, value_at

FIN = 19.0625e6
PASSES = 3


def cubic_terms(instants, held, pair_b, amplitude, phase, frequency):
    """Third-order terms of the held differential voltage against the differential input
    x = amplitude sin(omega t + phase) at each pair's sampling instant,
    held = gain (x + cube x^3 + quadrature x^2 dx/dt / omega) + offset.
    Each pair has its own gain, instant and offset; the pairs share the third-order terms."""
    instants = np.asarray(instants, dtype=float)
    held = np.asarray(held, dtype=float)
    pair_b = np.asarray(pair_b, dtype=bool)
    if not amplitude > 0:
        raise MeasureError("no tone at the source")
    for name, chosen in (("A", ~pair_b), ("B", pair_b)):
        if chosen.sum() < 16:
            raise MeasureError(f"{chosen.sum()} held samples of pair {name}, 16 needed")

    # each pass moves the instants to each pair's fitted delay and scales the shared terms by its gain
    omega = 2 * math.pi * frequency
    index = pair_b.astype(int)
    delays = np.zeros(2)
    gains = np.ones(2)
    for _ in range(PASSES):
        angle = omega * (instants + delays[index]) + phase
        level = amplitude * np.sin(angle)
        slope = amplitude * np.cos(angle)
        columns = []
        for chosen in (~pair_b, pair_b):
            columns += [np.where(chosen, level, 0.0), np.where(chosen, slope, 0.0), chosen.astype(float)]
        scale = gains[index] / np.mean(gains)
        columns += [scale * level ** 3, scale * level ** 2 * slope]
        basis = np.column_stack(columns)
        solution, _, rank, _ = np.linalg.lstsq(basis, held, rcond=None)
        if rank < basis.shape[1]:
            raise MeasureError("the held samples do not separate the third-order terms from the pairs' own")
        if not np.all(solution[[0, 3]] > 0):
            raise MeasureError(f"held gains {solution[0]:.4g} and {solution[3]:.4g}, both must be positive")
        gains = solution[[0, 3]]
        delays += np.arctan2(solution[[1, 4]], gains) / omega

    residual = held - basis @ solution
    return {
        "gain_a": float(gains[0]),
        "gain_b": float(gains[1]),
        "delay_a": float(delays[0]),
        "delay_b": float(delays[1]),
        "cube": float(solution[6] / np.mean(gains)),
        "quadrature": float(solution[7] / np.mean(gains)),
        "residual": float(np.sqrt(np.mean(residual ** 2))),
    }


def third_harmonic_dbc(terms, amplitude):
    """Third harmonic that the terms put on a sine of this amplitude, against the carrier."""
    relative = math.hypot(terms["cube"], terms["quadrature"]) * amplitude ** 2 / 4
    # terms of exactly zero, as in a clean synthetic record, read as -240 dBc
    return 20 * math.log10(max(relative, 1e-12))


def held_terms(path, vdd, fin=FIN, discard=16, keep=128, read=0.5e-9):
    """Third-order terms of the switch bench's held nodes, read at the end of each hold as that bench reads them."""
    record = read_record(path, COLUMNS)
    time = record.time
    level = vdd / 2

    # held values, read pair
    edges, chosen, reads, opens, _ = sample_reads(time, record["v(clk)"], level, discard, keep, read)
    rising = np.isin(edges, crossings(time, record["v(clk)"], level, "rise"))
    is_a = rising[chosen]
    if np.any(is_a[1:] == is_a[:-1]):
        raise MeasureError("the kept clock edges do not alternate between rising and falling")
    held = np.where(is_a, value_at(time, record["v(hap)"] - record["v(han)"], reads),
                    value_at(time, record["v(hbp)"] - record["v(hbn)"], reads))
    amplitude, phase, _ = fit_waveform(time, record["v(srcp)"] - record["v(srcn)"], fin, opens[0], reads[-1])
    return cubic_terms(opens, held, ~is_a, amplitude, phase, fin)
