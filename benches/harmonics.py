"""Harmonic amplitudes of a periodic waveform written by ngspice's wrdata."""
import math
import sys

import numpy as np


def read_wrdata(path):
    """Time and value columns of a wrdata file; any other content is an error."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected two columns, got {len(fields)}")
            rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 16:
        raise ValueError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: time is not increasing")
    return data[:, 0], data[:, 1]


def harmonics(time, value, frequency, periods, count=5):
    """Amplitudes of harmonics 0..count over the last whole periods, by correlation."""
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError(f"waveform covers {time[-1] - time[0]:.3g} s, needs {span:.3g} s")
    start = time[-1] - span
    grid = np.linspace(start, time[-1], periods * 400, endpoint=False)
    samples = np.interp(grid, time, value)
    amplitudes = [abs(samples.mean())]
    for order in range(1, count + 1):
        phase = 2 * math.pi * order * frequency * (grid - start)
        real = 2 * np.mean(samples * np.cos(phase))
        imag = 2 * np.mean(samples * np.sin(phase))
        amplitudes.append(math.hypot(real, imag))
    return amplitudes


def distortion(path, frequency=1e6, periods=4):
    """HD2 and HD3 in dBc and the peak-to-peak fundamental over the last whole periods."""
    time, value = read_wrdata(path)
    amplitudes = harmonics(time, value, frequency, periods)
    if amplitudes[1] <= 0:
        raise ValueError(f"{path}: no fundamental")
    hd2 = 20 * math.log10(max(amplitudes[2], 1e-300) / amplitudes[1])
    hd3 = 20 * math.log10(max(amplitudes[3], 1e-300) / amplitudes[1])
    return hd2, hd3, 2 * amplitudes[1]


def gain(out_path, in_path, frequency, periods):
    out_amp = harmonics(*read_wrdata(out_path), frequency, periods)[1]
    in_amp = harmonics(*read_wrdata(in_path), frequency, periods)[1]
    if in_amp <= 0:
        raise ValueError(f"{in_path}: no input tone")
    return 20 * math.log10(out_amp / in_amp)


def main(argv):
    if len(argv) >= 2 and argv[0] == "hd3":
        # A symmetric netlist makes little HD2, so a large one means the record still drifts
        hd2, hd3, vpp = distortion(argv[1])
        print(f"hd2_dbc = {hd2:.3f}")
        print(f"hd3_dbc = {hd3:.3f}")
        print(f"vout_vppd = {vpp:.4f}")
        return 0
    print("usage: harmonics.py hd3 FILE", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
