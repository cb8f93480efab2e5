#!/usr/bin/python3
"""rho: the ring's mismatch against its noise, the figures that size the trim DAC.

Reads the run logs that `signoff sim` leaves (each run's folder holds its run.log, in which a bench
prints its figures as `name = value` lines):

  --balance DIR   the balance bench's folder for mismatch samples, build/signoff/chalbit.sim.balance/
                  spec/balance, which holds CORNER_sample_1 .. CORNER_sample_N, each with a run.log
                  printing ibal_na and lsb_na once;
  --noise DIR     the noise bench's folder, build/signoff/chalbit.sim.noise/spec/noise, which holds
                  CORNER/run.log printing sigma_i_na once (an estimate from .noise).

signoff's spec/values.csv holds only the figures of locked rows (columns row, where, value, unit,
netlist), and neither bench has one, so the samples' figures are read from the logs.

Prints, as `name = value` lines:
  samples          N, the number of mismatch samples read
  ibal_mean_na     mean balance current over the samples
  sigma_mm_na      the SAMPLE standard deviation of ibal_na (divisor N - 1, as signoff's "sigma")
  sigma_noise_na   the noise current of the noise bench (an estimate from .noise)
  rho              sigma_mm / sigma_noise (the budget: at most 5 at every corner)
  lsb_dac_na       the DAC's LSB as built (mean of the samples' lsb_na), and noise_over_lsb_dac
  lsb_max_na       the largest LSB with LSB <= sigma_noise/6
  fs_na            255 * lsb_max_na, the DAC's full-scale span at that LSB
  fs_low_sigma     how many sigma_mm below the mean balance current code 0 lies, and fs_high_sigma
                   above it for code 255: a part balances at code 128 + ibal/LSB, so the codes reach
                   ibal from -128 LSB to +127 LSB
  fs_covers_4sigma 1 when both are at least 4 (full scale covers +-4 sigma_mm), else 0

Exits 2, printing why, when an input is missing, unreadable or garbled, when a figure is missing or
printed more than once, when a log says that it gave no figure, when fewer than two samples (or not
the number given by --samples) are found, or when a value is not a finite number or sigma_noise is
not positive. It judges nothing: rho above 5 is printed, not an error.
"""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
NO_FIGURE = "no figure printed"


class InputError(Exception):
    """An input that cannot give the figures."""


def read_figures(log, names):
    """Return {name: float} for each name printed exactly once as `name = value` in the log."""
    if not log.is_file():
        raise InputError(f"missing run log: {log}")
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"unreadable run log {log}: {e}") from e
    if NO_FIGURE in text:
        raise InputError(f"{log}: the bench gave no figure")
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, raw = m.groups()
        if name in found:
            raise InputError(f"{log}: {name} printed more than once")
        try:
            value = float(raw)
        except ValueError as e:
            raise InputError(f"{log}: {name} is not a number: {raw!r}") from e
        if not math.isfinite(value):
            raise InputError(f"{log}: {name} is not finite: {raw!r}")
        found[name] = value
    for name in names:
        if name not in found:
            raise InputError(f"{log}: no {name} line")
    return found


def sample_logs(folder, corner):
    """The run logs CORNER_sample_1 .. CORNER_sample_N under folder, in sample order; 1..N complete."""
    if not folder.is_dir():
        raise InputError(f"missing folder: {folder}")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    index = {}
    for d in folder.iterdir():
        m = pattern.match(d.name)
        if m and d.is_dir():
            index[int(m.group(1))] = d / "run.log"
    if not index:
        raise InputError(f"{folder}: no samples of {corner}")
    if sorted(index) != list(range(1, len(index) + 1)):
        raise InputError(f"{folder}: samples of {corner} are not numbered 1..N: {sorted(index)}")
    return [index[i] for i in sorted(index)]


def rho_figures(ibal, lsb_dac, sigma_noise):
    """Figures from the balance currents (nA), the DAC's LSB as built (nA) and the noise current (nA)."""
    if len(ibal) < 2:
        raise InputError(f"{len(ibal)} sample(s): a standard deviation needs at least 2")
    if sigma_noise <= 0:
        raise InputError(f"sigma_noise is not positive: {sigma_noise}")
    mean = statistics.fmean(ibal)
    sigma_mm = statistics.stdev(ibal)  # sample standard deviation, divisor N - 1
    if sigma_mm <= 0:
        raise InputError("all samples give the same balance current: mismatch does not act")
    lsb_max = sigma_noise / 6
    low = (128 * lsb_max + mean) / sigma_mm
    high = (127 * lsb_max - mean) / sigma_mm
    return {
        "samples": len(ibal),
        "ibal_mean_na": mean,
        "sigma_mm_na": sigma_mm,
        "sigma_noise_na": sigma_noise,
        "rho": sigma_mm / sigma_noise,
        "lsb_dac_na": lsb_dac,
        "noise_over_lsb_dac": sigma_noise / lsb_dac,
        "lsb_max_na": lsb_max,
        "fs_na": 255 * lsb_max,
        "fs_low_sigma": low,
        "fs_high_sigma": high,
        "fs_covers_4sigma": int(low >= 4 and high >= 4),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--balance", required=True, type=Path, help="the balance bench's spec folder")
    ap.add_argument("--noise", required=True, type=Path, help="the noise bench's spec folder")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--samples", type=int, help="the number of samples that must be there")
    args = ap.parse_args(argv)
    try:
        logs = sample_logs(args.balance, args.corner)
        if args.samples is not None and len(logs) != args.samples:
            raise InputError(f"{len(logs)} samples of {args.corner} found, {args.samples} expected")
        runs = [read_figures(log, ("ibal_na", "lsb_na")) for log in logs]
        noise = read_figures(args.noise / args.corner / "run.log", ("sigma_i_na",))
        if any(r["lsb_na"] <= 0 for r in runs):
            raise InputError("a sample's lsb_na is not positive")
        figures = rho_figures([r["ibal_na"] for r in runs],
                              statistics.fmean(r["lsb_na"] for r in runs), noise["sigma_i_na"])
    except InputError as e:
        print(f"rho: ERROR {e}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
