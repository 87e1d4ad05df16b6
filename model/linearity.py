"""Static and dynamic linearity of a DAC transfer: INL and DNL against the endpoint line, and SNDR
of a coherent sine played through the transfer.

A transfer is the held differential output V(k) for every code k = 0 .. 2^N - 1. The endpoint line
runs through V(0) and V(2^N - 1); its step is the LSB:

    LSB    = (V(2^N - 1) - V(0)) / (2^N - 1)
    INL(k) = (V(k) - V(0)) / LSB - k
    DNL(k) = (V(k) - V(k - 1)) / LSB - 1,      k = 1 .. 2^N - 1

Anything that is not a whole transfer (a code missing or repeated, a value that is not a finite
number, a transfer whose ends coincide or fall) raises TransferError with the reason.
"""

import csv
import math

import numpy as np

BITS = 10
CODES = 1 << BITS


class TransferError(ValueError):
    """The input is not a whole, readable transfer of 2^N codes."""


def _as_transfer(volts, codes=None, bits=BITS):
    """Held voltages in code order, after checking that every code is there exactly once."""
    n = 1 << bits
    try:
        v = np.asarray(volts, dtype=float)
    except (TypeError, ValueError) as err:
        raise TransferError(f"held voltages are not numbers: {err}") from None
    if v.ndim != 1:
        raise TransferError(f"held voltages must be one list, got shape {v.shape}")
    if codes is None:
        if v.size != n:
            raise TransferError(f"a transfer has {n} codes, got {v.size}")
        ordered = v
    else:
        try:
            c = np.asarray(codes)
            if c.dtype.kind not in "iu":
                if not np.all(np.equal(np.mod(c, 1), 0)):
                    raise ValueError("a code is not a whole number")
                c = c.astype(np.int64)
        except (TypeError, ValueError) as err:
            raise TransferError(f"codes are not whole numbers: {err}") from None
        if c.shape != v.shape:
            raise TransferError(f"{c.size} codes against {v.size} held voltages")
        if c.size != n:
            raise TransferError(f"a transfer has {n} codes, got {c.size}")
        if c.min() < 0 or c.max() >= n:
            raise TransferError(f"codes must lie in 0..{n - 1}, got {c.min()}..{c.max()}")
        counts = np.bincount(c, minlength=n)
        if np.any(counts != 1):
            missing = np.flatnonzero(counts == 0)
            repeated = np.flatnonzero(counts > 1)
            raise TransferError(f"codes missing {missing[:5].tolist()}, repeated {repeated[:5].tolist()}")
        ordered = np.empty(n)
        ordered[c] = v
    if not np.all(np.isfinite(ordered)):
        bad = np.flatnonzero(~np.isfinite(ordered))
        raise TransferError(f"held voltage not finite at codes {bad[:5].tolist()}")
    if not ordered[-1] > ordered[0]:
        raise TransferError(
            f"the transfer's ends do not rise: V(0) = {ordered[0]:.6g}, V({n - 1}) = {ordered[-1]:.6g}")
    return ordered


def inl_dnl(volts, codes=None, bits=BITS):
    """INL (2^N values) and DNL (2^N - 1 values, codes 1 ..) in LSB, endpoint line.

    volts: held voltages, in code order when codes is None, else in the order of codes.
    """
    v = _as_transfer(volts, codes, bits)
    n = v.size
    lsb = (v[-1] - v[0]) / (n - 1)
    k = np.arange(n)
    inl = (v - v[0]) / lsb - k
    dnl = np.diff(v) / lsb - 1.0
    return inl, dnl


def sndr_db(volts, n_samples=4096, cycles=127, codes=None, bits=BITS):
    """SNDR in dB of a full-scale coherent sine of `cycles` periods over `n_samples` samples.

    Each sample is the code nearest the ideal sine (mid-scale (2^N - 1)/2, amplitude (2^N - 1)/2),
    played through the transfer; signal is the sine's bin, noise and distortion every other bin
    but DC. cycles and n_samples must have no common factor, so every code phase differs.
    """
    v = _as_transfer(volts, codes, bits)
    n = v.size
    if n_samples < 16 or cycles < 1 or 2 * cycles >= n_samples:
        raise ValueError(f"need 1 <= cycles < n_samples/2, got {cycles} over {n_samples}")
    if math.gcd(n_samples, cycles) != 1:
        raise ValueError(f"cycles {cycles} and n_samples {n_samples} share a factor")
    t = np.arange(n_samples)
    ideal = (n - 1) / 2 * (1 + np.sin(2 * np.pi * cycles * t / n_samples))
    played = v[np.rint(ideal).astype(int)]
    spectrum = np.abs(np.fft.rfft(played - played.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum.sum() - spectrum[0] - signal
    return 10 * math.log10(signal / rest)


def read_transfer(path, bits=BITS):
    """Codes and held voltages from a CSV file with a header 'code,volts' and one row a code."""
    codes, volts = [], []
    with open(path, newline="") as handle:
        rows = csv.reader(line for line in handle if not line.startswith("#"))
        header = next(rows, None)
        if header is None or [h.strip() for h in header] != ["code", "volts"]:
            raise TransferError(f"{path}: the first row must be 'code,volts', got {header}")
        for number, row in enumerate(rows, start=2):
            if len(row) != 2:
                raise TransferError(f"{path}: row {number} has {len(row)} fields, not 2: {row}")
            try:
                codes.append(int(row[0]))
                volts.append(float(row[1]))
            except ValueError:
                raise TransferError(f"{path}: row {number} is not a code and a voltage: {row}") from None
    _as_transfer(volts, codes, bits)
    return np.array(codes), np.array(volts)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 2:
        sys.exit("usage: linearity.py TRANSFER.csv")
    try:
        c, v = read_transfer(sys.argv[1])
    except TransferError as err:
        sys.exit(f"error: {err}")
    inl, dnl = inl_dnl(v, c)
    worst = int(np.argmax(np.abs(inl)))
    print(f"inl_lsb = {abs(inl[worst]):.4f}")
    print(f"inl_worst_code = {worst}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"sndr_db = {sndr_db(v, codes=c):.2f}")
